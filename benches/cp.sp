* cp bench: pump currents, up/dn mismatch, leakage, power, charge per lock cycle, and hold
* The bias is a stand-in: ideal 4 uA into the two interface diodes on a supply of their own, so its
* power is not counted. vctrl is held by an ideal source through rsrc (1 mOhm) for the DC sweeps;
* the transients raise rsrc to 1 TOhm and let the pump drive the filter.
.include ../cells/cp.sp
vdd vdd 0 {vdd}
vdb vdb 0 {vdd}
ib1 pbias 0 4u
Nbp pbias pbias vdb vdb pmos_lvt nfin=2 l=40n
ib2 vdb nbias 4u
Nbn nbias nbias 0 0 nmos_lvt nfin=2 l=40n
* logic levels: s* are 0/1 controls, scaled to 0/vdd; up and dn pulse for 50 ps every 4 ns in the
* lock transient (ideal edges, in phase)
vsup sup 0 dc 0 pulse(0 1 1n 10p 10p 50p 4n)
vsdn sdn 0 dc 0 pulse(0 1 1n 10p 10p 50p 4n)
vsen sen 0 dc 1
vshold shold 0 dc 0 pwl(0 0 17.1n 0 17.12n 1 1517.1n 1 1517.12n 0)
vs0 s0 0 dc 0
vs1 s1 0 dc 1
vs2 s2 0 dc 1
vs3 s3 0 dc 0
vs4 s4 0 dc 1
vs5 s5 0 dc 0
vsgp sgp 0 dc 1
Bup up 0 V={vdd}*v(sup)*v(sgp)
Bupb upb 0 V={vdd}*(1-v(sup)*v(sgp))
Bdn dn 0 V={vdd}*v(sdn)*v(sgp)
Bdnb dnb 0 V={vdd}*(1-v(sdn)*v(sgp))
Ben en 0 V={vdd}*v(sen)
Bhold hold 0 V={vdd}*v(shold)
Bi0 i0 0 V={vdd}*v(s0)
Bi1 i1 0 V={vdd}*v(s1)
Bi2 i2 0 V={vdd}*v(s2)
Bi3 i3 0 V={vdd}*v(s3)
Bi4 i4 0 V={vdd}*v(s4)
Bi5 i5 0 V={vdd}*v(s5)
xdut up upb dn dnb i0 i1 i2 i3 i4 i5 en hold vout pbias nbias vdd 0 cp
* DC: vctrl held by vc through rsrc (1 mOhm); for the transients rsrc is raised to 1 TOhm
vm vout vctrl 0
vc vsrc 0 0.325
rsrc vsrc vctrl 1m
* loop filter for the transient (series R-C1 with C2), and the level above's 2 fF on vctrl
Rf vctrl c1n {8k*rscale}
C1 c1n 0 {22p*cscale}
C2 vctrl 0 {0.44p*cscale}
Cwv vctrl 0 {2f*wlscale*cscale}
* discharge of the filter to 0 V before the hold run (switch closed 0..2 ns of that run only)
vsa sa 0 dc 0
vsb sb 0 pwl(0 1 2n 1 2.1n 0)
Bsdc sdc 0 V=v(sa)*v(sb)
Sd1 vctrl 0 sdc 0 swdis
Sd2 c1n 0 sdc 0 swdis
.model swdis sw vt=0.5 vh=0.1 ron=10 roff=1e13
.ic v(vctrl)=0.325 v(c1n)=0.325
.options method=trap
.control
set num_threads=1
* code 22: up, then dn
alter vsup dc=1
alter vsdn dc=0
dc vc 0.2 0.45 0.025
alter vsup dc=0
alter vsdn dc=1
dc vc 0.2 0.45 0.025
* code 8
alter vs1 dc=0
alter vs2 dc=0
alter vs4 dc=0
alter vs3 dc=1
alter vsup dc=1
alter vsdn dc=0
dc vc 0.2 0.45 0.025
alter vsup dc=0
alter vsdn dc=1
dc vc 0.2 0.45 0.025
* code 63
alter vs0 dc=1
alter vs1 dc=1
alter vs2 dc=1
alter vs4 dc=1
alter vs5 dc=1
alter vsup dc=1
alter vsdn dc=0
dc vc 0.2 0.45 0.025
alter vsup dc=0
alter vsdn dc=1
dc vc 0.2 0.45 0.025
* back to code 22; idle (en high, hold low, up = dn = 0): net current and power
alter vs0 dc=0
alter vs3 dc=0
alter vs5 dc=0
alter vsdn dc=0
dc vc 0.2 0.45 0.025
* en low, with up held high, then dn held high
alter vsen dc=0
alter vsup dc=1
dc vc 0.2 0.45 0.025
alter vsup dc=0
alter vsdn dc=1
dc vc 0.2 0.45 0.025
let iu22 = dc1.vm#branch
let id22 = -dc2.vm#branch
let iu8 = dc3.vm#branch
let id8 = -dc4.vm#branch
let iu63 = dc5.vm#branch
let id63 = -dc6.vm#branch
let mm22 = vecmax(abs(iu22-id22)/(0.5*(iu22+id22)))*100
let mm8 = vecmax(abs(iu8-id8)/(0.5*(iu8+id8)))*100
let mm63 = vecmax(abs(iu63-id63)/(0.5*(iu63+id63)))*100
let iup_ua = iu22[5]*1e6
let idn_ua = id22[5]*1e6
let iup_lo_ua = vecmin(iu22)*1e6
let iup_hi_ua = vecmax(iu22)*1e6
let idn_lo_ua = vecmin(id22)*1e6
let idn_hi_ua = vecmax(id22)*1e6
let iup8_ua = iu8[5]*1e6
let iup63_ua = iu63[5]*1e6
let mismatch22_pct = mm22
let mismatch8_pct = mm8
let mismatch63_pct = mm63
let mismatch_pct = mm22
if mm8 > mismatch_pct
  let mismatch_pct = mm8
