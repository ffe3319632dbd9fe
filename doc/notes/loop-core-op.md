# Loop bench at ss: no operating point for the whole transistor core

**Seen.** Run B's first pass at ss (the whole core, `cells/ocaclk7_core.sp` with `cells/mmd.sp`,
pump off, vctrl held at the settling run's value) stopped before its first time point: "Transient
op failed, timestep too small; trouble with node xcore.xfront.xbias.ng", at a 2 ps and at a 1 ps
step. Operating-point runs of the same core at ss: the core without the divider converged (after
gmin stepping failed, by source stepping); the core with the divider failed gmin and source
stepping, with `rshunt = 1e9`, with gminsteps and srcsteps of 200 and itl1 of 2000, and with a
`.nodeset` of the bias's thirteen nodes from its own operating point. At tt the same core converged.

**Cause.** The divider's TSPC nodes have no DC path but the 1 GOhm shunt (`doc/notes/div-trap-abort.md`
found the same for the divider alone); at ss, with the rest of the core, that left Newton without a
solution. The bias node named in the message is where the failure showed, not its cause.

**Fix.** The core decks of benches/measure.py put an `.ic` of 0 V on every node inside the divider (99
nodes, found from the divider's netlists): held through the operating point, released at the start.
The divider has no reset and falls into its cycle within a few clocks, as at power-up; run B starts
its reference at a divided edge after the first nanosecond. With it, the first pass at ss ran
(3.6 min of CPU): divided periods of 4021..4027 ps, 20 clocks each.

**Then.** Held that way at every corner, the core found no operating point at tt under signoff
(run B's first pass, the clean-clone sign-off run of commit adb10d7), where it had converged by hand
without the hold; and at ff the held start failed too, also with an `.ic` on the bias's thirteen
nodes at its own operating point and with `rshunt = 1e8`. A plain operating point, tried at ff for
the first time, converged (by hand: run B's two free passes at ff).

**Fix, as it stands.** Run B's core runs take the first start that works, in this order: the core's
own operating point (tt and ff); the same with the divider's 99 inner nodes held at 0 V (ss); and,
last, a start with `uic` from the operating points of the core's two halves solved apart (the front
with vctrl held, the ring and buffer with pbias at the front's value; they meet only at gates and
behind the ring's 1.5 MOhm bias filter), the divider at 0 V. Each start is run at a 2 ps and then a
1 ps largest step (benches/measure.py, `core_run`). The ngspice options, the stepping limits and the
shunt were left as they were: the cause inside Newton's homotopy at each corner is not found.
