* pfd: the tri-state phase-frequency detector of ocaclk7 (two resettable flip-flops, D high).
* The reset delay is the NAND itself discharging nmos gates of its own, not a starved stage (a
* subthreshold starving device tripled the pulse at ss, -40 C) and not a separate inverter into n+p
* gates (with every wire load doubled that one read 100 ps at ss, 125 C). An nmos gate's charge
* above threshold falls at ss and rises at ff with the stack's current, so the delay spreads less
* over the ends than into n+p gates; gate load, unlike wire, does not scale with cscale or wlscale.
* up/upb and dn/dnb each come from one node (an inverter on one side, a pass gate and an inverter on
* the other, a weak cross-coupled pair on the outputs), so that each pair crosses near mid-rail.
.subckt pfd ref fb up upb dn dnb vdd vss

* ---- ref side (sets up) ----
Nrr1p rb ref vdd vdd pmos_lvt nfin=2 l=20n    $ receiver: 2 fins keep the ref pin load small (~0.2 fF)
Nrr1n rb ref vss vss nmos_lvt nfin=2 l=20n    $ receiver
Nrr2p rc rb vdd vdd pmos_lvt nfin=3 l=20n     $ clock driver: 3 fins for the slave's 3-fin clock device
Nrr2n rc rb vss vss nmos_lvt nfin=3 l=20n     $ clock driver
* master: mb = not(rstb & (rb | rm)), the pull-up a reset device and a weak keeper on rm (no
* series pair: its middle node floats at ff, -40 C, and the operating point fails); arms (rm=1)
* while ref is low, cleared by reset
Nrm1 rmb rstb rmx vss nmos_lvt nfin=2 l=20n   $ master pull-down: 2 fins to override the keeper
Nrm2 rmx rb vss vss nmos_lvt nfin=2 l=20n     $ arm while ref is low
Nrm3 rmx rm vss vss nmos_lvt nfin=1 l=20n     $ hold
Nrm4 rmb rstb vdd vdd pmos_lvt nfin=1 l=20n   $ reset clears the master
Nrm6 rmb rm vdd vdd pmos_lvt nfin=1 l=40n     $ keeper: holds mb high after reset while ref is high; weak (l=40n), the 2-fin stack overrides it
Nrm7 rm rmb vdd vdd pmos_lvt nfin=1 l=20n     $ master inverter: 1 fin
Nrm8 rm rmb vss vss nmos_lvt nfin=1 l=20n     $ master inverter
* slave: qb = not(rstb & (rc & rm | rq)); falls on the rising ref edge once armed
Nrs1 rqb rc rs1 vss nmos_lvt nfin=3 l=20n     $ clock on top (arrives last); 3 fins for the 3-stack
Nrs2 rs1 rm rs2 vss nmos_lvt nfin=3 l=20n     $ armed
Nrs3 rs2 rstb vss vss nmos_lvt nfin=3 l=20n   $ reset foot, shared with the hold branch
Nrs4 rqb rq rs2 vss nmos_lvt nfin=1 l=20n     $ hold q high: weak is enough
Nrs5 rqb rstb vdd vdd pmos_slvt nfin=5 l=20n  $ reset: 5 slvt fins raise qb in ~5 ps at ss; 3 lvt fins took 10, a part of the pulse that spread 2:1 ss to ff
Nrs6 rsp rc vdd vdd pmos_lvt nfin=1 l=20n     $ hold q low: 1 fin
Nrs7 rsp rm vdd vdd pmos_lvt nfin=1 l=20n     $ hold q low
Nrs8 rqb rq rsp vdd pmos_lvt nfin=1 l=20n     $ hold q low
Nrq1 rq rqb vdd vdd pmos_lvt nfin=2 l=20n     $ q: drives the NAND, hold devices and upb driver
Nrq2 rq rqb vss vss nmos_lvt nfin=2 l=20n     $ q
* outputs: upb = not(q) after one inverter; up = not(qb) after a pass gate that stands in for it
Nrt1 rqb vdd rqd vss nmos_lvt nfin=1 l=20n    $ pass gate, on: 1 fin matches the q inverter (pairs cross within 2.5 ps)
Nrt2 rqb vss rqd vdd pmos_lvt nfin=1 l=20n    $ pass gate
Nro1p up rqd vdd vdd pmos_lvt nfin=3 l=20n    $ output: 3 fins for 2.5 fF, ~10 ps edges
Nro1n up rqd vss vss nmos_lvt nfin=3 l=20n    $ output
Nro2p upb rq vdd vdd pmos_lvt nfin=3 l=20n    $ output
Nro2n upb rq vss vss nmos_lvt nfin=3 l=20n    $ output
Nrx1p up upb vdd vdd pmos_lvt nfin=1 l=20n    $ weak cross pair: pulls the crossing to mid-rail
Nrx1n up upb vss vss nmos_lvt nfin=1 l=20n    $ weak cross pair
Nrx2p upb up vdd vdd pmos_lvt nfin=1 l=20n    $ weak cross pair
Nrx2n upb up vss vss nmos_lvt nfin=1 l=20n    $ weak cross pair

