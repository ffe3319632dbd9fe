* ocaclk7 bring-up case, step 2: transistor pfd and cp (ideal 4 uA bias stand-in), behavioural ring and divider, ideal-part lpf, N = 20, tt, 100 ps reference step; run by make case-loop_swap2_pfd_cp
.include ../../cells/pfd.sp
.include ../../cells/cp.sp
.include ../../cells/lpf.sp
.include ../../benches/behav/vcodiv_b.sp
.param tr0=1n step=100p tstep={1n-12.5p+9.5*4n}
vdd vdd 0 {vdd}
vr1 r1 0 PULSE(0 {vdd} {tr0-12.5p} 25p 25p {2n-25p} 4n)
vr2 r2 0 PULSE(0 {vdd} {tr0-12.5p+step} 25p 25p {2n-25p} 4n)
bref rsrc 0 V=time < {tstep} ? v(r1) : v(r2)
rs rsrc ref 50
cref ref 0 0.5f
Nbd pbias pbias vdd vdd pmos_lvt nfin=2 l=40n
Ib pbias 0 4u
Nnd nbias nbias 0 0 nmos_lvt nfin=2 l=40n
Ibn vdd nbias 4u
vi0 i0 0 0
vi1 i1 0 {vdd}
vi2 i2 0 {vdd}
vi3 i3 0 0
vi4 i4 0 {vdd}
vi5 i5 0 0
ven en 0 {vdd}
vhold hold 0 0
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb i0 i1 i2 i3 i4 i5 en hold vctrl pbias nbias vdd 0 cp
xlpf vctrl 0 lpf
xvco vctrl fb vdd 0 vcodiv_b f0=5e9 k1=4e9 n=20 fref=250e6 ph0=0.75
.ic v(vctrl)=0.325 v(xlpf.vz)=0.325
.options chgtol=1e-18 method=trap
.tran 5p 600n 0 5p
.control
run
wrdata loop_swap2.txt v(ref) v(fb) v(vctrl)
.endc
.end
