* cp: current-steering charge pump with a 6-bit current DAC (ocaclk7)
*
* Icp = code x 1 uA at tt (i5..i0 binary, code 0..63), mirrored from the bias interface at
* 0.5 uA a fin, l=40n. Always-on PMOS source and NMOS sink, each steered by a switch pair into
* vctrl or into the dump node; a PMOS-input buffer (A2) holds the dump node at vctrl. A replica
* source/switch/sink branch (middle node X, loaded only by Rx-Cs to vss for stability) is servoed
* by A1, which trims the PMOS reference so that X = vctrl, hence Iup = Idn at the present vctrl.
* en low or hold high steers both currents into the dump node (pump off, sources kept running so
* the servo stays settled); hold high also enables A3, which drives vctrl to 0.4643*vdd
* (0.325 V at tt) from a gated divider.
* Budget: up/dn mismatch <= 3 % over vctrl 0.20..0.45 V at every corner (codes 8, 22, 63);
* off leakage into vctrl <= 20 nA; <= 80 uW at code 22.
* Ports: up upb dn dnb (from pfd, 0/vdd), i0..i5 (code), en, hold, vctrl, pbias/nbias (gates of
* the bias cell's diodes, pmos_lvt/nmos_lvt nfin=2 l=40n at I_REF = 4 uA), vdd, vss.
.subckt cp up upb dn dnb i0 i1 i2 i3 i4 i5 en hold vctrl pbias nbias vdd vss

* ---- control: act = en & !hold ---------------------------------------------------------------
Nhi_p holdb hold vdd vdd pmos_lvt nfin=2 l=20n    $ static logic, minimum drive
Nhi_n holdb hold vss vss nmos_lvt nfin=2 l=20n
Nhd_p holdd holdb vdd vdd pmos_lvt nfin=1 l=20n   $ hold delayed by two gates: on release the
Nhd_n holdd holdb vss vss nmos_lvt nfin=1 l=20n   $ A3 pull-up switch opens before the pull-down one
Nan_p1 actb en vdd vdd pmos_lvt nfin=2 l=20n      $ NAND2(en, holdb) = !act
Nan_p2 actb holdb vdd vdd pmos_lvt nfin=2 l=20n
Nan_n1 actb en an_m vss nmos_lvt nfin=2 l=20n
Nan_n2 an_m holdb vss vss nmos_lvt nfin=2 l=20n
Nai_p act actb vdd vdd pmos_lvt nfin=2 l=20n      $ act drives 2 gate inputs, minimum drive
Nai_n act actb vss vss nmos_lvt nfin=2 l=20n

* ---- switch drivers: one gate each, so up and dn paths see the same delay ---------------------
* gu = NAND(up,act): gate of the PMOS switch into vctrl (on when up & act)
Ngu_p1 gu up vdd vdd pmos_lvt nfin=2 l=20n        $ 2 fins drive a 10-fin switch gate in ~10 ps
Ngu_p2 gu act vdd vdd pmos_lvt nfin=2 l=20n
Ngu_n1 gu up gu_m vss nmos_lvt nfin=3 l=20n       $ series stack widened to match the NOR
Ngu_n2 gu_m act vss vss nmos_lvt nfin=3 l=20n
* gd = NOR(upb,actb) = up & act: gate of the PMOS dump switch (on otherwise)
Ngd_p1 gd_m upb vdd vdd pmos_lvt nfin=3 l=20n     $ series stack widened
Ngd_p2 gd actb gd_m vdd pmos_lvt nfin=3 l=20n
Ngd_n1 gd upb vss vss nmos_lvt nfin=2 l=20n
Ngd_n2 gd actb vss vss nmos_lvt nfin=2 l=20n
* hn = NOR(dnb,actb) = dn & act: gate of the NMOS switch from vctrl
Nhn_p1 hn_m dnb vdd vdd pmos_lvt nfin=3 l=20n
Nhn_p2 hn actb hn_m vdd pmos_lvt nfin=3 l=20n
Nhn_n1 hn dnb vss vss nmos_lvt nfin=2 l=20n
Nhn_n2 hn actb vss vss nmos_lvt nfin=2 l=20n
* hd = NAND(dn,act): gate of the NMOS dump switch (on otherwise)
Nhd_p1 hd dn vdd vdd pmos_lvt nfin=2 l=20n
Nhd_p2 hd act vdd vdd pmos_lvt nfin=2 l=20n
Nhd_n1 hd dn hd_m vss nmos_lvt nfin=3 l=20n
Nhd_n2 hd_m act vss vss nmos_lvt nfin=3 l=20n

* ---- steering switches: PMOS 10 fins, NMOS 8 fins (63 uA at ss with <= 0.1 V drop where the source
* has least headroom; 6 fins left the PMOS source in triode at ss, code 63, 0.45 V) ------------------
Nsu cpm gu vctrl vdd pmos_lvt nfin=10 l=20n        $ source -> vctrl while up
Nsd cpm gd dump vdd pmos_lvt nfin=10 l=20n        $ source -> dump otherwise
Nsn cnm hn vctrl vss nmos_lvt nfin=8 l=20n        $ vctrl -> sink while dn
Nse cnm hd dump vss nmos_lvt nfin=8 l=20n         $ dump -> sink otherwise
* replica switches: always on, same size and gate drive as the main ones
Nrsp cpr vss x vdd pmos_lvt nfin=10 l=20n
Nrsn cnr vdd x vss nmos_lvt nfin=8 l=20n

* ---- code bits -------------------------------------------------------------------------------
Nib0_p ib0 i0 vdd vdd pmos_lvt nfin=1 l=20n       $ static, minimum size
Nib0_n ib0 i0 vss vss nmos_lvt nfin=1 l=20n
Nib1_p ib1 i1 vdd vdd pmos_lvt nfin=1 l=20n
Nib1_n ib1 i1 vss vss nmos_lvt nfin=1 l=20n
Nib2_p ib2 i2 vdd vdd pmos_lvt nfin=1 l=20n
Nib2_n ib2 i2 vss vss nmos_lvt nfin=1 l=20n
Nib3_p ib3 i3 vdd vdd pmos_lvt nfin=1 l=20n
Nib3_n ib3 i3 vss vss nmos_lvt nfin=1 l=20n
Nib4_p ib4 i4 vdd vdd pmos_lvt nfin=1 l=20n
Nib4_n ib4 i4 vss vss nmos_lvt nfin=1 l=20n
Nib5_p ib5 i5 vdd vdd pmos_lvt nfin=1 l=20n
Nib5_n ib5 i5 vss vss nmos_lvt nfin=1 l=20n

* ---- NMOS sink DAC: reference 4 uA into 8 fins = 0.5 uA/fin; a bit is 2 fins per uA ----------
Nnref nr pbias vdd vdd pmos_lvt nfin=2 l=40n      $ copies I_REF (4 uA) from the bias diode
Nnd nr nr vss vss nmos_lvt nfin=8 l=40n           $ 0.5 uA/fin: weak inversion, Vdsat ~0.1 V
Ngn0_s gn0 i0 nr vss nmos_lvt nfin=1 l=20n        $ bit gate passes nr (static)
Ngn0_o gn0 ib0 vss vss nmos_lvt nfin=1 l=20n      $ bit off: gate to vss
Ngn1_s gn1 i1 nr vss nmos_lvt nfin=1 l=20n
Ngn1_o gn1 ib1 vss vss nmos_lvt nfin=1 l=20n
Ngn2_s gn2 i2 nr vss nmos_lvt nfin=1 l=20n
Ngn2_o gn2 ib2 vss vss nmos_lvt nfin=1 l=20n
Ngn3_s gn3 i3 nr vss nmos_lvt nfin=1 l=20n
Ngn3_o gn3 ib3 vss vss nmos_lvt nfin=1 l=20n
Ngn4_s gn4 i4 nr vss nmos_lvt nfin=1 l=20n
Ngn4_o gn4 ib4 vss vss nmos_lvt nfin=1 l=20n
Ngn5_s gn5 i5 nr vss nmos_lvt nfin=1 l=20n
Ngn5_o gn5 ib5 vss vss nmos_lvt nfin=1 l=20n
Nn0 cnm gn0 vss vss nmos_lvt nfin=2 l=40n m=1     $ 1 uA
Nn1 cnm gn1 vss vss nmos_lvt nfin=2 l=40n m=2     $ 2 uA
Nn2 cnm gn2 vss vss nmos_lvt nfin=2 l=40n m=4     $ 4 uA
Nn3 cnm gn3 vss vss nmos_lvt nfin=2 l=40n m=8     $ 8 uA
Nn4 cnm gn4 vss vss nmos_lvt nfin=2 l=40n m=16    $ 16 uA
Nn5 cnm gn5 vss vss nmos_lvt nfin=2 l=40n m=32    $ 32 uA
Nnr0 cnr gn0 vss vss nmos_lvt nfin=2 l=40n m=1    $ replica sink, a copy of the main one
Nnr1 cnr gn1 vss vss nmos_lvt nfin=2 l=40n m=2
Nnr2 cnr gn2 vss vss nmos_lvt nfin=2 l=40n m=4
Nnr3 cnr gn3 vss vss nmos_lvt nfin=2 l=40n m=8
Nnr4 cnr gn4 vss vss nmos_lvt nfin=2 l=40n m=16
Nnr5 cnr gn5 vss vss nmos_lvt nfin=2 l=40n m=32

* ---- PMOS source DAC: reference 2 uA fixed + 2 uA trim from A1 into 8 fins ----------------------
Npfix pg nbias vss vss nmos_lvt nfin=1 l=40n      $ fixed half of the reference (2 uA)
Npcs pg o1 vss vss nmos_slvt nfin=4 l=40n         $ trim half, set by A1 (gate ~0.15 V)
Npd pg pg vdd vdd pmos_lvt nfin=8 l=40n           $ 0.5 uA/fin, as the NMOS side
Ngp0_s gp0 ib0 pg vdd pmos_lvt nfin=1 l=20n       $ bit gate passes pg (static)
Ngp0_o gp0 i0 vdd vdd pmos_lvt nfin=1 l=20n       $ bit off: gate to vdd
Ngp1_s gp1 ib1 pg vdd pmos_lvt nfin=1 l=20n
Ngp1_o gp1 i1 vdd vdd pmos_lvt nfin=1 l=20n
Ngp2_s gp2 ib2 pg vdd pmos_lvt nfin=1 l=20n
Ngp2_o gp2 i2 vdd vdd pmos_lvt nfin=1 l=20n
Ngp3_s gp3 ib3 pg vdd pmos_lvt nfin=1 l=20n
Ngp3_o gp3 i3 vdd vdd pmos_lvt nfin=1 l=20n
Ngp4_s gp4 ib4 pg vdd pmos_lvt nfin=1 l=20n
Ngp4_o gp4 i4 vdd vdd pmos_lvt nfin=1 l=20n
Ngp5_s gp5 ib5 pg vdd pmos_lvt nfin=1 l=20n
Ngp5_o gp5 i5 vdd vdd pmos_lvt nfin=1 l=20n
Np0 cpm gp0 vdd vdd pmos_lvt nfin=2 l=40n m=1     $ 1 uA
Np1 cpm gp1 vdd vdd pmos_lvt nfin=2 l=40n m=2     $ 2 uA
Np2 cpm gp2 vdd vdd pmos_lvt nfin=2 l=40n m=4     $ 4 uA
Np3 cpm gp3 vdd vdd pmos_lvt nfin=2 l=40n m=8     $ 8 uA
Np4 cpm gp4 vdd vdd pmos_lvt nfin=2 l=40n m=16    $ 16 uA
Np5 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n m=32    $ 32 uA
Npr0 cpr gp0 vdd vdd pmos_lvt nfin=2 l=40n m=1    $ replica source, a copy of the main one
Npr1 cpr gp1 vdd vdd pmos_lvt nfin=2 l=40n m=2
Npr2 cpr gp2 vdd vdd pmos_lvt nfin=2 l=40n m=4
Npr3 cpr gp3 vdd vdd pmos_lvt nfin=2 l=40n m=8
Npr4 cpr gp4 vdd vdd pmos_lvt nfin=2 l=40n m=16
Npr5 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n m=32

* ---- A1: replica servo, X against vctrl, output o1 trims the PMOS reference -------------------
* PMOS slvt input (source at vctrl + ~0.1..0.17 V keeps the tail in saturation up to 0.45 V)
Na1t a1s pbias vdd vdd pmos_lvt nfin=1 l=40n      $ tail 2 uA (half of I_REF)
Na1a a1d vctrl a1s vdd pmos_slvt nfin=4 l=20n     $ 0.25 uA/fin: Vsg ~0.1 V
Na1b o1 x a1s vdd pmos_slvt nfin=4 l=20n
Na1la a1d a1d vss vss nmos_slvt nfin=4 l=40n      $ low-Vgs load keeps o1 under the input level
Na1lb o1 a1d vss vss nmos_slvt nfin=4 l=40n
Cc o1 vss {2p*cscale}                             $ dominant pole
Rx x xc {100k*rscale}                             $ X's impedance above 1/(Rx Cs): loop gain ~ gm_p*Rx
Cs xc vss {2p*cscale}                             $ zero at 0.8 MHz, well under the crossover; no DC path
* ---- A2: dump-node follower ---------------------------------------------------------------------
Na2t a2s pbias vdd vdd pmos_lvt nfin=2 l=40n      $ tail 4 uA: restores dump within a cycle
Na2a a2d vctrl a2s vdd pmos_slvt nfin=4 l=20n     $ 0.5 uA/fin: Vsd = Vsg ~0.13 V stays saturated
Na2b dump dump a2s vdd pmos_slvt nfin=4 l=20n
Na2la a2d a2d vss vss nmos_slvt nfin=4 l=40n
Na2lb dump a2d vss vss nmos_slvt nfin=4 l=40n
Cd dump vss {1p*cscale}                           $ dump sags Idn*t/Cd in a one-sided pulse: 10 mV at 0.5 ns
* ---- hold: vctrl to 0.4643*vdd from a gated divider, through A3 --------------------------------
Nhsw hdt holdb vdd vdd pmos_lvt nfin=2 l=20n      $ divider on only in hold (2.5 uA)
R1 hdt vh {150k*rscale}                           $ 150k/130k: 0.325 V at tt
R2 vh vss {130k*rscale}
Nhbp pbh holdb pbias vdd pmos_lvt nfin=1 l=20n    $ passes pbias to A3 in hold
Nhbo pbh hold vdd vdd pmos_lvt nfin=1 l=20n       $ A3 off otherwise
Na3t a3s pbh vdd vdd pmos_lvt nfin=1 l=40n        $ tail 2 uA
Na3a a3d vctrl a3s vdd pmos_slvt nfin=4 l=20n
Na3b o3 vh a3s vdd pmos_slvt nfin=4 l=20n
Na3la a3d a3d vss vss nmos_slvt nfin=4 l=40n
Na3lb o3 a3d vss vss nmos_slvt nfin=4 l=40n
Na3o o3 holdb vss vss nmos_lvt nfin=1 l=20n       $ output stage off outside hold
Nhld hos pbh vdd vdd pmos_lvt nfin=16 l=40n       $ 32 uA pull-up: 0.325 V / 8k from 0 V; 16 uA took 0.5 us
Nhdn hon o3 vss vss nmos_slvt nfin=8 l=20n        $ common-source pull-down, ~60 uA at 0.3 V: sinks the pull-up
Nhsp vctrl holdb hos vdd pmos_rvt nfin=4 l=20n    $ rvt series switches: A3 off-leakage into vctrl negligible
Nhsn vctrl holdd hon vss nmos_rvt nfin=4 l=20n
Cm o3 hon {200f*cscale}                           $ Miller compensation of A3

* ---- wire loads on every internal net -------------------------------------------------------------
Cw_holdb holdb vss {0.15f*wlscale*cscale}
Cw_holdd holdd vss {0.15f*wlscale*cscale}
Cw_actb actb vss {0.15f*wlscale*cscale}
Cw_an_m an_m vss {0.15f*wlscale*cscale}
Cw_act act vss {0.15f*wlscale*cscale}
Cw_gu gu vss {0.15f*wlscale*cscale}
Cw_gu_m gu_m vss {0.15f*wlscale*cscale}
Cw_gd gd vss {0.15f*wlscale*cscale}
Cw_gd_m gd_m vss {0.15f*wlscale*cscale}
Cw_hn hn vss {0.15f*wlscale*cscale}
Cw_hn_m hn_m vss {0.15f*wlscale*cscale}
Cw_hd hd vss {0.15f*wlscale*cscale}
Cw_hd_m hd_m vss {0.15f*wlscale*cscale}
Cw_cpm cpm vss {0.15f*wlscale*cscale}
Cw_cnm cnm vss {0.15f*wlscale*cscale}
Cw_cpr cpr vss {0.15f*wlscale*cscale}
Cw_cnr cnr vss {0.15f*wlscale*cscale}
Cw_x x vss {0.15f*wlscale*cscale}
Cw_xc xc vss {0.15f*wlscale*cscale}
Cw_dump dump vss {0.15f*wlscale*cscale}
Cw_ib0 ib0 vss {0.15f*wlscale*cscale}
Cw_ib1 ib1 vss {0.15f*wlscale*cscale}
Cw_ib2 ib2 vss {0.15f*wlscale*cscale}
Cw_ib3 ib3 vss {0.15f*wlscale*cscale}
Cw_ib4 ib4 vss {0.15f*wlscale*cscale}
Cw_ib5 ib5 vss {0.15f*wlscale*cscale}
Cw_nr nr vss {0.15f*wlscale*cscale}
Cw_gn0 gn0 vss {0.15f*wlscale*cscale}
Cw_gn1 gn1 vss {0.15f*wlscale*cscale}
Cw_gn2 gn2 vss {0.15f*wlscale*cscale}
Cw_gn3 gn3 vss {0.15f*wlscale*cscale}
Cw_gn4 gn4 vss {0.15f*wlscale*cscale}
Cw_gn5 gn5 vss {0.15f*wlscale*cscale}
Cw_pg pg vss {0.15f*wlscale*cscale}
Cw_gp0 gp0 vss {0.15f*wlscale*cscale}
Cw_gp1 gp1 vss {0.15f*wlscale*cscale}
Cw_gp2 gp2 vss {0.15f*wlscale*cscale}
Cw_gp3 gp3 vss {0.15f*wlscale*cscale}
Cw_gp4 gp4 vss {0.15f*wlscale*cscale}
Cw_gp5 gp5 vss {0.15f*wlscale*cscale}
Cw_a1s a1s vss {0.15f*wlscale*cscale}
Cw_a1d a1d vss {0.15f*wlscale*cscale}
Cw_o1 o1 vss {0.15f*wlscale*cscale}
Cw_a2s a2s vss {0.15f*wlscale*cscale}
Cw_a2d a2d vss {0.15f*wlscale*cscale}
Cw_hdt hdt vss {0.15f*wlscale*cscale}
Cw_vh vh vss {0.15f*wlscale*cscale}
Cw_pbh pbh vss {0.15f*wlscale*cscale}
Cw_a3s a3s vss {0.15f*wlscale*cscale}
Cw_a3d a3d vss {0.15f*wlscale*cscale}
Cw_o3 o3 vss {0.15f*wlscale*cscale}
Cw_hos hos vss {0.15f*wlscale*cscale}
Cw_hon hon vss {0.15f*wlscale*cscale}
.ends cp
