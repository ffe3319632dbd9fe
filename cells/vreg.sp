* ocaclk7 vreg: low-dropout regulator of the ring's legs, a PMOS pass device from vdd under a
* single-stage error amplifier. The amplifier compares 0.75 of vreg with vref, so the pair's tail
* keeps room at ss with vreg near vdd; the decoupling capacitor on vreg is the loop's dominant pole.
* The divider is compensated (its capacitors in the ratio of its resistors), so its noise is
* filtered above about 100 kHz while the loop and the start see the same 0.75 at every frequency.
* en low turns the amplifier and the pass device off and pulls vreg to vss. The pair and its loads
* are banks of separate instances, one offset each, averaged.
.subckt vreg en vref vreg vdd vss

* enable
Nie enb en vss vss nmos_lvt nfin=1 l=40n $ static inverter, enb = not en
Nip enb en vdd vdd pmos_lvt nfin=1 l=40n
Nopg gp en vdd vdd pmos_lvt nfin=2 l=20n $ pass gate to vdd while en is low
Noff vreg enb vss vss nmos_lvt nfin=4 l=20n $ empties the decoupling capacitor within about 1 us once en falls

* feedback divider
Rfa vreg fb {100k*rscale} $ 0.75 of vreg: a common mode near 0.44 V leaves the tail its room at ss
Rfb fb vss {300k*rscale} $ 1.5 uA; both on rscale, so the ratio holds over corners
Cfa vreg fb {15p*cscale} $ 3 x Cfb, the inverse of the resistors' ratio: 0.75 at every frequency, so no slow settling at start
Cfb fb vss {5p*cscale} $ 20 pF on the tap with its 75k: the divider's 35 nV/rtHz rolls off above 106 kHz

* tail, a resistor switched by en (the cell has no bias input)
Nten ts en vss vss nmos_lvt nfin=8 l=20n $ wide: its drop stays under 10 mV
Rt tail ts {2k*rscale} $ 55..90 uA over corners: keeps the pass gate's pole above the crossover at ff, -40 C

* input pair: vfb on the diode side, vref on the output side, since the pass device inverts
Nfb0 d1 fb tail vss nmos_lvt nfin=1 l=40n $ 64 one-fin units a side, deep in weak inversion for gm: the pair sets the amplifier's noise; more units, not wider ones, since an offset does not shrink with size here
Nfb1 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb2 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb3 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb4 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb5 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb6 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb7 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb8 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb9 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb10 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb11 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb12 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb13 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb14 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb15 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb16 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb17 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb18 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb19 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb20 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb21 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb22 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb23 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb24 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb25 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb26 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb27 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb28 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb29 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb30 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb31 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb32 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb33 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb34 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb35 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb36 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb37 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb38 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb39 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb40 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb41 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb42 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb43 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb44 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb45 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb46 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb47 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb48 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb49 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb50 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb51 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb52 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb53 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb54 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb55 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb56 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb57 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb58 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb59 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb60 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb61 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb62 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nfb63 d1 fb tail vss nmos_lvt nfin=1 l=40n
Nrf0 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf1 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf2 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf3 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf4 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf5 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf6 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf7 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf8 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf9 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf10 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf11 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf12 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf13 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf14 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf15 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf16 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf17 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf18 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf19 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf20 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf21 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf22 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf23 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf24 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf25 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf26 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf27 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf28 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf29 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf30 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf31 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf32 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf33 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf34 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf35 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf36 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf37 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf38 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf39 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf40 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf41 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf42 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf43 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf44 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf45 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf46 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf47 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf48 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf49 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf50 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf51 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf52 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf53 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf54 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf55 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf56 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf57 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf58 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf59 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf60 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf61 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf62 gp vref tail vss nmos_lvt nfin=1 l=40n
Nrf63 gp vref tail vss nmos_lvt nfin=1 l=40n

