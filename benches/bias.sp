* bias bench: I_REF, power and start-up of the constant-gm bias with its CTAT share (cells/bias.sp)
* Three copies, each on its own supply so each supply current is the cell's own: x1 en steps at 20 ns
* (I_REF, power, start-up), x2 its supply ramps in 10 ns with en tied to it, x3 stays stopped.
* I_REF is read by offset-free nfin=2 l=40n test mirrors at vdd/2 (the consumers' unit), outside p_uw.
.include ../cells/bias.sp

* ---- x1: enable step
vs1 vdd1 0 {vdd}
ven1 en1 0 pwl(0 0 20n 0 20.025n {vdd})
x1 en1 0 pbias1 nbias1 vref1 vdd1 0 bias
cn1 nbias1 0 10f
cp1 pbias1 0 10f
vtn1 dn1 0 {vdd/2}
vtp1 dp1 0 {vdd/2}
vtps1 sp1 0 {vdd}
Ntn1 dn1 nbias1 0 0 nmos_lvt nfin=2 l=40n
Ntp1 dp1 pbias1 sp1 sp1 pmos_lvt nfin=2 l=40n

* ---- x2: supply ramp with en high
vs2 vdd2 0 pwl(0 0 20n 0 30n {vdd})
x2 vdd2 0 pbias2 nbias2 vref2 vdd2 0 bias
cn2 nbias2 0 10f
cp2 pbias2 0 10f
vtn2 dn2 0 {vdd/2}
Ntn2 dn2 nbias2 0 0 nmos_lvt nfin=2 l=40n

* ---- x3: stopped
vs3 vdd3 0 {vdd}
x3 0 0 pbias3 nbias3 vref3 vdd3 0 bias

.options method=trap
.control
set num_threads=1
tran 20p 220n 0 50p
let in1 = -i(vtn1)
let ip1 = i(vtp1)
let in2 = -i(vtn2)
meas tran iref_ua_a avg in1 from=200n to=220n
meas tran iref_p_ua_a avg ip1 from=200n to=220n
meas tran iref2_a avg in2 from=200n to=220n
meas tran i_vdd avg i(vs1) from=200n to=220n
meas tran i_off avg i(vs3) from=200n to=220n
meas tran vsup avg v(vdd1) from=200n to=220n
meas tran vnb avg v(nbias1) from=200n to=220n
meas tran vpb avg v(pbias1) from=200n to=220n
let e1 = abs(in1/iref_ua_a - 1)
let e2 = abs(in2/iref2_a - 1)
meas tran t1 when e1=0.05 cross=last
meas tran t2 when e2=0.05 cross=last
let iref_ua = iref_ua_a*1e6
let iref_p_ua = iref_p_ua_a*1e6
let p_uw = -i_vdd*vsup*1e6
let p_off_nw = -i_off*vsup*1e9
let t_start_ns = (t1 - 20e-9)*1e9
let t_supply_ns = (t2 - 20e-9)*1e9
let vnbias_mv = vnb*1e3
let vpbias_mv = vpb*1e3
echo "iref_ua = $&iref_ua"
echo "iref_p_ua = $&iref_p_ua"
echo "p_uw = $&p_uw"
echo "t_start_ns = $&t_start_ns"
echo "t_supply_ns = $&t_supply_ns"
echo "p_off_nw = $&p_off_nw"
echo "vnbias_mv = $&vnbias_mv"
echo "vpbias_mv = $&vpbias_mv"
.endc
.end
