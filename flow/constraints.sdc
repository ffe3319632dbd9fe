# ocaclk7_ctrl constraints, in ps and fF (the asap7 libraries' units). Clocks, crossings and
# falling-edge samplers as rtl/README.md describes them ("Ports and clocks", "Clock domain
# crossings"). Registers are named as synthesis names them (signal, then $_DFF...).
current_design ocaclk7_ctrl

# ---- clocks ----------------------------------------------------------------------------------
# The reference: 250 MHz. Its falling-edge samplers (the Gray count, ref_clk/2) give the paths
# into and out of them half a period, which the timer takes from the edges as built.
create_clock -name ref_clk -period 4000 [get_ports ref_clk]
# The divider's output at the fastest it can come: the ring's top at ff (10.121 GHz, vco bench)
# over the least N, 12: 12 / 10.121 GHz = 1185.6 ps (1186 ps to the nearest ps).
create_clock -name fb_clk -period 1185.6 [get_ports fb_clk]
# Jitter of the reference and of the ring through the divider, on setup alone.
set_clock_uncertainty -setup 20 [all_clocks]

# ---- derates ---------------------------------------------------------------------------------
# 5 % on cells and nets, early and late, at both library corners.
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# ---- crossings between ref_clk and fb_clk ------------------------------------------------------
# The two clocks come from independent sources, so no edge of one bears on an edge of the other.
# Each crossing of rtl/README.md is declared here by its first synchroniser stage; any other path
# between the clocks stays timed as synchronous and fails, which is what shows a crossing that
# the RTL grew without its synchroniser. No set_clock_groups: in OpenSTA clock groups override
# the bound on the Gray count below (doc/notes/flow-clock-groups-hide-gray-bound.md).
set fb_period 1185.6

# fb_clk -> ref_clk, the Gray count (10 bits) into the falling-edge samplers gs1: one bit moves
# an fb edge, so the bits' delays must stay within one fb_clk period of each other for a sample
# to see at most one bit in flight. Bound: one fb_clk period, data path alone; no hold check.
set gray_sync [get_cells {gs1[*]*}]
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb_clk] -to $gray_sync
set_false_path -hold -from [get_clocks fb_clk] -to $gray_sync

# Single-bit two-flop synchronisers, bounded by one fb_clk period (data path alone) so that the
# wire leaves each first stage nearly a whole cycle to settle; no hold check:
#   ref_clk -> fb_clk: ref_clk/2 toggle (wd_tgl[0]), lock (wd_arm[0]), acknowledge (wd_ack_s[0]);
#   fb_clk -> ref_clk: the watchdog's flag (wd_sync[0]).
set bit_sync_fb [get_cells {wd_tgl[0]* wd_arm[0]* wd_ack_s[0]*}]
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks ref_clk] -to $bit_sync_fb
set_false_path -hold -from [get_clocks ref_clk] -to $bit_sync_fb
set bit_sync_ref [get_cells {wd_sync[0]*}]
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb_clk] -to $bit_sync_ref
set_false_path -hold -from [get_clocks fb_clk] -to $bit_sync_ref

# The watchdog's flag straight to the pins (fb_clk -> ref_clk, no synchroniser by design): it
# clears lock's flop asynchronously and is ORed into lol, since a lost reference stops ref_clk.
# It rises only in lock and falls only after ref_clk has acknowledged it, when lock's next value
# is already low and lol's flop set, so neither the clear's release nor the OR has a window to
# meet (rtl/README.md, "Lock and loss of lock"). No timing to ref_clk.
set_false_path -from [get_clocks fb_clk] -to [get_cells {lock$*}]
set_false_path -from [get_clocks fb_clk] -to [get_ports lol]

# ---- reset -----------------------------------------------------------------------------------
# rst_n is asynchronous: it clears the two reset synchronisers at once and is released through
# two flops on each clock; the released resets (rrst_q[1], frst_q[1]) are timed in their domains.
set_false_path -from [get_ports rst_n]

# ---- ports -----------------------------------------------------------------------------------
# The register port is written on ref_clk's rising edge by logic on the same reference: its data
# arrives within 40 % of the period, and may change right at the edge (min 0).
set reg_inputs [get_ports {wr_en wr_addr[*] wr_data[*]}]
set_input_delay -max 1600 -clock ref_clk $reg_inputs
set_input_delay -min 0 -clock ref_clk $reg_inputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $reg_inputs

# The outputs go to the analog blocks (band, pump code, divider program, enables) and the
# register block: 40 % of the period outside, no hold margin taken from them, 2 fF of gate and
# wire each.
set_output_delay -max 1600 -clock ref_clk [all_outputs]
set_output_delay -min 0 -clock ref_clk [all_outputs]
set_load 2 [all_outputs]