end
if mm63 > mismatch_pct
  let mismatch_pct = mm63
end
let lk_idle = vecmax(abs(dc7.vm#branch))
let lk_offu = vecmax(abs(dc8.vm#branch))
let lk_offd = vecmax(abs(dc9.vm#branch))
let leak_idle_na = lk_idle*1e9
let leak_off_na = lk_offu*1e9
if lk_offd > lk_offu
  let leak_off_na = lk_offd*1e9
end
let leak_na = leak_idle_na
if leak_off_na > leak_na
  let leak_na = leak_off_na
end
let p_uw = -dc7.vdd#branch[5]*dc7.v(vdd)[5]*1e6
print iup_ua idn_ua iup_lo_ua iup_hi_ua idn_lo_ua idn_hi_ua iup8_ua iup63_ua
print mismatch22_pct mismatch8_pct mismatch63_pct mismatch_pct
print leak_idle_na leak_off_na leak_na p_uw
* transient in lock: the ideal source is let go (1 TOhm), the filter starts at 0.325 V
alter vsen dc=1
alter vsdn dc=0
alter rsrc = 1e12
alter vsup dc=0
tran 1p 17n 0 2p
meas tran qnet integ i(vm) from=9n to=17n
meas tran vc_a find v(vctrl) at=9n
meas tran vc_b find v(vctrl) at=17n
meas tran dmp_max max v(xdut.dump) from=9n to=17n
meas tran dmp_min min v(xdut.dump) from=9n to=17n
let q_fc = qnet*1e15/2
let dvctrl_uv = (vc_b-vc_a)*1e6/2
let dump_pk_mv = (dmp_max-dmp_min)*1e3
print q_fc dvctrl_uv dump_pk_mv
* hold: filter discharged to 0 V, up = dn = 0; released at 1517.1 ns
alter vsgp dc=0
alter vsa dc=1
tran 0.1n 1.6u 0 1n
meas tran vh200 find v(vctrl) at=217.1n
meas tran vhend find v(vctrl) at=1517n
meas tran qrel integ i(vm) from=1517n to=1537n
let hold_v = vhend
let hold_200ns_mv = (vh200-vhend)*1e3
let hold_release_fc = qrel*1e15
let hold_release_mv = qrel/22.44e-12*1e3
print hold_v hold_200ns_mv hold_release_fc hold_release_mv
.endc
.end
