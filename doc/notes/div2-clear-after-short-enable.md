# div2: the delayed clear cut a clk_half pulse after a short enable

**Seen.** The first cut of `cells/div2.sp` charged and discharged the clear's timing node `ens` only
through Rd (800 kΩ, 5 fF). In the half bench at tt (5 GHz, `half_en` high for 1.4 ns, its edges on
clk_local's rising edge), clk_half rose 36 ps after the clk edge on which `half_en` fell and fell
again 22 ps later: `pulse_min_pct` 11.2 %.

**Cause.** `ens` had charged to about 30 % of vdd in 1.4 ns (RC about 4 ns), so when `half_en`
fell, `ensb` was already high and the clear came at once, not after the intended 2.8 ns. It cleared
the toggle flop in the middle of the pulse that had just begun.

**Fix.** A one-fin PMOS on `enb` pulls `ens` to vdd within tens of ps while `half_en` is high; only
its discharge goes through Rd. The same run then gave `pulse_min_pct` 99.7 %.
