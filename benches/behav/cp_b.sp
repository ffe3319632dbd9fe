* ocaclk7 behavioural charge pump: Icp into vctrl while up is high, out of it while dn is high.
* Used only to close the first loop before the transistor pump (cells/cp.sp) is swapped in.
.subckt cp_b up dn vctrl vdd vss icp=22u
Bcp vss vctrl I={icp}*(v(up,vss)-v(dn,vss))/{vdd}
.ends cp_b
