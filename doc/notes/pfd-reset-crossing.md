# pfd: reset pulse 156 ps at ss, -40 °C (the crossing runs)

**Seen.** `benches/pfd.sp` (`reset_ps`, the overlap of up and dn with ref and fb in phase) at the
specification's crossings, cell of commit 7d7fc6a (an inverter starved by `nmos_lvt nfin=14 l=40n`
with its gate at 0.329·vdd): 156.2 ps at ss, -40 °C, 0.665 V and 92.4 ps at ss, -40 °C, 0.735 V
(window 40..80 ps); 44.1 ps at ff, 125 °C, 0.665 V; 62.2 and 58.7 ps with R and C crossed (ss with
rscale = cscale = 0.8, ff with 1.2). The sign-off corners gave 60.2 / 72.4 / 52.0 ps (tt / ss / ff).
Runs: `signoff sim ... pfd --corner ss --at temp=-40 --at vdd=0.665` and the others listed in
`doc/crossings_blocks.md`.

**Cause.** The starving device sat in subthreshold (0.22..0.24 V), where its current rises steeply
with temperature and falls steeply with its threshold. The sign-off corners pair the slow process
with 125 °C and the fast one with -40 °C, so temperature cancelled process there (the design note
"pfd: reset pulse too long" chose it so). At ss and -40 °C both act in the same direction: the lvt
current at 0.22 V is about 20 times less than at ss, 125 °C, and the starved edge alone took over
100 ps. Its gate also followed vdd, so the supply moved it exponentially (156 vs 92 ps).

**Tried.** On the bench's first three cycles (`build/cross/pfdx/`), reset pulse at ss 125 °C
0.665 V / ff -40 °C 0.735 V (the extremes of plain logic) and at ss -40 °C 0.665 V:
- the same starved stage at 0.43·vdd (0.30 V), 6 fins: 67.8 / 35.9 / 82.3 ps (the subthreshold
  device's process spread stays, its temperature spread is still the larger);
- 40 fins at 0.329·vdd with two more plain inverters: 85.7 / 45.0 / 89.8 ps (temperature now
  balanced; process and supply alone spread it 2:1);
- three plain inverters (l = 40 nm): 86.5 / 42.6 / 72.4 ps (2.03:1; plain gates run slowest hot);
- one plain inverter into 8 fins of dummy gates: 72.2 / 39.0 ps (1.85:1). Gate load does not scale
  with cscale, where the wire capacitors of the other tries did (×1.2 at ss, ×0.8 at ff).

**Fix.** The delay stage is one plain 1-fin inverter into 11 fins each of nmos and pmos dummy
gates; the bias divider, its capacitor and the starving device are gone (2 µA less from vdd).
Reset pulse, full bench: 55.3 / 76.6 / 42.2 ps at tt / ss / ff; 66.0 and 59.3 ps at ss -40 °C
(0.665 and 0.735 V); 52.8 ps at ff 125 °C 0.665 V (48.9 ps at 0.735 V); 68.7 and 45.8 ps with R
and C crossed. Over 10 mismatch seeds (σ 10 mV on every device, `benches/mismatch.py`, the first
three cycles): 41.7..42.9 ps at ff and 76.1..78.0 ps at ss, against 39.8..66.7 ps at ff with the
starved stage, whose cold subthreshold device carried σ 5.5 ps. The window's two ends are now the
sign-off corners, with 3.4 ps (ss) and 2.2 ps (ff) to spare: plain gates spread 1.8:1 from ss to
ff, and the window is 2:1. The other figures of the bench at tt / ss / ff (ref→up against fb→dn,
pair crossings, transfer gain and linearity, power) are in `doc/crossings_blocks.md` beside those
of the old cell.
