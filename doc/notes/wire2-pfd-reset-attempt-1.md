# doubled wire loads, attempt 1 (analysis): the PFD's reset pulse cannot be rescaled into its window

**Seen.** `make wire2` on dd1443c (2026-12-22): the reset pulse (`pfd_reset`, 40..80 ps, a project row
from the crossings) reads 100.0 ps at ss, 125 °C and 86.2 ps at ss, −40 °C, and 49.4 / 57.3 ps at ff,
−40 / 125 °C; at the stated loads 76.6 / 66.0 / 42.2 / 48.9 ps (CI run of dd1443c).

**Cause.** Every net of the reset path (the NAND of both outputs, the inverter, the one-fin delay
inverter into its 22 fins of gate load, the two inverters to `rstb` and `rstb`'s 16 fins of reset
gates) carries a wire load that doubles; the one-fin stage at ss feels it most.

**Tried (on paper, from the two runs' figures).** The pulse's spread over the four ends is the figure
that decides whether any sizing of the delay stage can hold it: a change of the gate load or of the
delay inverter's width scales every end by about the same factor. At the stated loads the longest over
the shortest end is 76.6 / 42.2 = 1.82, inside the window's 80 / 40 = 2.0; with the doubled loads it
is 100.0 / 49.4 = 2.02, over it. No single scale brings both ss, 125 °C under 80 ps and ff, −40 °C
over 40 ps: a scale of 0.80 gives 80.0 and 39.5 ps. So rescaling, the fix of the crossings, is out.

**Next.** A delay that spreads less over process and temperature than an inverter into gate load: a
delay stage starved from the bias's flattened current (the bias's CTAT share, DR-20, holds that
current within a few per cent over temperature), or fewer nets in the path (the delay inverter driving
`rstb`'s driver directly). Either is a change to the PFD's reset loop that the `pfd`, `pump` and loop
benches must see again at every corner.
