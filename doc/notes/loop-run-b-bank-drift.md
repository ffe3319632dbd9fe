# Loop bench, run B at ss: the ring ran ahead before the step

**Seen.** Run B at ss (`signoff sim ... loop --corner ss`, commit ea851b9, 2026-12-23,
build/base/build/sim-loop-ss) started within 8.8 ps of run A's mean and passed, but its error fell
steadily before the step: fb minus ref 6.59, 4.74, 2.10, -1.15 ps at the four edges before it, in the
step's direction. The divided periods were 3998.15, 3997.36, 3996.75, 3996.56 ps, so the ring ran 0.05 %
fast and still sped up, while the integrating capacitor stayed at 364.116 mV. At tt the same run was
steady (4.14, 4.21, 4.35, 4.57 ps).

**Cause.** Not the pump. The same start run by hand with the pump off and no reference (build/exp/e1-ss)
sped up the same way, from 199.98 ps a period at the start to 199.84 ps 18 ns later, still falling.
The ring alone at ss, band 1, run for 80 ns (build/exp/e2-ss, run `e2a`) showed why: every unit of the
band bank that the code leaves off starts with its switch node level with its ring node
(`benches/ring.py`, `start_levels`), and the ring's swing pumps that node down through the off switch until
it dips about 51 mV below ground in each cycle. Over some 30 ns it settles 60 to 66 mV under its ring
node, and the ring's period falls from 200.05 to 199.89 ps meanwhile. The free passes time the ring
within its first 6 ns, and run B starts 2 ns into the ring's life, so the drift ran through its first
cycles. At 125 C the off switches leak enough to show it; at tt and ff the drift is far slower.

**Fix.** The loop bench starts each off unit at its settled offset from its ring node
(`benches/loopruns.py`, `bank_offsets`). Three runs of the ring alone, 3 ns each at the band found and
the preset's vctrl, give each unit's drift against its ring node at no offset, at -80 mV and at the
offset where the line through those two crosses zero; the offset is that crossing again between the
nearest samples, since the drift bends with the offset. By hand at ss, band 1, 0.3503 V
(build/exp/bank2-ss): offsets -83 to -70 mV, and a fourth run at them drifts by at most 0.1 mV/ns
against 4.5 to 5.1 mV/ns at no offset. The ring alone started at those offsets (run `e2b`, 40 ns) keeps
its switch nodes' lowest point at -50.3 to -50.8 mV from the first period and its period within
202.18..202.27 ps from 4 ns on. At tt, band 4, 0.325 V the offsets are -72 to -56 mV. The three runs
cost about 25 s of CPU a corner.

**Then, at ff.** The first drift run stopped at 2.50 ns of 3 at its 4 ps step ("timestep too small",
node `xvco.pbf`), as the ring's own fit runs at ff do at times, and failed the bench. The drift runs now
go down the ring's ladder of 4, 2 and 1 ps (`BANK_PROBE_STEPS`).

**Result** (working tree of branch loop, `signoff sim signoff/ocaclk7.toml loop --corner ss`,
2026-12-23, build/sim-loop-ss): offsets -83.1..-70.4 mV, mean -76.2 mV; run B's fb minus ref before
the step 3.38, 3.91, 4.70, 5.58 ps against run A's settled 3.75 ps, divided periods 4000.53, 4000.79,
4000.88, 4000.83 ps. The ring no longer speeds up; what is left is a steady 0.02 % (1 MHz, about 0.2 mV
of vctrl) between the frequency the two passes predict and the one run B runs at, 2.2 ps over the three
cycles (`tran_drift_ps`), against 7.7 ps before.
