# Flicker coefficients in the noise budget

The ring's flicker enters the jitter budget through `.noise` of the kit's transistors. The kit's model
cards set no flicker coefficients, so ngspice takes BSIM-CMG's defaults. As read back from ngspice 45
with the kit's OSDI model, these are NOIA = 6.25e39, NOIB = 3.125e24, NOIC = 8.75e7 and EF = 1, the
same for every model of the ss and tt cards. The ring's 1/f³ corner, the flicker part of the ring's jitter
(`jitter_flicker_ps`, the ring's phase noise above its 1/f² floor, through the loop) and that part's
share of the total therefore rest on values that are not fitted to any silicon. The `model` bench
prints this with its budget.

`make flicker` (benches/flicker.py) shows how much rests on them. It writes a copy of the corner's card
into its run folder with NOIA, NOIB and NOIC ten times the defaults, reads the coefficients of every
model back from ngspice, and runs the `model` bench on the copy at ss and tt. BSIM-CMG's flicker
density is linear in the three taken together, so every transistor's flicker is ten times larger while
its DC, AC and thermal noise stay as they were. The ISF run is the same, and the kicks' widest phase
gap comes out the same at both corners (0.352 rad at tt, 0.369 rad at ss).

## Results

The default columns are from `signoff sim signoff/ocaclk7.toml model --corner C --out
build/sim-model-C` on commit 3f94a7b. The ×10 columns are from `make flicker` on commit 9819383,
whose `model/noise.py` is that of 3f94a7b. Both were run on 2026-12-23. ff was not run with the
scaled cards.

| Figure | tt, defaults | tt, ×10 | ss, defaults | ss, ×10 | Unit |
|---|---|---|---|---|---|
| Jitter at 5 GHz, 100 kHz to 100 MHz (estimate) | 3.60 | 3.99 | 3.32 | 3.66 | ps rms |
| the ring, high-passed by the loop | 3.11 | 3.55 | 3.04 | 3.41 | ps rms |
| of which its flicker | 0.575 | 1.76 | 0.506 | 1.57 | ps rms |
| The ring's 1/f³ corner | 0.169 | 1.40 | 0.135 | 1.18 | MHz |

With ten times the default flicker, the jitter at ss stays within the 5 ps row, and the 1/f³ corner
stays under the 2 MHz of DR-12 at both corners. The estimate at tt reaches 3.99 ps, at the edge of the
4 ps stretch goal. The flicker part grows by √10 (3.1 times at both corners), as it should for a
density ten times larger. The rest of the budget does not move. Each corner took about 5 CPU-minutes
(the bench's ngspice seconds: 4.6 minutes at ss and 5.5 at tt on a shared machine).
