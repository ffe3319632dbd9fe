* lpf: ocaclk7's loop filter, series R + C1 from vctrl to vss with the ripple capacitor C2 across.
* Ideal parts, scaled by the corner's rscale and cscale (+-20 %).
.subckt lpf vctrl vss
R1 vctrl vz {8k*rscale}      $ the zero: 1/(2 pi R C1) = 0.90 MHz, under the 5.5 MHz crossover for the phase margin
C1 vz vss {22p*cscale}       $ the integrating capacitor: holds vctrl between reference edges
C2 vctrl vss {0.44p*cscale}  $ the ripple capacitor: C1/50, its pole 45 MHz, 8x the crossover
Cw_vz vz vss {0.15f*wlscale*cscale} $ wire load on the local net
.ends lpf
