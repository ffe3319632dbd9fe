# supply pushing: the first runs were at the rows' temperatures, not at 25 °C

**Seen.** `signoff sim signoff/ocaclk7.toml vco_ends --corner tt --at vdd=0.665` (and 0.7, 0.735)
ran the deck twice each, at -40 °C and 125 °C, where pushing at tt (25 °C) was meant.

**Cause.** The bench's two rows (`range_low_temp`, `range_high_temp`) carry `at = {temp = [-40,
125]}`; `--at vdd=...` sets the supply and leaves the rows' own temperature sweep in force.
`signoff help spec` describes `--at` as setting vdd, temp or a parameter, without saying that a row's
`at` is kept for the names it does not set.

**Fix.** A second `--at temp=25` on the same command line (`--at temp=25 --at vdd=0.665`): one run
at 25 °C for each supply. The runs at -40 and 125 °C are kept as figures of their own (pushing at the
temperature ends, tt process); both sets are in the datasheet, section 5, with their commands.
