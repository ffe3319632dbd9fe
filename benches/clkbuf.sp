* clkbuf bench: ideal complementary ring phases, 5 GHz, 0..0.45 V trapezoids, into the clock-tree load
* cin_inp_ff and cin_inn_ff are the charge each ring phase delivers into the cell per edge over its
* swing (large-signal input capacitance, the 0.5 fF wire on each input taken off).
.include ../cells/clkbuf.sp

.param fclk=5g per={1/fclk} vlo=0 vhi=0.45 vmid={(vlo+vhi)/2}
* One period of a ring-like trapezoid (edges and flats a quarter period each), starting at the
* middle of its rising edge so that the operating point already holds the mean level on the
* coupling capacitors.
.param t1={per/8} t2={3*per/8} t3={5*per/8} t4={7*per/8}

vsup vdd 0 {vdd}
vinp inp 0 pwl(0 {vmid} {t1} {vhi} {t2} {vhi} {t3} {vlo} {t4} {vlo} {per} {vmid}) r=0
vinn inn 0 pwl(0 {vmid} {t1} {vlo} {t2} {vlo} {t3} {vhi} {t4} {vhi} {per} {vmid}) r=0
Cw_inp inp 0 {0.5f*wlscale*cscale}
Cw_inn inn 0 {0.5f*wlscale*cscale}
* The magnitude of each phase's current, as a voltage, for the input-capacitance figures.
Biabs_inp iabs_inp 0 v=abs(i(vinp))
Biabs_inn iabs_inn 0 v=abs(i(vinn))

xdut inp inn out vdd 0 clkbuf

* The load on out: 2 fF of wire, the 20 fF clock tree, the first div23's clock input (1 fF).
Cw_out out 0 {2f*wlscale*cscale}
Ctree out 0 {20f*cscale}
Cdiv out 0 1f

.options method=trap
.tran 0.5p {46*per} 0 0.5p

* After forty and a quarter periods of settling (td0; the duty settles within 0.02 % in
* about 30 periods): duty and delay from the next edges, power and swing over periods 41..45. A
* delay is taken to the first out edge after its input edge (delays < one period).
.param td0={40.25*per}
.meas tran tin_r when v(inp)={vmid} rise=1 td={td0}
.meas tran tin_f when v(inp)={vmid} fall=1 td={td0}
.meas tran tout_r1 when v(out)={vdd/2} rise=1 td={td0}
.meas tran tout_r2 when v(out)={vdd/2} rise=2 td={td0}
.meas tran tout_f1 when v(out)={vdd/2} fall=1 td={td0}
.meas tran tout_f2 when v(out)={vdd/2} fall=2 td={td0}
.meas tran t_high param='tout_f1 > tout_r1 ? tout_f1 - tout_r1 : tout_f2 - tout_r1'
.meas tran duty_pct param='100*t_high/(tout_r2 - tout_r1)'
.meas tran d_r param='tout_r1 > tin_r ? tout_r1 - tin_r : tout_r2 - tin_r'
.meas tran d_f param='tout_f1 > tin_f ? tout_f1 - tin_f : tout_f2 - tin_f'
.meas tran delay_ps param='0.5e12*(d_r + d_f)'
.meas tran i_avg avg i(vsup) from={40*per} to={45*per}
.meas tran p_uw param='-1e6*vdd*i_avg'
.meas tran out_hi_v max v(out) from={40*per} to={45*per}
.meas tran out_lo_v min v(out) from={40*per} to={45*per}
.meas tran iabs_p avg v(iabs_inp) from={40*per} to={45*per}
.meas tran iabs_n avg v(iabs_inn) from={40*per} to={45*per}
.meas tran cin_inp_ff param='1e15*(iabs_p*per/(2*(vhi - vlo)) - 0.5f*wlscale*cscale)'
.meas tran cin_inn_ff param='1e15*(iabs_n*per/(2*(vhi - vlo)) - 0.5f*wlscale*cscale)'
.end
