# cp: hold pull-up too small to bring vctrl up from 0 V in time

**Seen.** Scratch deck `hold.sp` (filter 8 kΩ + 22 pF, 0.44 pF starting at 0 V, hold high for
1.5 µs, then released), tt, with A3's pull-up at 16 µA (pmos_lvt nfin=8 l=40n): vctrl 0.188 V at
100 ns, 0.258 V at 200 ns, 0.3258 V at 500 ns.

**Cause.** Holding vctrl at 0.325 V while C1 still sits at 0 V takes 0.325 V / 8 kΩ = 41 µA
through the filter resistor; with 16 µA the output slews with C1 instead (C1 charging at 16 µA).

**Fix.** Pull-up 32 µA (nfin=16), pull-down 8 fins to sink it at the end: vctrl within 2.0 / 3.5 /
0.95 mV of its final value 200 ns after hold from 0 V at tt / ss / ff (`benches/cp.sp`,
hold_200ns_mv). At tt vctrl overshoots to 0.346 V near 100 ns while A3's first stage recovers from
slewing. Power in hold rises by 16 µA; hold is not the code-22 operating state of the budget.