* mirror load, referenced to vdd so the pass gate follows vdd above the crossover
Nld0 d1 d1 vdd vdd pmos_slvt nfin=1 l=40n $ slvt: a low Vsg leaves the pair's drain its room; 16 one-fin units a side
Nld1 d1 d1 vdd vdd pmos_slvt nfin=1 l=40n
Nld2 d1 d1 vdd vdd pmos_slvt nfin=1 l=40n
Nld3 d1 d1 vdd vdd pmos_slvt nfin=1 l=40n
Nld4 d1 d1 vdd vdd pmos_slvt nfin=1 l=40n
Nld5 d1 d1 vdd vdd pmos_slvt nfin=1 l=40n
Nld6 d1 d1 vdd vdd pmos_slvt nfin=1 l=40n
Nld7 d1 d1 vdd vdd pmos_slvt nfin=1 l=40n
Nld8 d1 d1 vdd vdd pmos_slvt nfin=1 l=40n
Nld9 d1 d1 vdd vdd pmos_slvt nfin=1 l=40n
Nld10 d1 d1 vdd vdd pmos_slvt nfin=1 l=40n
Nld11 d1 d1 vdd vdd pmos_slvt nfin=1 l=40n
Nld12 d1 d1 vdd vdd pmos_slvt nfin=1 l=40n
Nld13 d1 d1 vdd vdd pmos_slvt nfin=1 l=40n
Nld14 d1 d1 vdd vdd pmos_slvt nfin=1 l=40n
Nld15 d1 d1 vdd vdd pmos_slvt nfin=1 l=40n
Nlo0 gp d1 vdd vdd pmos_slvt nfin=1 l=40n
Nlo1 gp d1 vdd vdd pmos_slvt nfin=1 l=40n
Nlo2 gp d1 vdd vdd pmos_slvt nfin=1 l=40n
Nlo3 gp d1 vdd vdd pmos_slvt nfin=1 l=40n
Nlo4 gp d1 vdd vdd pmos_slvt nfin=1 l=40n
Nlo5 gp d1 vdd vdd pmos_slvt nfin=1 l=40n
Nlo6 gp d1 vdd vdd pmos_slvt nfin=1 l=40n
Nlo7 gp d1 vdd vdd pmos_slvt nfin=1 l=40n
Nlo8 gp d1 vdd vdd pmos_slvt nfin=1 l=40n
Nlo9 gp d1 vdd vdd pmos_slvt nfin=1 l=40n
Nlo10 gp d1 vdd vdd pmos_slvt nfin=1 l=40n
Nlo11 gp d1 vdd vdd pmos_slvt nfin=1 l=40n
Nlo12 gp d1 vdd vdd pmos_slvt nfin=1 l=40n
Nlo13 gp d1 vdd vdd pmos_slvt nfin=1 l=40n
Nlo14 gp d1 vdd vdd pmos_slvt nfin=1 l=40n
Nlo15 gp d1 vdd vdd pmos_slvt nfin=1 l=40n

* pass device
Npass vreg gp vdd vdd pmos_lvt nfin=4 l=20n m=240 $ 960 fins: deep weak inversion at 0.6 mA, where gm/gds is best with ~70 mV across it at ss

* decoupling
Cdec vreg cesr {150p*cscale} $ dominant pole; sets the rejection from 30 MHz up
Resr cesr vss {6*rscale} $ series zero near 180 MHz: phase back at the crossover, 330..420 MHz cold

* wire loads
Cw_enb enb vss {0.15f*wlscale*cscale}
Cw_gp gp vss {0.15f*wlscale*cscale}
Cw_fb fb vss {0.15f*wlscale*cscale}
Cw_ts ts vss {0.15f*wlscale*cscale}
Cw_tail tail vss {0.15f*wlscale*cscale}
Cw_d1 d1 vss {0.15f*wlscale*cscale}
Cw_cesr cesr vss {0.15f*wlscale*cscale}
.ends vreg
