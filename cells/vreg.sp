* ocaclk7 vreg: low-dropout regulator of the ring's legs, a PMOS pass device from vdd under a
* single-stage error amplifier. The amplifier compares a divided copy of vreg (0.75 of it) with
* vref, so the pair's tail keeps room at ss with vreg near vdd; the decoupling capacitor on vreg
* sets the loop's dominant pole. en low turns the amplifier off, the pass device off and pulls
* vreg to vss. The pair and its loads are banks of separate instances, one offset each, averaged.
.subckt vreg en vref vreg vdd vss

* enable
Nie enb en vss vss nmos_lvt nfin=1 l=40n $ static inverter: enb = not en
Nip enb en vdd vdd pmos_lvt nfin=1 l=40n
Nopg gp en vdd vdd pmos_lvt nfin=2 l=20n $ pass gate to vdd while en is low
Noff vreg enb vss vss nmos_lvt nfin=4 l=20n $ vreg to vss while en is low; 4 fins empty the decoupling capacitor in about 1 us

* feedback divider
Rfa vreg fb {100k*rscale} $ 0.75 of vreg: the pair's common mode near 0.45 V leaves its tail 0.15 V at ss
Rfb fb vss {300k*rscale} $ 1.5 uA; the same rscale on both keeps the ratio

* tail: a resistor, switched by en (the cell has no bias input)
Nten ts en vss vss nmos_lvt nfin=8 l=20n $ wide switch: its drop stays under 10 mV
Rt tail ts {4k*rscale} $ ~40 uA at tt with the tail near 0.17 V

* input pair: vfb on the diode side, vref on the output side (the pass device inverts)
Nfb0 d1 fb tail vss nmos_lvt nfin=2 l=40n $ 16 units a side, ~1.2 uA each: near weak inversion, high gm/I
Nfb1 d1 fb tail vss nmos_lvt nfin=2 l=40n
Nfb2 d1 fb tail vss nmos_lvt nfin=2 l=40n
Nfb3 d1 fb tail vss nmos_lvt nfin=2 l=40n
Nfb4 d1 fb tail vss nmos_lvt nfin=2 l=40n
Nfb5 d1 fb tail vss nmos_lvt nfin=2 l=40n
Nfb6 d1 fb tail vss nmos_lvt nfin=2 l=40n
Nfb7 d1 fb tail vss nmos_lvt nfin=2 l=40n
Nfb8 d1 fb tail vss nmos_lvt nfin=2 l=40n
Nfb9 d1 fb tail vss nmos_lvt nfin=2 l=40n
Nfb10 d1 fb tail vss nmos_lvt nfin=2 l=40n
Nfb11 d1 fb tail vss nmos_lvt nfin=2 l=40n
Nfb12 d1 fb tail vss nmos_lvt nfin=2 l=40n
Nfb13 d1 fb tail vss nmos_lvt nfin=2 l=40n
Nfb14 d1 fb tail vss nmos_lvt nfin=2 l=40n
Nfb15 d1 fb tail vss nmos_lvt nfin=2 l=40n
Nrf0 gp vref tail vss nmos_lvt nfin=2 l=40n
Nrf1 gp vref tail vss nmos_lvt nfin=2 l=40n
Nrf2 gp vref tail vss nmos_lvt nfin=2 l=40n
Nrf3 gp vref tail vss nmos_lvt nfin=2 l=40n
Nrf4 gp vref tail vss nmos_lvt nfin=2 l=40n
Nrf5 gp vref tail vss nmos_lvt nfin=2 l=40n
Nrf6 gp vref tail vss nmos_lvt nfin=2 l=40n
Nrf7 gp vref tail vss nmos_lvt nfin=2 l=40n
Nrf8 gp vref tail vss nmos_lvt nfin=2 l=40n
Nrf9 gp vref tail vss nmos_lvt nfin=2 l=40n
Nrf10 gp vref tail vss nmos_lvt nfin=2 l=40n
Nrf11 gp vref tail vss nmos_lvt nfin=2 l=40n
Nrf12 gp vref tail vss nmos_lvt nfin=2 l=40n
Nrf13 gp vref tail vss nmos_lvt nfin=2 l=40n
Nrf14 gp vref tail vss nmos_lvt nfin=2 l=40n
Nrf15 gp vref tail vss nmos_lvt nfin=2 l=40n

* mirror load: slvt for a low Vsg, so the diode side leaves the pair's drain its room
Nld0 d1 d1 vdd vdd pmos_slvt nfin=2 l=40n $ 8 units a side: their offsets reach the input divided by gm_p/gm_n ~0.5
Nld1 d1 d1 vdd vdd pmos_slvt nfin=2 l=40n
Nld2 d1 d1 vdd vdd pmos_slvt nfin=2 l=40n
Nld3 d1 d1 vdd vdd pmos_slvt nfin=2 l=40n
Nld4 d1 d1 vdd vdd pmos_slvt nfin=2 l=40n
Nld5 d1 d1 vdd vdd pmos_slvt nfin=2 l=40n
Nld6 d1 d1 vdd vdd pmos_slvt nfin=2 l=40n
Nld7 d1 d1 vdd vdd pmos_slvt nfin=2 l=40n
Nlo0 gp d1 vdd vdd pmos_slvt nfin=2 l=40n
Nlo1 gp d1 vdd vdd pmos_slvt nfin=2 l=40n
Nlo2 gp d1 vdd vdd pmos_slvt nfin=2 l=40n
Nlo3 gp d1 vdd vdd pmos_slvt nfin=2 l=40n
Nlo4 gp d1 vdd vdd pmos_slvt nfin=2 l=40n
Nlo5 gp d1 vdd vdd pmos_slvt nfin=2 l=40n
Nlo6 gp d1 vdd vdd pmos_slvt nfin=2 l=40n
Nlo7 gp d1 vdd vdd pmos_slvt nfin=2 l=40n

* pass device
Npass vreg gp vdd vdd pmos_slvt nfin=4 l=20n m=120 $ 480 fins: 1 mA at ~60 mV across it with Vsg ~0.35 V at ss

* decoupling
Cdec vreg vss {100p*cscale} $ dominant pole of the loop; sets PSR above the crossover

* wire loads
Cw_enb enb vss {0.15f*wlscale*cscale}
Cw_gp gp vss {0.15f*wlscale*cscale}
Cw_fb fb vss {0.15f*wlscale*cscale}
Cw_ts ts vss {0.15f*wlscale*cscale}
Cw_tail tail vss {0.15f*wlscale*cscale}
Cw_d1 d1 vss {0.15f*wlscale*cscale}
.ends vreg
