# Logic: the band override did not stay when it ended

**Seen.** Review of the built design, DR-23: with the band override set in acquisition or lock, the
`band` pins showed register 3, but the search's code underneath kept the band the search had found.
Clearing the override then jumped the band back under a closed loop, against the register map's
"the band stays when the override ends".

**Cause.** Only the park and search states loaded the search's code from register 3. Everywhere else
the override was a multiplexer in front of the `band` flops (`ctl_bovr_n ? bovr_n : code_n`), so it
lasted exactly as long as the bit.

**Fix.** While the override bit is set, the code is loaded from register 3 in every state, and the
pins show the code alone. The override then leaves the code at register 3 when it ends, and the pump
table follows the same code. The case `band_override_ends_band_stays` of `tests/cases/ctrl_ideal_ring.sv`
and the logic bench's case `bandlock` (N = 16 at tt: found band 7, override to 6 in lock, locked
on 6, override cleared, band 6 kept with no event over 1 µs) check it. Both fail on a copy of the
logic with the former multiplexer (band back to 7, one event).
