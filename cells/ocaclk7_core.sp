* ocaclk7 core: every analog block of the PLL and the stated wire loads between them.
* A level above the leaves: .included by the loop benches with cells/mmd.sp, never listed as a cell.
* ocaclk7_front holds the blocks that stay transistors in the settling run (bias, pfd, cp, lpf);
* ocaclk7_core closes it on the regulator, transistor ring, buffer, half-rate output and divider, so both runs
* share one netlist.
.subckt ocaclk7_front ref_in fb i0 i1 i2 i3 i4 i5 cp_en hold bias_en vctrl nbias vref vdd vss
xbias bias_en hold pbias nbias vref vdd vss bias
xpfd ref_in fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb i0 i1 i2 i3 i4 i5 cp_en hold vctrl pbias nbias vdd vss cp
xlpf vctrl vss lpf
Cw_ref_in ref_in vss {0.5f*wlscale*cscale}
Cw_fb fb vss {0.5f*wlscale*cscale}
Cw_up up vss {0.5f*wlscale*cscale}
Cw_upb upb vss {0.5f*wlscale*cscale}
Cw_dn dn vss {0.5f*wlscale*cscale}
Cw_dnb dnb vss {0.5f*wlscale*cscale}
Cw_pbias pbias vss {0.5f*wlscale*cscale}
Cw_nbias nbias vss {0.5f*wlscale*cscale}
Cw_vref vref vss {0.5f*wlscale*cscale}
Cw_i0 i0 vss {0.5f*wlscale*cscale}
Cw_i1 i1 vss {0.5f*wlscale*cscale}
Cw_i2 i2 vss {0.5f*wlscale*cscale}
Cw_i3 i3 vss {0.5f*wlscale*cscale}
Cw_i4 i4 vss {0.5f*wlscale*cscale}
Cw_i5 i5 vss {0.5f*wlscale*cscale}
Cw_cp_en cp_en vss {0.5f*wlscale*cscale}
Cw_hold hold vss {0.5f*wlscale*cscale}
Cw_bias_en bias_en vss {0.5f*wlscale*cscale}
Cw_vctrl vctrl vss {2f*wlscale*cscale}
.ends ocaclk7_front

.subckt ocaclk7_core ref_in b0 b1 b2 b3 i0 i1 i2 i3 i4 i5 p0 p1 p2 p3 ext cp_en hold bias_en
+ half_en clk_out clk_half fb vctrl vdd vss
xfront ref_in fb i0 i1 i2 i3 i4 i5 cp_en hold bias_en vctrl nbias vref vdd vss ocaclk7_front
* the ring's legs on their own regulated rail, up with the bias
xvreg bias_en vref vreg vdd vss vreg
xvco vctrl b0 b1 b2 b3 hold nbias vreg outp outn vdd vss vco
* clk_local clocks div2 and clkdly; clk_out and clk_half leave through identical halfbufs
xbuf outp outn clk_local vdd vss clkbuf
xdiv2 clk_local half_en half_local vdd vss div2
xdly clk_local dly_local vdd vss clkdly
xoutb dly_local clk_out vdd vss halfbuf
xhalfb half_local clk_half vdd vss halfbuf
xmmd clk_out p0 p1 p2 p3 ext fb vdd vss mmd
Cw_vreg vreg vss {0.5f*wlscale*cscale}
Cw_outp outp vss {0.5f*wlscale*cscale}
Cw_outn outn vss {0.5f*wlscale*cscale}
Cw_clk_local clk_local vss {0.5f*wlscale*cscale}
Cw_half_local half_local vss {0.5f*wlscale*cscale}
Cw_dly_local dly_local vss {0.5f*wlscale*cscale}
Cw_clk_out clk_out vss {2f*wlscale*cscale}
Cw_clk_half clk_half vss {2f*wlscale*cscale}
Cw_half_en half_en vss {0.5f*wlscale*cscale}
Cw_b0 b0 vss {0.5f*wlscale*cscale}
Cw_b1 b1 vss {0.5f*wlscale*cscale}
Cw_b2 b2 vss {0.5f*wlscale*cscale}
Cw_b3 b3 vss {0.5f*wlscale*cscale}
Cw_p0 p0 vss {0.5f*wlscale*cscale}
Cw_p1 p1 vss {0.5f*wlscale*cscale}
Cw_p2 p2 vss {0.5f*wlscale*cscale}
Cw_p3 p3 vss {0.5f*wlscale*cscale}
Cw_ext ext vss {0.5f*wlscale*cscale}
.ends ocaclk7_core
