# doubled wire loads, attempt 1: the ring's top at ss (2 fF less fixed capacitance a node)

**Seen.** With every wire load doubled (`signoff run -D wire=wire2` on the cells of 51273ee,
2026-12-22) the fastest band at 0.45 V at ss fell from 5.496 to 5.119 GHz and under mismatch to
4.895 GHz, under `range_high_mismatch`'s 5 GHz; the ring at ss then locked at 0.416 V, near the
window's top, which took `fine_window` at ss from 47.3 to 20.2 mV and `bandwidth_mm_high` to
13.70 MHz (doc/wire-loads.md).

**Cause.** At code 0 every bank unit is off, and each of a ring node's 15 units hangs its inner net
`x1..x15` (the off switch and a 0.15 fF stated wire) on the node through a unit capacitor ten to
seventy times larger: the node sees nearly the whole inner-net capacitance. Doubling those wires adds
about 2.25 fF to a node of about 30 fF, with 0.15 fF more on its own wire and 0.5 fF on `outp`/`outn`.

**Tried.** The fixed node capacitors `Cf1a..Cf2b` 16 -> 14 fF and `Cf3a`, `Cf3b` 14 -> 12 fF, the
bank unchanged: a layout's inner-net load taken from the fixed part. By hand in a copy (`signoff sim
signoff/ocaclk7.toml vco --corner ss`, with and without `-D wire=wire2`; `vco --corner ff`):

| Figure | 51273ee stated | 51273ee doubled | attempt 1 stated | attempt 1 doubled |
|---|---:|---:|---:|---:|
| fastest band at 0.45 V, ss | 5.496 GHz | 5.119 GHz | 5.883 GHz | 5.453 GHz |
| the same, least of 20 mismatch seeds (`vcomm`) | 5.255 GHz | 4.895 GHz | | 5.214 GHz |
| slowest band at 0.20 V, ss | 1.150 GHz | 1.147 GHz | 1.170 GHz | 1.167 GHz |
| largest band step, ss | 9.64 % | 9.47 % | 9.88 % | 9.66 % |
| least overlap, ss | 59.2 % | 62.6 % | 55.7 % | 61.4 % |
| slowest band at 0.20 V, ff | 2.429 GHz | 2.423 GHz | 2.470 GHz | |
| fastest band at 0.45 V, ff | 10.12 GHz | 9.585 GHz | 10.68 GHz | |

The top at ss with doubled loads comes back within 1 % of today's stated figure, the band steps stay
under DR-3's 10 %, and the bottom at ff moves up by 1.7 % against a 3 GHz limit 19 % away. Kept: the
pump table and end stops are regenerated on the new cells (`make tables`), and the next `make wire2`
and CI runs judge the rows (doc/wire-loads.md, `signoff/pending`).
