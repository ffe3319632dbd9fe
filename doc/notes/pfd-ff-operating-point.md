# pfd: operating point fails at ff (floating node in the master's pull-up)

**Seen.** At ff (0.735 V, -40 °C) the operating point failed ("gmin stepping failed", "source
stepping failed", "Transient op failed", every node NaN, "singular matrix" near the reset devices)
in 2 of 20 mismatch seeds of the short pfd deck (seeds 3 and 12, σ 10 mV on every device), in a
two-copy frequency deck, and in an `.op` of four copies with the inputs low, with or without `.ic`
or `.nodeset`. tt and ss solved. `.options rshunt=1e9` made it solve, which pointed to a node
held by nothing but leakage.

**Cause.** The master's pull-up was the complex-gate dual: a reset PMOS in parallel with a series
pair gated by the clock complement and by m. At rest (inputs low, master armed) both devices of
the pair are off, and at -40 °C their leakage is too small to give the middle node a usable
conductance, so the matrix is singular there. A 1 GΩ bleeder on that node alone (scratch test)
made the four-copy `.op` solve; bleeders on the other stack nodes did not.

**Fix.** The series pair became one weak keeper, `pmos_lvt nfin=1 l=40n` gated by m, with the
master's clock and reset pull-down widened to 2 fins to override it when the master arms. No
series PMOS pair is left in the cell. The four-copy `.op` solves at ff and tt (at ss after gmin
stepping gives way to source stepping); the bench's figures moved by under 1 ps.
