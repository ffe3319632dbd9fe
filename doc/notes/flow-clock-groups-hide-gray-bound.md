# flow: asynchronous clock groups removed the bound on the Gray count's crossing

**Seen.** The first `flow/constraints.sdc` declared `ref_clk` and `fb_clk` asynchronous with
`set_clock_groups -asynchronous` and bounded the Gray count into its falling-edge samplers with
`set_max_delay 1185.6 -ignore_clock_latency -from fb_gray -to gs1` (one `fb_clk` period, data path
alone; OpenSTA has no `-datapath_only`) and `set_false_path -hold`. OpenROAD's timer, on the
synthesised netlist with the slow library, reported `fb_gray[3] -> gs1[3]` as "(Path is
unconstrained)": the bound was read without a warning and never applied, so the flow was free to
give the ten bits any spread of delays, and a sample could then see two bits in flight.

**Cause.** OpenSTA takes every path between two asynchronous clock groups as false, and a false
path outranks a max delay, so no bound survives on a path between the groups (`signoff help timing`: "full false paths and clock groups remove it").

**Fix.** No clock groups. Each crossing of `rtl/README.md` is declared by its first synchroniser
stage: the Gray bits (`gs1[*]`) and the single-bit synchronisers (`wd_tgl[0]`, `wd_arm[0]`,
`wd_ack_s[0]`, `wd_sync[0]`) get `set_max_delay` of one `fb_clk` period with
`-ignore_clock_latency` and `set_false_path -hold`; the watchdog's flag into `lock`'s asynchronous
clear and the `lol` pin, which have no synchroniser by design, are false paths. Every other path
between the clocks stays timed as synchronous, with a required time of a few ps, so a crossing that
the RTL grows without a declaration fails the setup row instead of passing unseen (the fault
`flow_watchdog_toggle_undeclared`). On the synthesised netlist the timer then lists exactly these
eleven endpoints from `fb_clk` to `ref_clk` and three the other way, all under the bound (about
100 ps of 1185.6 ps at the slow corner).

The exceptions name endpoints and clocks, not the watchdog's flag flops: synthesis merges `wd_lost`
and `wd_pin`, which take the same next value, into one flop (`wd_pin`), which then drives both
`wd_sync[0]` and `lock`'s clear.
