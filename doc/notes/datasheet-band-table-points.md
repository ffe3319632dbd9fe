# datasheet: Kv from the band table disagreed with the vco bench's Kv/f at ss

**Seen.** `doc/tools/datasheet.py` works out Kv at the window's edges from the run's `vco_table.csv` and
first checks that the same cubic gives the Kv/f the `vco` bench printed. On the clean-clone CI run of
51273ee it stopped at ss: Kv/f at 0.45 V, least over bands, 0.6566 /V from the table against
0.6553 /V in the bench's log (0.2 %).

**Cause.** The generator took the cubic's four points from the table's header, which writes them
to 0.1 mV (`f_at_0.2833V_hz`, `f_at_0.3667V_hz`); the bench fits at the exact points
`linspace(0.20, 0.45, 4)`. Moving the inner points by 33 µV moves the cubic's slope at the edge by
0.2 % where the curve bends most (ss, fastest band).

**Fix.** The generator fits at points evenly spaced over the window, as the bench does, and checks
the header against them to 0.1 mV (a table whose points are not those is refused). Kv/f from the
table now agrees with the bench's within 0.001 % at every corner and edge (the table's frequencies
are written to seven digits); the generator refuses a disagreement over 0.01 %.
