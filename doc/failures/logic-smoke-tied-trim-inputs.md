# logic smoke: tied trim inputs hid a swapped input bit

**Seen.** The d_cosim view's bit order was checked by running the smoke deck on copies of
`spice/baize_logic_cosim.spice` with two entries of a vector swapped. Swaps among es0 to es7,
among bead0 to bead7 and between es0 and bead7 failed the deck, but a swap of scan and ti4 on
the input side still printed `smoke = pass`.

**Cause.** All five trim inputs were driven from one source, and the scan wake raised that
source, cal_skip and scan at the same time (stored code 31). Any two of those seven inputs
could be swapped without a visible change.

**Fix.** The scan wake loads stored code 01101 (ti4 and ti1 held low) and the deck checks code
13 in its decisions. A third wake, single from the same stored code with scan low again, sets
scan and cal_skip apart. The deck now fails with scan and ti4 swapped (the scan wake ran as
one decision with code 29), with ti0 and ti1 swapped (code 14), with scan and cal_skip swapped
(the third wake calibrated and valid did not rise at 156.75 us), and with strobe and es7
swapped on the output side. The unswapped view passes.
