* clkbuf: the ocaclk7 output buffer, both ring phases into one rail-to-rail clock.
* Each phase is AC-coupled (Cc) into an inverter held at its own trip point by Rf: the ring's levels
* and the receiver's own threshold offset drop out, so a 10 mV device offset in the first stage does
* not move the duty. yb drives a dummy of ya's first taper stage, so both ring phases see the same
* load (DR-9). Rf*Cc (2.4 ns at tt) is slow against the ring's lowest frequency.

.subckt clkbuf inp inn out vdd vss
* (The reason for each size stands on the line above its device: the mismatch tool appends
* delvtrand= to the end of each device line, where a trailing $ comment would swallow it.)

* --- receivers: AC coupling and self-bias, one per phase (identical, DR-9) ----------------------
* Cc 3 fF: large against the one-fin gate, so ga swings 95 % of the ring's swing.
Cca inp ga {3f*cscale}
Ccb inn gb {3f*cscale}
* Rf 800 kOhm: Rf*Cc = 2.4 ns; droop at 1.7 GHz ~40 mV of a 0.43 V swing (duty still 50.3 %).
Rfa xa ga {800k*rscale}
Rfb xb gb {800k*rscale}
* N1/N2 one fin each: least load on the ring; N:P 1:1 trips at 0.48..0.49 vdd, near vdd/2, which
* keeps the self-bias duty-neutral.
N1a xa ga vss vss nmos_lvt nfin=1 l=20n
N2a xa ga vdd vdd pmos_lvt nfin=1 l=20n
N1b xb gb vss vss nmos_lvt nfin=1 l=20n
N2b xb gb vdd vdd pmos_lvt nfin=1 l=20n

* --- second stage with cross-coupled sharpening -------------------------------------------------
* N3/N4 3 fins: fan-out 3 from the receiver, and drive for the 10-fin taper stage.
N3a ya xa vss vss nmos_lvt nfin=3 l=20n
N4a ya xa vdd vdd pmos_lvt nfin=3 l=20n
N3b yb xb vss vss nmos_lvt nfin=3 l=20n
N4b yb xb vdd vdd pmos_lvt nfin=3 l=20n
* N5/N6 cross-coupled, 1 fin (1/3 of N3/N4): sharpens and forces antiphase, yet N3/N4 overpower
* it on every edge.
N5a yb ya vss vss nmos_lvt nfin=1 l=20n
N6a yb ya vdd vdd pmos_lvt nfin=1 l=20n
N5b ya yb vss vss nmos_lvt nfin=1 l=20n
N6b ya yb vdd vdd pmos_lvt nfin=1 l=20n

* --- taper into out (ya side) and its dummy (yb side) --------------------------------------------
* N7a/N8a 10 fins: fan-out ~3 from ya, ~4 into N9/N10.
N7a za ya vss vss nmos_lvt nfin=10 l=20n
N8a za ya vdd vdd pmos_lvt nfin=10 l=20n
* N7b/N8b: dummy of N7a/N8a, the same load on yb as on ya (DR-9).
N7b zb yb vss vss nmos_lvt nfin=10 l=20n
N8b zb yb vdd vdd pmos_lvt nfin=10 l=20n
* N9 40 fins: the 23 fF load is ~6x its input; sharp edges keep this stage's duty error small.
* N10 42 fins (P:N 1.05): the PMOS is the weaker pull at ss and 125 C; 1.05 centres the duty over
* the corners (1.00 gave 49.6 % at ss, 1.10 gave 50.6 % at ff).
N9 out za vss vss nmos_lvt nfin=40 l=20n
N10 out za vdd vdd pmos_lvt nfin=42 l=20n

* --- wire loads on every internal net ------------------------------------------------------------
Cw_ga ga vss {0.15f*wlscale*cscale}
Cw_gb gb vss {0.15f*wlscale*cscale}
Cw_xa xa vss {0.15f*wlscale*cscale}
Cw_xb xb vss {0.15f*wlscale*cscale}
Cw_ya ya vss {0.15f*wlscale*cscale}
Cw_yb yb vss {0.15f*wlscale*cscale}
Cw_za za vss {0.15f*wlscale*cscale}
Cw_zb zb vss {0.15f*wlscale*cscale}

.ends clkbuf
