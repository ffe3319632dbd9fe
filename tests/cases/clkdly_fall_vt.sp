* clkdly's pull-up (Nup, which sets clk_out's fall) shifted by 30 mV of threshold either way, at 5 GHz.
* Three copies of clk_out's path from clkbuf, each driven as the half bench drives clkbuf; copy 1 as
* drawn, copy 2 with |vt| of Nup 30 mV higher, copy 3 30 mV lower. delvtrand is BSIM-CMG's threshold
* shift, taken off |vt| for either type (a larger value gives a stronger device).
* Prints each copy's clk_out duty over periods 6 and 7 and the shifts against copy 1.
.include ../../cells/clkbuf.sp
.include ../../cells/div2.sp
.include ../../cells/clkdly.sp
.include ../../cells/halfbuf.sp
vsup vdd 0 {vdd}
vp sp 0 sin({0.35*vdd} {0.35*vdd} 5e9 0 0 0)
vn sn 0 sin({0.35*vdd} {0.35*vdd} 5e9 0 0 180)
ven en_drive 0 pwl(0 0 10p 0 30p {vdd})
ren en_drive en 1k
Cw_en en 0 {0.5f*wlscale*cscale}

.subckt path sp sn en out vdd
rp sp outp 1k
rn sn outn 1k
Cwp outp 0 {0.5f*wlscale*cscale}
Cwn outn 0 {0.5f*wlscale*cscale}
xbuf outp outn clk_local vdd 0 clkbuf
xdiv2 clk_local en half_local vdd 0 div2
xdly clk_local dly_local vdd 0 clkdly
xoutb dly_local out vdd 0 halfbuf
xhalfb half_local clk_half vdd 0 halfbuf
Cw_clk_local clk_local 0 {0.5f*wlscale*cscale}
Cw_half_local half_local 0 {0.5f*wlscale*cscale}
Cw_dly_local dly_local 0 {0.5f*wlscale*cscale}
Cw_out out 0 {2f*wlscale*cscale}
Cw_clk_half clk_half 0 {2f*wlscale*cscale}
Ctree out 0 20f
Ctree_half clk_half 0 20f
.ends path

* the divider's clock pin on clk_out (a fraction of a fF against 22 fF) is left out
x1 sp sn en out1 vdd path
x2 sp sn en out2 vdd path
x3 sp sn en out3 vdd path

.options rshunt=1e9
.options method=gear chgtol=1e-16
.tran 2p 2.1n 0 2p
.control
alter @n.x2.xdly.nup[delvtrand]=-0.03
alter @n.x3.xdly.nup[delvtrand]=0.03
run
let half = v(vdd)[0] / 2
* each copy: rises 6, 7 and 8, and the first fall after each of the first two
meas tran r6_1 when v(out1)=$&half rise=6
meas tran r7_1 when v(out1)=$&half rise=7
meas tran r8_1 when v(out1)=$&half rise=8
meas tran f6_1 when v(out1)=$&half fall=1 td=$&r6_1
meas tran f7_1 when v(out1)=$&half fall=1 td=$&r7_1
let duty_base_pct = 100 * ((f6_1 - r6_1) + (f7_1 - r7_1)) / (r8_1 - r6_1)
meas tran r6_2 when v(out2)=$&half rise=6
meas tran r7_2 when v(out2)=$&half rise=7
meas tran r8_2 when v(out2)=$&half rise=8
meas tran f6_2 when v(out2)=$&half fall=1 td=$&r6_2
meas tran f7_2 when v(out2)=$&half fall=1 td=$&r7_2
let duty_vt_high_pct = 100 * ((f6_2 - r6_2) + (f7_2 - r7_2)) / (r8_2 - r6_2)
meas tran r6_3 when v(out3)=$&half rise=6
meas tran r7_3 when v(out3)=$&half rise=7
meas tran r8_3 when v(out3)=$&half rise=8
meas tran f6_3 when v(out3)=$&half fall=1 td=$&r6_3
meas tran f7_3 when v(out3)=$&half fall=1 td=$&r7_3
let duty_vt_low_pct = 100 * ((f6_3 - r6_3) + (f7_3 - r7_3)) / (r8_3 - r6_3)
let shift_vt_high_pct = duty_vt_high_pct - duty_base_pct
let shift_vt_low_pct = duty_vt_low_pct - duty_base_pct
print duty_base_pct duty_vt_high_pct duty_vt_low_pct shift_vt_high_pct shift_vt_low_pct
.endc
