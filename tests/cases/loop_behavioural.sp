* ocaclk7 test case: the first closed loop, every block behavioural (pfd_b, cp_b, vcodiv_b) but the
* ideal loop filter cell, at N = 20 with Kv 4 GHz/V and Icp 22 uA, and a 100 ps reference phase
* step after 10 edges. The test includes a corner header and this file, then judges lock with
* benches/measure.py's lock test.
.param tr0=1n step=100p tstep={1n-12.5p+9.5*4n}
vdd vdd 0 {vdd}
vr1 r1 0 PULSE(0 {vdd} {tr0-12.5p} 25p 25p {2n-25p} 4n)
vr2 r2 0 PULSE(0 {vdd} {tr0-12.5p+step} 25p 25p {2n-25p} 4n)
bref rsrc 0 V=time < {tstep} ? v(r1) : v(r2)
rs rsrc ref 50
cref ref 0 0.5f
xpfd ref fb up upb dn dnb vdd 0 pfd_b
xcp up dn vctrl vdd 0 cp_b icp=22u
xlpf vctrl 0 lpf
xvco vctrl fb vdd 0 vcodiv_b f0=5e9 k1=4e9 n=20 fref=250e6 ph0=0.75
.ic v(vctrl)=0.325 v(xlpf.vz)=0.325
.options method=trap reltol=1e-4
.tran 5p 600n 0 5p
.control
run
wrdata loop_behavioural.txt v(ref) v(fb) v(vctrl)
.endc
