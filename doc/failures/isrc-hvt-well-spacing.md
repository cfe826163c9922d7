# baize_isrc: n-well spacing between the switch row's wells

**Seen.** First full `signoff run signoff/isrc.toml` after the match passed: two nwell.2a errors
(spacing under 1.27 um), in KLayout and Magic, in row 3 of the layout.

**Cause.** Row 3 holds three n-wells side by side (Kelvin pfets, hvt logic pfets, switches and
steering), separated by a 1.5 um skip. Each well reaches 0.5 um past its outer tap, so the wells
stood 1.2 um apart.

**Fix.** The skips between the wells are 2.0 um, which leaves 1.7 um between the wells. DRC then
passed in both decks.
