# model cmp: a pulse source's edges did not hold the step in the strobe's window

**Seen.** The comparator's block deck (`benches/model_blocks/cmp.sp`) bisects the input that
the latch reads as the threshold, thirteen transient runs held at 0.5 ns a step through all of
their 1.7 us. To run them at up to 50 ns a step outside the strobe's window, a first cut placed
a plain pulse source of 0.9 ns period over the window, whose edges were meant to be breakpoints
as the ring's toggles are in the whole-channel decks. The step inside the window grew to
1.15 ns, and an input 9 mV from the threshold was decided the wrong way.

**Cause.** Not traced within ngspice. The pulse source's corners did not keep the step under
0.5 ns in that deck, while the digital ring of `benches/strobe_steps.inc` does in every
whole-channel deck.

**Fix.** The deck carries the same gated ring as the whole-channel decks: it starts just
before the held voltage is read, toggles every 0.9 ns and stops once the latch's op and on have
parted by half the supply. Outside it the step is at most 50 ns.

**Result.** `signoff sim signoff/baize.toml model_params --corner tt` (2026-12-25), extracted
comparator: the largest step in the window 0.45 to 0.47 ns, about 410 time points a run
against 3 400, and the deck's run 45 s against 130 s of one core.
