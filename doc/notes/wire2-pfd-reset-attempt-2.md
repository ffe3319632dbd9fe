# doubled wire loads, attempt 2: fewer nets in the PFD's reset path (the delay inverter drives rstb's driver)

**Row.** `pfd_reset` (40..80 ps at ss and ff, each at −40 and 125 °C; `wire2-pfd_reset` in
`signoff/pending`): 100.0 ps at ss, 125 °C with every wire load doubled. Attempt 1 (analysis,
`doc/notes/wire2-pfd-reset-attempt-1.md`) ruled out a rescaling of the delay inverter.

**Tried.** Two of the five nets between the NAND and the flip-flops' reset gates taken out, each with
its 0.15 fF of wire: the NAND drives the delay inverter, and the delay inverter drives the 4-fin
`rstb` driver with no restoring inverter between (`Nnb*`, `Nnd*`, `Cw_nb`, `Cw_nd` gone). Everything
else was left as it was, the NAND included:

```
Nnc1 nc na vdd vdd pmos_lvt nfin=1 l=20n     (delay: its rising edge now starts the reset)
Nnc2 nc na vss vss nmos_lvt nfin=1 l=20n
Nnl1 vss nc vss vss nmos_lvt nfin=20 l=20n   (gate load, 20 + 20 fins)
Nnl2 vdd nc vdd vdd pmos_lvt nfin=20 l=20n
Nne1 rstb nc vdd vdd pmos_lvt nfin=4 l=20n
Nne2 rstb nc vss vss nmos_lvt nfin=4 l=20n
```

Runs on 2026-12-22, this section in the working tree of 655d2a3 (not committed), and the cell of
655d2a3 for comparison: `taskset -c 6,7 signoff sim signoff/ocaclk7.toml pfd --corner ss` and
`--corner ff`, each with and without `-D wire=wire2`. Each run covers both temperature ends.

| Reset pulse (ps) | 655d2a3, stated | 655d2a3, doubled | attempt 2, stated | attempt 2, doubled |
|---|---:|---:|---:|---:|
| ss, 125 °C | 76.6 | 100.0 | 76.7 | **91.8** |
| ss, −40 °C | 66.0 | 86.2 | 64.2 | 77.1 |
| ff, −40 °C | 42.2 | 49.4 | 42.7 | 47.3 |
| ff, 125 °C | 48.9 | 57.3 | 50.6 | 56.1 |
| longest doubled / shortest stated | 2.37 | | 2.15 | |

**Why it falls short.** Taking out two nets cut what the doubling adds at ss, 125 °C from 23.4 to
15.1 ps. But one sizing has to hold at both loads, so the deciding figure is the longest end at the
doubled loads over the shortest end at the stated loads. That figure is 2.15, and the window allows
2.0, so no gate load fits: the scale that brings 91.8 ps to 80 ps takes 42.7 ps to 37.2 ps. Stage
times from scratch decks show why (the bench's first 7 ns with every node's crossing, headers from
`benches/corners.py`, run by hand the same day, not kept). The delay is now a pmos rising edge into
n+p gates with a slow input, and it spreads 37.0 / 21.7 = 1.70 from ss, 125 °C to ff, −40 °C at the
stated loads. The `rstb` driver, now fed by that slow edge, spreads 13.1 / 7.1 ps. The flip-flop's
q and qb edges and the NAND spread more than 2:1 and still carry their wire loads. The pump bench
was not run, because the row is not met.

**Ideas judged and not tried** (scratch decks, same day, not kept):
- Threshold flavours against temperature. At 0.7 V no flavour's inverter into gate load runs faster
  when hot. A 1-fin inverter into 22 fins of gates falls in 13.2 / 11.1 ps at ss, 125 / −40 °C (lvt),
  16.3 / 13.7 (rvt), 11.5 / 9.6 (slvt) and 22.3 / 19.4 (sram). The drain current at a fixed gate
  voltage rises with temperature only below about 0.45 V (lvt). Down there process spreads it 2 to
  11 times, and such a gate would need a bias that the PFD has no port for.
- A capacitor of its own. An ideal capacitor scales with cscale (×1.2 at ss, ×0.8 at ff), which is
  the wire's own 1.5:1 spread.
- Found instead: a falling edge into nmos gates alone spreads less than one into n+p gates. The
  same 1-fin lvt inverter takes 15.4 / 12.0 ps at ss, 125 °C / ff, −40 °C into 22 nmos fins (1.29),
  against 13.2 / 9.0 ps into 11 + 11 fins (1.46). Above threshold, an nmos gate's charge moves with
  process as the discharging nmos's current does.

**Next (attempt 3).** Make the NAND itself the delay stage, its falling edge into nmos gates alone
(three nets where there were five). Make the restoring inverter and the `rstb` driver strong, and
strengthen the slaves' reset pull-ups.
