* div2 with its clock stopped high at 125 C: half held high for 19 ns, then en low clears it.
* Prints h_hold (half at 19 ns), h_end (at 39 ns) and t_clear (half's fall; en falls at 20 ns).
.include ../../cells/div2.sp
.include ../../cells/halfbuf.sp
* the corner's temperature replaced: leakage is worst hot
.temp 125
vsup vdd 0 {vdd}
vclk clk 0 {vdd}
ven en_drive 0 pwl(0 {vdd} 20n {vdd} 20.02n 0)
ren en_drive en 1k
xdut clk en half vdd 0 div2
xload half out vdd 0 halfbuf
Cw_half half 0 {0.5f*wlscale*cscale}
Cw_out out 0 {22f*cscale}
* half high, en long high
.ic v(xdut.tb)=0 v(xdut.tq)={vdd} v(xdut.r1q)={vdd} v(xdut.r2q)={vdd} v(xdut.ens)={vdd} v(xdut.clr)=0 v(xdut.clrb)={vdd}
.options method=gear chgtol=1e-16
* at a 50 ps step the run stopped when the clear came
.tran 5p 40n 0 5p
.control
run
meas tran h_hold find v(half) at=19n
meas tran h_end find v(half) at=39n
meas tran t_clear when v(half)={vdd/2} fall=1
print h_hold h_end t_clear
.endc
