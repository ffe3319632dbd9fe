# Output stage: operating points that failed

**Seen.** (1) With the output stage in the duty deck, the seeds' short start (`duty_short0`) at ss
stopped before its first step: gmin and source stepping failed, then "Transient op failed,
timestep too small; trouble with node xvco.holdb". The long run, which holds no receiver gate,
started as before, and so did the short one with clkdly taken out. (2) In the `vco` bench at tt,
band 0's run at vctrl 0.20 V failed its operating point ("trouble with node xdiv2.clkb"), and the
retries at 2 and 1 ps failed the same way. (3) With clk_local held low by `.ic` in the ring runs,
the same run stopped at 0.05 ps ("trouble with node outp"), and the `startup` bench's ring runs at
0.1 ns.

**Cause.** clkbuf's receivers are self-biased at their trip points, so at the operating point every
stage after them sits between the rails, clk_local too. div2's and clkdly's latches and keepers then
give the solver several near solutions. Forcing clk_local itself fights clkbuf's 40-fin last stage
when the hold is let go.

**Fix.** The duty bench's start holds clk_local low and clkdly's latch in its clk-low state
(benches/outstage.py, `start`), where a running stage is at the ring's start instant (outp - outn
about to rise). The ring runs take a `.nodeset` of the stage on clk_local low and an `.ic` on
clkbuf's cross-coupled pair alone (`guess`). The `.nodeset` alone still failed at band 0, 0.45 V;
with the pair held, all four points of band 0 ran at 4 ps, and the frequency moved by less than
1e-5 against a run without either.

**Later.** The runs that time the ring alone now load `clkbuf` with the stage's clock pins as one
capacitor (`outstage.ring_load`), so they need neither the `.nodeset` nor the `.ic`; the decks that
carry the whole stage (duty, half, the loop's core and the divider's headroom) keep them.
