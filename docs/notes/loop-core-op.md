# Loop bench at ss: no operating point for the whole transistor core

**Seen.** Run B's first pass at ss (the whole core, `cells/ocaclk7_core.sp` with `cells/mmd.sp`,
pump off, vctrl held at the settling run's value) stopped before its first time point: "Transient
op failed, timestep too small; trouble with node xcore.xfront.xbias.ng", at a 2 ps and at a 1 ps
step. Operating-point runs of the same core at ss: the core without the divider converged (after
gmin stepping failed, by source stepping); the core with the divider failed gmin and source
stepping, with `rshunt = 1e9`, with gminsteps and srcsteps of 200 and itl1 of 2000, and with a
`.nodeset` of the bias's thirteen nodes from its own operating point. At tt the same core converged.

**Cause.** The divider's TSPC nodes have no DC path but the 1 GOhm shunt (`docs/notes/div-trap-abort.md`
found the same for the divider alone); at ss, with the rest of the core, that left Newton without a
solution. The bias node named in the message is where the failure showed, not its cause.

**Fix.** The core decks of model/measure.py put an `.ic` of 0 V on every node inside the divider (99
nodes, found from the divider's netlists): held through the operating point, released at the start.
The divider has no reset and falls into its cycle within a few clocks, as at power-up; run B starts
its reference at a divided edge after the first nanosecond. With it, the first pass at ss ran
(3.6 min of CPU): divided periods of 4021..4027 ps, 20 clocks each.

**Still open at ff.** At ff the core's operating point fails in the same way with the divider held:
also with an `.ic` on the bias's thirteen nodes at its own operating point at ff, and with
`rshunt = 1e8`. The pieces converge on their own at ff (the settling run's bias, pfd, cp and lpf;
the `vco` bench's bias, ring and buffer with `rshunt = 1e9`). Not tried yet: starting the core from
the joined operating points of its two halves (they meet only at gates and behind the 1.5 MOhm of the
ring's bias filter) with `uic`. Until then run B, and so the `loop` bench, stops at ff, and the row
`lock` is open there (`signoff/pending`).
