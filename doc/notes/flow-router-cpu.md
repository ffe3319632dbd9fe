# flow: pin access and the router's full passes set the flow's CPU time

**Seen.** The `flow` bench of 947d796 took 5.6 and 6.8 CPU-minutes on one core in two runs whose
router work was identical (260, 19 and 0 violations after its three passes, the same slacks), so
the machine's speed alone moved it by a fifth. Detailed routing took 3.5 to 4.0 of those minutes and
global routing 0.5 to 0.65. Pin access ran twice, before global routing and again at the start of
detailed routing, 24 to 30 s each time. The router's first two passes, which reroute every net,
took 77 to 95 s each, and the third, on the 19 violations left, 13 to 16 s.

**Cause.** The cells abut in their rows, and pin access chooses the access points of each cluster
of abutting cells together (1019 clusters). The die's size and the layer range are not what costs:
a top routing layer of M5 and a core 17 % smaller gave the same pass times within the machine's
spread.

**Fix.** `CELL_PAD_IN_SITES_GLOBAL_PLACEMENT` and `CELL_PAD_IN_SITES_DETAIL_PLACEMENT` are set to 2
in `flow/config.mk`, so two free sites are kept on each side of every cell in global and detailed
placement. Pin access then works on 1500 clusters of one or a few cells and takes 11 to 12 s each
time. The two full passes are 10 to 20 % shorter, with more violations after the first (296) but
fewer after the second (10), and the router is clean after four passes, the last two short. The
die, the density, the layers, the SDC, the derate and `HOLD_SLACK_MARGIN` are unchanged. Two runs
of each configuration, interleaved, give 5.6 and 6.8 CPU-minutes before and 4.7 and 5.2 after, a
saving of 0.8 and 1.6 minutes against the run just before (1.2 on average).

**Runs.** Each run is `/usr/bin/time -v signoff sim signoff/ocaclk7.toml flow --out
build/sim-flow-NAME` on the working tree of branch `flow-cpu` (947d796 with `flow/config.mk` as
listed), one at a time, `NUM_CORES` 1. CPU is user plus system time of the whole bench. The step
times are the `CPU time` lines of `5_1_grt.log` and `5_2_route.log`, pin access and the passes the
router's own `cpu time` lines. Every run gave 0 routing violations.

| Run (in order) | Settings | CPU (min) | Global route (s) | Detailed route (s) | Pin access (s) | Passes (s) | Violations after each pass | Setup slow / fast (ns) | Hold slow / fast (ns) |
|---|---|---:|---:|---:|---:|---|---|---|---|
| base | 947d796 | 5.57 | 31.8 | 209.3 | 24, 25 | 77, 87, 13 | 260, 19, 0 | 0.3195 / 0.6518 | 0.0454 / 0.0236 |
| m5 | `MAX_ROUTING_LAYER = M5` | 6.10 | 37.7 | 216.1 | 29, 28 | 76, 80, 23, 1 | 247, 26, 1, 0 | 0.3210 / 0.6524 | 0.0578 / 0.0263 |
| pad1 | padding 1 | 5.00 | 19.7 | 184.9 | 11, 11 | 67, 77, 19, 2, 0 | 204, 17, 7, 1, 0 | 0.3174 / 0.6519 | 0.0452 / 0.0170 |
| pad2 | padding 2 | 4.73 | 20.3 | 162.0 | 11, 11 | 64, 70, 7, 1 | 296, 10, 5, 0 | 0.3177 / 0.6523 | 0.0475 / 0.0259 |
| u30 | padding 2, `CORE_UTILIZATION` 30, `PLACE_DENSITY` 0.50 | 4.94 | 19.7 | 174.9 | 11, 12 | 70, 71, 13, 1 | 258, 17, 2, 0 | 0.3146 / 0.6508 | 0.0475 / 0.0196 |
| base2 | 947d796 | 6.80 | 39.2 | 242.4 | 30, 28 | 92, 95, 16 | 260, 19, 0 | 0.3195 / 0.6518 | 0.0454 / 0.0236 |
| pad2b | padding 2 (as kept) | 5.18 | 21.2 | 174.4 | 12, 12 | 68, 75, 9, 2 | 296, 10, 5, 0 | 0.3177 / 0.6523 | 0.0475 / 0.0259 |

The worst hold slack over both corners stays at the fast corner, 25.9 ps against 23.6 ps before.
The fault `flow_watchdog_toggle_undeclared` is still caught with the padding: the same command in a
copy of the working tree with the patch applied (`git apply`) gave a worst setup slack of -0.2404 ns
at the slow corner (`ref_tgl` to `wd_tgl[0]`) and -0.1119 ns at the fast one, hold 0.0243 ns,
0 routing violations after four passes, in 5.8 CPU-minutes.
One more run, `detailed_route` alone on pad2's global route with only the first pass, under `perf`,
showed no single hot spot: the maze search, the grid graph's set-up, the rule checker's set-up and
memory allocation share the time.

Not tried, with the reason: `-no_pin_access` through `DETAILED_ROUTE_ARGS` would save the second
pin access, but it relies on access points kept from global routing after its repairs have moved
cells, and that variable replaces the router's whole argument list. `ROUTING_LAYER_ADJUSTMENT` was
left alone because the global route uses at most 14 % of any layer with no overflow. The
flow's other steps cost 3 to 10 s each, mostly reading the libraries of both corners.