* ---- fb side (sets dn): the same circuit, device for device ----
Nfr1p fbb fb vdd vdd pmos_lvt nfin=2 l=20n    $ receiver, as ref
Nfr1n fbb fb vss vss nmos_lvt nfin=2 l=20n    $ receiver
Nfr2p fc fbb vdd vdd pmos_lvt nfin=3 l=20n    $ clock driver
Nfr2n fc fbb vss vss nmos_lvt nfin=3 l=20n    $ clock driver
Nfm1 fmb rstb fmx vss nmos_lvt nfin=2 l=20n   $ master
Nfm2 fmx fbb vss vss nmos_lvt nfin=2 l=20n    $ master
Nfm3 fmx fm vss vss nmos_lvt nfin=1 l=20n     $ master
Nfm4 fmb rstb vdd vdd pmos_lvt nfin=1 l=20n   $ master
Nfm6 fmb fm vdd vdd pmos_lvt nfin=1 l=40n     $ keeper
Nfm7 fm fmb vdd vdd pmos_lvt nfin=1 l=20n     $ master inverter
Nfm8 fm fmb vss vss nmos_lvt nfin=1 l=20n     $ master inverter
Nfs1 fqb fc fs1 vss nmos_lvt nfin=3 l=20n     $ slave, as ref
Nfs2 fs1 fm fs2 vss nmos_lvt nfin=3 l=20n     $ slave
Nfs3 fs2 rstb vss vss nmos_lvt nfin=3 l=20n   $ slave
Nfs4 fqb fq fs2 vss nmos_lvt nfin=1 l=20n     $ slave
Nfs5 fqb rstb vdd vdd pmos_slvt nfin=5 l=20n  $ slave reset, as ref
Nfs6 fsp fc vdd vdd pmos_lvt nfin=1 l=20n     $ slave
Nfs7 fsp fm vdd vdd pmos_lvt nfin=1 l=20n     $ slave
Nfs8 fqb fq fsp vdd pmos_lvt nfin=1 l=20n     $ slave
Nfq1 fq fqb vdd vdd pmos_lvt nfin=2 l=20n     $ q
Nfq2 fq fqb vss vss nmos_lvt nfin=2 l=20n     $ q
Nft1 fqb vdd fqd vss nmos_lvt nfin=1 l=20n    $ pass gate
Nft2 fqb vss fqd vdd pmos_lvt nfin=1 l=20n    $ pass gate
Nfo1p dn fqd vdd vdd pmos_lvt nfin=3 l=20n    $ output
Nfo1n dn fqd vss vss nmos_lvt nfin=3 l=20n    $ output
Nfo2p dnb fq vdd vdd pmos_lvt nfin=3 l=20n    $ output
Nfo2n dnb fq vss vss nmos_lvt nfin=3 l=20n    $ output
Nfx1p dn dnb vdd vdd pmos_lvt nfin=1 l=20n    $ weak cross pair
Nfx1n dn dnb vss vss nmos_lvt nfin=1 l=20n    $ weak cross pair
Nfx2p dnb dn vdd vdd pmos_lvt nfin=1 l=20n    $ weak cross pair
Nfx2n dnb dn vss vss nmos_lvt nfin=1 l=20n    $ weak cross pair

