# model: the threshold read before the divider settled; the model's code one too high at tt

**Seen.** First cut of the model bench, tt: the model calibrated to code 13, the whole channel to
12. The channel's reference reached 356.33 mV at code 13, and its comparator saw vbuf 1.2 mV
above vth (354.74 mV at the strobe). The model put the trip level at 357.59 mV, so code 13 stayed
below it by 1.2 mV.

**Cause.** The model took vth and the comparator's offset from the comparator's offset deck, which
raises en at 0.1 us and reads vth at 1.49 us. The divider starts from vdd with en low and settles
through its decoupling capacitor, so it still read 356.62 mV there, 1.9 mV above its final value.
The offset found in that deck is right for its own unsettled vth, but the two together were not the
channel's threshold.

**Fix.** The model's own comparator deck (`benches/model_blocks/cmp.sp`) starts with en high, so the
divider comes from its operating point (354.74 mV at tt, equal to the channel's), and bisects the
sampled level with the buffer driving the comparator, strobed one clock period after the switch
opens as in a conversion. The model then calibrates to the transistors' code at tt, ss_cold and
ff_hot, with its reference voltages within 0.2 mV of the channel's at each of the five trials at tt.