* ---- reset: the NAND of both q is the delay stage (its falling edge into nmos gates), a restoring
* inverter, the rstb driver: three nets where there were five, so fewer wire loads to double ----
Nna1 na rq vdd vdd pmos_lvt nfin=1 l=20n      $ NAND pull-up: 1 fin; its edge only ends the reset (rstb low ~72 ps at ss, as before)
Nna2 na fq vdd vdd pmos_lvt nfin=1 l=20n      $ NAND pull-up
Nna3 na rq nax vss nmos_slvt nfin=2 l=20n     $ delay: the 2-fin slvt stack discharges the load below; slvt spreads least over the ends
Nna4 nax fq vss vss nmos_slvt nfin=2 l=20n    $ delay: 2 fins keep the rq and fq pin loads as they were
Nnl1 vss na vss vss nmos_slvt nfin=80 l=20n   $ gate load, nmos only: tracks the stack over process; 80 fins centre the pulse in 40..80 ps at both wire loads
Nnb1 nb na vdd vdd pmos_slvt nfin=3 l=20n     $ restores the slow edge: a strong slvt pull-up trips early on the falling na
Nnb2 nb na vss vss nmos_lvt nfin=1 l=20n      $ restorer pull-down: 1 fin, keeps the trip point high
Nne1 rstb nb vdd vdd pmos_lvt nfin=4 l=20n    $ rstb driver pull-up: releases the flip-flops
Nne2 rstb nb vss vss nmos_slvt nfin=6 l=20n   $ rstb driver: 6 slvt fins give a sharp edge into ~20 fins of reset gates

* ---- wire loads on every internal net ----
Cw_rb rb vss {0.15f*wlscale*cscale}
Cw_rc rc vss {0.15f*wlscale*cscale}
Cw_rmb rmb vss {0.15f*wlscale*cscale}
Cw_rmx rmx vss {0.15f*wlscale*cscale}
Cw_rm rm vss {0.15f*wlscale*cscale}
Cw_rqb rqb vss {0.15f*wlscale*cscale}
Cw_rs1 rs1 vss {0.15f*wlscale*cscale}
Cw_rs2 rs2 vss {0.15f*wlscale*cscale}
Cw_rsp rsp vss {0.15f*wlscale*cscale}
Cw_rq rq vss {0.15f*wlscale*cscale}
Cw_rqd rqd vss {0.15f*wlscale*cscale}
Cw_fbb fbb vss {0.15f*wlscale*cscale}
Cw_fc fc vss {0.15f*wlscale*cscale}
Cw_fmb fmb vss {0.15f*wlscale*cscale}
Cw_fmx fmx vss {0.15f*wlscale*cscale}
Cw_fm fm vss {0.15f*wlscale*cscale}
Cw_fqb fqb vss {0.15f*wlscale*cscale}
Cw_fs1 fs1 vss {0.15f*wlscale*cscale}
Cw_fs2 fs2 vss {0.15f*wlscale*cscale}
Cw_fsp fsp vss {0.15f*wlscale*cscale}
Cw_fq fq vss {0.15f*wlscale*cscale}
Cw_fqd fqd vss {0.15f*wlscale*cscale}
Cw_na na vss {0.15f*wlscale*cscale}
Cw_nax nax vss {0.15f*wlscale*cscale}
Cw_nb nb vss {0.15f*wlscale*cscale}
Cw_rstb rstb vss {0.15f*wlscale*cscale}
.ends pfd
