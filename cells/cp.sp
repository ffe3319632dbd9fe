* cp: current-steering charge pump with a 6-bit current DAC (ocaclk7)
* A device's threshold offset does not shrink with its size here, so every DAC bit and reference is
* a bank of separate unit instances (a bank of n averages n offsets; one m=2^k line keeps one). The
* replica servo A1 equalises only the replica's source and sink: the main branch matches it through
* those banks alone. en low or hold high steers both currents into dump, the sources kept running.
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
Nhn_p1 hn_m dnb vdd vdd pmos_lvt nfin=5 l=20n     $ NMOS drivers 1.5x the PMOS ones: a 16-fin gate
Nhn_p2 hn actb hn_m vdd pmos_lvt nfin=5 l=20n
Nhn_n1 hn dnb vss vss nmos_lvt nfin=3 l=20n
Nhn_n2 hn actb vss vss nmos_lvt nfin=3 l=20n
* hd = NAND(dn,act): gate of the NMOS dump switch (on otherwise)
Nhd_p1 hd dn vdd vdd pmos_lvt nfin=3 l=20n
Nhd_p2 hd act vdd vdd pmos_lvt nfin=3 l=20n
Nhd_n1 hd dn hd_m vss nmos_lvt nfin=5 l=20n
Nhd_n2 hd_m act vss vss nmos_lvt nfin=5 l=20n

* ---- steering switches: PMOS 10 fins (6 left the source in triode at ss, code 63, 0.45 V); NMOS 16
* fins (8 dropped 60 mV at ss, code 63, 0.20 V, leaving the degenerated sink units under 4 VT) ----
Nsu cpm gu vctrl vdd pmos_lvt nfin=10 l=20n        $ source -> vctrl while up
Nsd cpm gd dump vdd pmos_lvt nfin=10 l=20n        $ source -> dump otherwise
Nsn cnm hn vctrl vss nmos_lvt nfin=16 l=20n       $ vctrl -> sink while dn
Nse cnm hd dump vss nmos_lvt nfin=16 l=20n        $ dump -> sink otherwise
* replica switches: always on, same size and gate drive as the main ones
Nrsp cpr vss x vdd pmos_lvt nfin=10 l=20n
Nrsn cnr vdd x vss nmos_lvt nfin=16 l=20n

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

* ---- NMOS sink DAC: 0.5 uA a fin; every unit over a resistor of 25 mV (room at ss, vctrl 0.20 V) ---
Nnf0a nfs0 pbias vdd vdd pmos_lvt nfin=1 l=40n              $ pbias copy: 8 stacked pairs, ~0.95 uA each, 16 offsets
Nnf0b nr pbias nfs0 vdd pmos_lvt nfin=1 l=40n               $ a pair halves a 1-fin copy (2 uA)
Nnf1a nfs1 pbias vdd vdd pmos_lvt nfin=1 l=40n
Nnf1b nr pbias nfs1 vdd pmos_lvt nfin=1 l=40n
Nnf2a nfs2 pbias vdd vdd pmos_lvt nfin=1 l=40n
Nnf2b nr pbias nfs2 vdd pmos_lvt nfin=1 l=40n
Nnf3a nfs3 pbias vdd vdd pmos_lvt nfin=1 l=40n
Nnf3b nr pbias nfs3 vdd pmos_lvt nfin=1 l=40n
Nnf4a nfs4 pbias vdd vdd pmos_lvt nfin=1 l=40n
Nnf4b nr pbias nfs4 vdd pmos_lvt nfin=1 l=40n
Nnf5a nfs5 pbias vdd vdd pmos_lvt nfin=1 l=40n
Nnf5b nr pbias nfs5 vdd pmos_lvt nfin=1 l=40n
Nnf6a nfs6 pbias vdd vdd pmos_lvt nfin=1 l=40n
Nnf6b nr pbias nfs6 vdd pmos_lvt nfin=1 l=40n
Nnf7a nfs7 pbias vdd vdd pmos_lvt nfin=1 l=40n
Nnf7b nr pbias nfs7 vdd pmos_lvt nfin=1 l=40n
Nnd0 nr nr snd vss nmos_lvt nfin=1 l=40n                    $ diode bank: 15 units, ~7.5 uA; drain has room for Rnd
Nnd1 nr nr snd vss nmos_lvt nfin=1 l=40n
Nnd2 nr nr snd vss nmos_lvt nfin=1 l=40n
Nnd3 nr nr snd vss nmos_lvt nfin=1 l=40n
Nnd4 nr nr snd vss nmos_lvt nfin=1 l=40n
Nnd5 nr nr snd vss nmos_lvt nfin=1 l=40n
Nnd6 nr nr snd vss nmos_lvt nfin=1 l=40n
Nnd7 nr nr snd vss nmos_lvt nfin=1 l=40n
Nnd8 nr nr snd vss nmos_lvt nfin=1 l=40n
Nnd9 nr nr snd vss nmos_lvt nfin=1 l=40n
Nnd10 nr nr snd vss nmos_lvt nfin=1 l=40n
Nnd11 nr nr snd vss nmos_lvt nfin=1 l=40n
Nnd12 nr nr snd vss nmos_lvt nfin=1 l=40n
Nnd13 nr nr snd vss nmos_lvt nfin=1 l=40n
Nnd14 nr nr snd vss nmos_lvt nfin=1 l=40n
Rnd snd vss {3.333k*rscale}                                 $ 25 mV at 7.6 uA, as a sink unit's 25k at 1 uA
Ngn0_s gn0 i0 nr vss nmos_lvt nfin=1 l=20n                  $ bit gate passes nr (static)
Ngn0_o gn0 ib0 vss vss nmos_lvt nfin=1 l=20n                $ bit off: gate to vss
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
* main sink: bit k is 2^k separate 1 uA units over one resistor of 25k/2^k
Nn0_0 cnm gn0 snm0 vss nmos_lvt nfin=2 l=40n                $ 1 uA unit (2 fins); the bank averages its offsets
Rsnm0 snm0 vss {25k*rscale}                                 $ 25 mV: units keep V_DS >= 4 VT at ss, 0.20 V, code 63
Nn1_0 cnm gn1 snm1 vss nmos_lvt nfin=2 l=40n
Nn1_1 cnm gn1 snm1 vss nmos_lvt nfin=2 l=40n
Rsnm1 snm1 vss {12.5k*rscale}
Nn2_0 cnm gn2 snm2 vss nmos_lvt nfin=2 l=40n
Nn2_1 cnm gn2 snm2 vss nmos_lvt nfin=2 l=40n
Nn2_2 cnm gn2 snm2 vss nmos_lvt nfin=2 l=40n
Nn2_3 cnm gn2 snm2 vss nmos_lvt nfin=2 l=40n
Rsnm2 snm2 vss {6.25k*rscale}
Nn3_0 cnm gn3 snm3 vss nmos_lvt nfin=2 l=40n
Nn3_1 cnm gn3 snm3 vss nmos_lvt nfin=2 l=40n
Nn3_2 cnm gn3 snm3 vss nmos_lvt nfin=2 l=40n
Nn3_3 cnm gn3 snm3 vss nmos_lvt nfin=2 l=40n
Nn3_4 cnm gn3 snm3 vss nmos_lvt nfin=2 l=40n
Nn3_5 cnm gn3 snm3 vss nmos_lvt nfin=2 l=40n
Nn3_6 cnm gn3 snm3 vss nmos_lvt nfin=2 l=40n
Nn3_7 cnm gn3 snm3 vss nmos_lvt nfin=2 l=40n
Rsnm3 snm3 vss {3.125k*rscale}
Nn4_0 cnm gn4 snm4 vss nmos_lvt nfin=2 l=40n
Nn4_1 cnm gn4 snm4 vss nmos_lvt nfin=2 l=40n
Nn4_2 cnm gn4 snm4 vss nmos_lvt nfin=2 l=40n
Nn4_3 cnm gn4 snm4 vss nmos_lvt nfin=2 l=40n
Nn4_4 cnm gn4 snm4 vss nmos_lvt nfin=2 l=40n
Nn4_5 cnm gn4 snm4 vss nmos_lvt nfin=2 l=40n
Nn4_6 cnm gn4 snm4 vss nmos_lvt nfin=2 l=40n
Nn4_7 cnm gn4 snm4 vss nmos_lvt nfin=2 l=40n
Nn4_8 cnm gn4 snm4 vss nmos_lvt nfin=2 l=40n
Nn4_9 cnm gn4 snm4 vss nmos_lvt nfin=2 l=40n
Nn4_10 cnm gn4 snm4 vss nmos_lvt nfin=2 l=40n
Nn4_11 cnm gn4 snm4 vss nmos_lvt nfin=2 l=40n
Nn4_12 cnm gn4 snm4 vss nmos_lvt nfin=2 l=40n
Nn4_13 cnm gn4 snm4 vss nmos_lvt nfin=2 l=40n
Nn4_14 cnm gn4 snm4 vss nmos_lvt nfin=2 l=40n
Nn4_15 cnm gn4 snm4 vss nmos_lvt nfin=2 l=40n
Rsnm4 snm4 vss {1.5625k*rscale}
Nn5_0 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Nn5_1 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Nn5_2 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Nn5_3 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Nn5_4 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Nn5_5 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Nn5_6 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Nn5_7 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Nn5_8 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Nn5_9 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Nn5_10 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Nn5_11 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Nn5_12 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Nn5_13 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Nn5_14 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Nn5_15 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Nn5_16 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Nn5_17 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Nn5_18 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Nn5_19 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Nn5_20 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Nn5_21 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Nn5_22 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Nn5_23 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Nn5_24 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Nn5_25 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Nn5_26 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Nn5_27 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Nn5_28 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Nn5_29 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Nn5_30 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Nn5_31 cnm gn5 snm5 vss nmos_lvt nfin=2 l=40n
Rsnm5 snm5 vss {781.25*rscale}
* replica sink: bit k is 2^k separate 1 uA units over one resistor of 25k/2^k
Nnr0_0 cnr gn0 snr0 vss nmos_lvt nfin=2 l=40n               $ a copy of the main sink
Rsnr0 snr0 vss {25k*rscale}
Nnr1_0 cnr gn1 snr1 vss nmos_lvt nfin=2 l=40n
Nnr1_1 cnr gn1 snr1 vss nmos_lvt nfin=2 l=40n
Rsnr1 snr1 vss {12.5k*rscale}
Nnr2_0 cnr gn2 snr2 vss nmos_lvt nfin=2 l=40n
Nnr2_1 cnr gn2 snr2 vss nmos_lvt nfin=2 l=40n
Nnr2_2 cnr gn2 snr2 vss nmos_lvt nfin=2 l=40n
Nnr2_3 cnr gn2 snr2 vss nmos_lvt nfin=2 l=40n
Rsnr2 snr2 vss {6.25k*rscale}
Nnr3_0 cnr gn3 snr3 vss nmos_lvt nfin=2 l=40n
Nnr3_1 cnr gn3 snr3 vss nmos_lvt nfin=2 l=40n
Nnr3_2 cnr gn3 snr3 vss nmos_lvt nfin=2 l=40n
Nnr3_3 cnr gn3 snr3 vss nmos_lvt nfin=2 l=40n
Nnr3_4 cnr gn3 snr3 vss nmos_lvt nfin=2 l=40n
Nnr3_5 cnr gn3 snr3 vss nmos_lvt nfin=2 l=40n
Nnr3_6 cnr gn3 snr3 vss nmos_lvt nfin=2 l=40n
Nnr3_7 cnr gn3 snr3 vss nmos_lvt nfin=2 l=40n
Rsnr3 snr3 vss {3.125k*rscale}
Nnr4_0 cnr gn4 snr4 vss nmos_lvt nfin=2 l=40n
Nnr4_1 cnr gn4 snr4 vss nmos_lvt nfin=2 l=40n
Nnr4_2 cnr gn4 snr4 vss nmos_lvt nfin=2 l=40n
Nnr4_3 cnr gn4 snr4 vss nmos_lvt nfin=2 l=40n
Nnr4_4 cnr gn4 snr4 vss nmos_lvt nfin=2 l=40n
Nnr4_5 cnr gn4 snr4 vss nmos_lvt nfin=2 l=40n
Nnr4_6 cnr gn4 snr4 vss nmos_lvt nfin=2 l=40n
Nnr4_7 cnr gn4 snr4 vss nmos_lvt nfin=2 l=40n
Nnr4_8 cnr gn4 snr4 vss nmos_lvt nfin=2 l=40n
Nnr4_9 cnr gn4 snr4 vss nmos_lvt nfin=2 l=40n
Nnr4_10 cnr gn4 snr4 vss nmos_lvt nfin=2 l=40n
Nnr4_11 cnr gn4 snr4 vss nmos_lvt nfin=2 l=40n
Nnr4_12 cnr gn4 snr4 vss nmos_lvt nfin=2 l=40n
Nnr4_13 cnr gn4 snr4 vss nmos_lvt nfin=2 l=40n
Nnr4_14 cnr gn4 snr4 vss nmos_lvt nfin=2 l=40n
Nnr4_15 cnr gn4 snr4 vss nmos_lvt nfin=2 l=40n
Rsnr4 snr4 vss {1.5625k*rscale}
Nnr5_0 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Nnr5_1 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Nnr5_2 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Nnr5_3 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Nnr5_4 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Nnr5_5 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Nnr5_6 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Nnr5_7 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Nnr5_8 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Nnr5_9 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Nnr5_10 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Nnr5_11 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Nnr5_12 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Nnr5_13 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Nnr5_14 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Nnr5_15 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Nnr5_16 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Nnr5_17 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Nnr5_18 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Nnr5_19 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Nnr5_20 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Nnr5_21 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Nnr5_22 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Nnr5_23 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Nnr5_24 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Nnr5_25 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Nnr5_26 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Nnr5_27 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Nnr5_28 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Nnr5_29 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Nnr5_30 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Nnr5_31 cnr gn5 snr5 vss nmos_lvt nfin=2 l=40n
Rsnr5 snr5 vss {781.25*rscale}

* ---- PMOS source DAC: 0.5 uA a fin; no degeneration (0.115 V at ss, vctrl 0.45 V) ----------------
Npf0a pfs0 nbias vss vss nmos_lvt nfin=1 l=40n              $ fixed part of the reference: a stacked pair, ~1 uA
Npf0b pg nbias pfs0 vss nmos_lvt nfin=1 l=40n               $ (A1's trim carries the rest, ~3 uA)
Npcs pg o1 vss vss nmos_slvt nfin=4 l=40n                   $ trim, set by A1 (gate ~0.15..0.2 V)
Npd0 pg pg vdd vdd pmos_lvt nfin=1 l=40n                    $ diode bank: 8 units, 4 uA
Npd1 pg pg vdd vdd pmos_lvt nfin=1 l=40n
Npd2 pg pg vdd vdd pmos_lvt nfin=1 l=40n
Npd3 pg pg vdd vdd pmos_lvt nfin=1 l=40n
Npd4 pg pg vdd vdd pmos_lvt nfin=1 l=40n
Npd5 pg pg vdd vdd pmos_lvt nfin=1 l=40n
Npd6 pg pg vdd vdd pmos_lvt nfin=1 l=40n
Npd7 pg pg vdd vdd pmos_lvt nfin=1 l=40n
Ngp0_s gp0 ib0 pg vdd pmos_lvt nfin=1 l=20n                 $ bit gate passes pg (static)
Ngp0_o gp0 i0 vdd vdd pmos_lvt nfin=1 l=20n                 $ bit off: gate to vdd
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
* main source: bit k is 2^k separate 1 uA units
Np0_0 cpm gp0 vdd vdd pmos_lvt nfin=2 l=40n                 $ 1 uA unit (2 fins)
Np1_0 cpm gp1 vdd vdd pmos_lvt nfin=2 l=40n
Np1_1 cpm gp1 vdd vdd pmos_lvt nfin=2 l=40n
Np2_0 cpm gp2 vdd vdd pmos_lvt nfin=2 l=40n
Np2_1 cpm gp2 vdd vdd pmos_lvt nfin=2 l=40n
Np2_2 cpm gp2 vdd vdd pmos_lvt nfin=2 l=40n
Np2_3 cpm gp2 vdd vdd pmos_lvt nfin=2 l=40n
Np3_0 cpm gp3 vdd vdd pmos_lvt nfin=2 l=40n
Np3_1 cpm gp3 vdd vdd pmos_lvt nfin=2 l=40n
Np3_2 cpm gp3 vdd vdd pmos_lvt nfin=2 l=40n
Np3_3 cpm gp3 vdd vdd pmos_lvt nfin=2 l=40n
Np3_4 cpm gp3 vdd vdd pmos_lvt nfin=2 l=40n
Np3_5 cpm gp3 vdd vdd pmos_lvt nfin=2 l=40n
Np3_6 cpm gp3 vdd vdd pmos_lvt nfin=2 l=40n
Np3_7 cpm gp3 vdd vdd pmos_lvt nfin=2 l=40n
Np4_0 cpm gp4 vdd vdd pmos_lvt nfin=2 l=40n
Np4_1 cpm gp4 vdd vdd pmos_lvt nfin=2 l=40n
Np4_2 cpm gp4 vdd vdd pmos_lvt nfin=2 l=40n
Np4_3 cpm gp4 vdd vdd pmos_lvt nfin=2 l=40n
Np4_4 cpm gp4 vdd vdd pmos_lvt nfin=2 l=40n
Np4_5 cpm gp4 vdd vdd pmos_lvt nfin=2 l=40n
Np4_6 cpm gp4 vdd vdd pmos_lvt nfin=2 l=40n
Np4_7 cpm gp4 vdd vdd pmos_lvt nfin=2 l=40n
Np4_8 cpm gp4 vdd vdd pmos_lvt nfin=2 l=40n
Np4_9 cpm gp4 vdd vdd pmos_lvt nfin=2 l=40n
Np4_10 cpm gp4 vdd vdd pmos_lvt nfin=2 l=40n
Np4_11 cpm gp4 vdd vdd pmos_lvt nfin=2 l=40n
Np4_12 cpm gp4 vdd vdd pmos_lvt nfin=2 l=40n
Np4_13 cpm gp4 vdd vdd pmos_lvt nfin=2 l=40n
Np4_14 cpm gp4 vdd vdd pmos_lvt nfin=2 l=40n
Np4_15 cpm gp4 vdd vdd pmos_lvt nfin=2 l=40n
Np5_0 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
Np5_1 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
Np5_2 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
Np5_3 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
Np5_4 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
Np5_5 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
Np5_6 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
Np5_7 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
Np5_8 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
Np5_9 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
Np5_10 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
Np5_11 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
Np5_12 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
Np5_13 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
Np5_14 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
Np5_15 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
Np5_16 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
Np5_17 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
Np5_18 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
Np5_19 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
Np5_20 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
Np5_21 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
Np5_22 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
Np5_23 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
Np5_24 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
Np5_25 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
Np5_26 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
Np5_27 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
Np5_28 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
Np5_29 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
Np5_30 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
Np5_31 cpm gp5 vdd vdd pmos_lvt nfin=2 l=40n
* replica source: bit k is 2^k separate 1 uA units
Npr0_0 cpr gp0 vdd vdd pmos_lvt nfin=2 l=40n                $ a copy of the main source
Npr1_0 cpr gp1 vdd vdd pmos_lvt nfin=2 l=40n
Npr1_1 cpr gp1 vdd vdd pmos_lvt nfin=2 l=40n
Npr2_0 cpr gp2 vdd vdd pmos_lvt nfin=2 l=40n
Npr2_1 cpr gp2 vdd vdd pmos_lvt nfin=2 l=40n
Npr2_2 cpr gp2 vdd vdd pmos_lvt nfin=2 l=40n
Npr2_3 cpr gp2 vdd vdd pmos_lvt nfin=2 l=40n
Npr3_0 cpr gp3 vdd vdd pmos_lvt nfin=2 l=40n
Npr3_1 cpr gp3 vdd vdd pmos_lvt nfin=2 l=40n
Npr3_2 cpr gp3 vdd vdd pmos_lvt nfin=2 l=40n
Npr3_3 cpr gp3 vdd vdd pmos_lvt nfin=2 l=40n
Npr3_4 cpr gp3 vdd vdd pmos_lvt nfin=2 l=40n
Npr3_5 cpr gp3 vdd vdd pmos_lvt nfin=2 l=40n
Npr3_6 cpr gp3 vdd vdd pmos_lvt nfin=2 l=40n
Npr3_7 cpr gp3 vdd vdd pmos_lvt nfin=2 l=40n
Npr4_0 cpr gp4 vdd vdd pmos_lvt nfin=2 l=40n
Npr4_1 cpr gp4 vdd vdd pmos_lvt nfin=2 l=40n
Npr4_2 cpr gp4 vdd vdd pmos_lvt nfin=2 l=40n
Npr4_3 cpr gp4 vdd vdd pmos_lvt nfin=2 l=40n
Npr4_4 cpr gp4 vdd vdd pmos_lvt nfin=2 l=40n
Npr4_5 cpr gp4 vdd vdd pmos_lvt nfin=2 l=40n
Npr4_6 cpr gp4 vdd vdd pmos_lvt nfin=2 l=40n
Npr4_7 cpr gp4 vdd vdd pmos_lvt nfin=2 l=40n
Npr4_8 cpr gp4 vdd vdd pmos_lvt nfin=2 l=40n
Npr4_9 cpr gp4 vdd vdd pmos_lvt nfin=2 l=40n
Npr4_10 cpr gp4 vdd vdd pmos_lvt nfin=2 l=40n
Npr4_11 cpr gp4 vdd vdd pmos_lvt nfin=2 l=40n
Npr4_12 cpr gp4 vdd vdd pmos_lvt nfin=2 l=40n
Npr4_13 cpr gp4 vdd vdd pmos_lvt nfin=2 l=40n
Npr4_14 cpr gp4 vdd vdd pmos_lvt nfin=2 l=40n
Npr4_15 cpr gp4 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_0 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_1 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_2 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_3 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_4 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_5 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_6 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_7 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_8 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_9 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_10 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_11 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_12 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_13 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_14 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_15 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_16 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_17 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_18 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_19 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_20 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_21 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_22 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_23 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_24 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_25 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_26 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_27 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_28 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_29 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_30 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n
Npr5_31 cpr gp5 vdd vdd pmos_lvt nfin=2 l=40n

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
* ---- hold: vctrl to 0.4643*vdd from a gated divider, through A3 (its pair and loads in banks) ----
Nhsw hdt holdb vdd vdd pmos_lvt nfin=2 l=20n      $ divider on only in hold (2.5 uA)
R1 hdt vh {150k*rscale}                           $ 150k/130k: 0.325 V at tt
R2 vh vss {130k*rscale}
* A3's bias, pbh: a local PMOS diode fed from nbias, on in hold only. Not pbias: in hold the ring's
* bypass (DR-15) ties its bias filter Cpb onto pbias, which then falls from vdd at the bias's 16 uA into
* Cpb, and A3 (tail, pull-up) would start vctrl only that much later; nbias carries no filter.
Nhbs pbh hold hbd vss nmos_lvt nfin=4 l=20n       $ switch, on in hold; 4 fins: a small drop, so the copies' Vds stays near the diode's
Nhbm0 hbd nbias vss vss nmos_lvt nfin=1 l=40n     $ copies of the nbias diode at its density (2 uA a fin):
Nhbm1 hbd nbias vss vss nmos_lvt nfin=1 l=40n     $ 8 separate units, 16 uA, 8 offsets averaged
Nhbm2 hbd nbias vss vss nmos_lvt nfin=1 l=40n
Nhbm3 hbd nbias vss vss nmos_lvt nfin=1 l=40n
Nhbm4 hbd nbias vss vss nmos_lvt nfin=1 l=40n
Nhbm5 hbd nbias vss vss nmos_lvt nfin=1 l=40n
Nhbm6 hbd nbias vss vss nmos_lvt nfin=1 l=40n
Nhbm7 hbd nbias vss vss nmos_lvt nfin=1 l=40n
Nhbd0 pbh pbh vdd vdd pmos_lvt nfin=1 l=40n       $ the diode: 8 separate units at 2 uA a fin, the density
Nhbd1 pbh pbh vdd vdd pmos_lvt nfin=1 l=40n       $ of the pbias bank, so Na3t and Nhld carry what they did
Nhbd2 pbh pbh vdd vdd pmos_lvt nfin=1 l=40n       $ from pbias; pbh (26 fins of gates) follows nbias within ns
Nhbd3 pbh pbh vdd vdd pmos_lvt nfin=1 l=40n
Nhbd4 pbh pbh vdd vdd pmos_lvt nfin=1 l=40n
Nhbd5 pbh pbh vdd vdd pmos_lvt nfin=1 l=40n
Nhbd6 pbh pbh vdd vdd pmos_lvt nfin=1 l=40n
Nhbd7 pbh pbh vdd vdd pmos_lvt nfin=1 l=40n
Nhbo pbh hold vdd vdd pmos_lvt nfin=1 l=20n       $ A3 off otherwise (the switch open, no current)
Na3t a3s pbh vdd vdd pmos_lvt nfin=1 l=40n        $ tail 2 uA
Na3a0 a3d vctrl a3s vdd pmos_slvt nfin=1 l=20n   $ input pair: 12 units a side, 12 offsets averaged
Na3a1 a3d vctrl a3s vdd pmos_slvt nfin=1 l=20n
Na3a2 a3d vctrl a3s vdd pmos_slvt nfin=1 l=20n
Na3a3 a3d vctrl a3s vdd pmos_slvt nfin=1 l=20n
Na3a4 a3d vctrl a3s vdd pmos_slvt nfin=1 l=20n
Na3a5 a3d vctrl a3s vdd pmos_slvt nfin=1 l=20n
Na3a6 a3d vctrl a3s vdd pmos_slvt nfin=1 l=20n
Na3a7 a3d vctrl a3s vdd pmos_slvt nfin=1 l=20n
Na3a8 a3d vctrl a3s vdd pmos_slvt nfin=1 l=20n
Na3a9 a3d vctrl a3s vdd pmos_slvt nfin=1 l=20n
Na3a10 a3d vctrl a3s vdd pmos_slvt nfin=1 l=20n
Na3a11 a3d vctrl a3s vdd pmos_slvt nfin=1 l=20n
Na3b0 o3 vh a3s vdd pmos_slvt nfin=1 l=20n      $ (sigma of the hold level near 5 mV, DR-19)
Na3b1 o3 vh a3s vdd pmos_slvt nfin=1 l=20n
Na3b2 o3 vh a3s vdd pmos_slvt nfin=1 l=20n
Na3b3 o3 vh a3s vdd pmos_slvt nfin=1 l=20n
Na3b4 o3 vh a3s vdd pmos_slvt nfin=1 l=20n
Na3b5 o3 vh a3s vdd pmos_slvt nfin=1 l=20n
Na3b6 o3 vh a3s vdd pmos_slvt nfin=1 l=20n
Na3b7 o3 vh a3s vdd pmos_slvt nfin=1 l=20n
Na3b8 o3 vh a3s vdd pmos_slvt nfin=1 l=20n
Na3b9 o3 vh a3s vdd pmos_slvt nfin=1 l=20n
Na3b10 o3 vh a3s vdd pmos_slvt nfin=1 l=20n
Na3b11 o3 vh a3s vdd pmos_slvt nfin=1 l=20n
Na3la0 a3d a3d a3ls vss nmos_slvt nfin=1 l=40n  $ mirror load: 4 units a side over 70k (70 mV),
Na3la1 a3d a3d a3ls vss nmos_slvt nfin=1 l=40n
Na3la2 a3d a3d a3ls vss nmos_slvt nfin=1 l=40n
Na3la3 a3d a3d a3ls vss nmos_slvt nfin=1 l=40n
Ra3la a3ls vss {70k*rscale}                       $ which divides the loads' offsets by ~3
Na3lb0 o3 a3d a3lr vss nmos_slvt nfin=1 l=40n
Na3lb1 o3 a3d a3lr vss nmos_slvt nfin=1 l=40n
Na3lb2 o3 a3d a3lr vss nmos_slvt nfin=1 l=40n
Na3lb3 o3 a3d a3lr vss nmos_slvt nfin=1 l=40n
Ra3lb a3lr vss {70k*rscale}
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
Cw_gd_m gd_m vss {0.15f*wlscale*cscale}
Cw_gd gd vss {0.15f*wlscale*cscale}
Cw_hn_m hn_m vss {0.15f*wlscale*cscale}
Cw_hn hn vss {0.15f*wlscale*cscale}
Cw_hd hd vss {0.15f*wlscale*cscale}
Cw_hd_m hd_m vss {0.15f*wlscale*cscale}
Cw_cpm cpm vss {0.15f*wlscale*cscale}
Cw_dump dump vss {0.15f*wlscale*cscale}
Cw_cnm cnm vss {0.15f*wlscale*cscale}
Cw_cpr cpr vss {0.15f*wlscale*cscale}
Cw_x x vss {0.15f*wlscale*cscale}
Cw_cnr cnr vss {0.15f*wlscale*cscale}
Cw_ib0 ib0 vss {0.15f*wlscale*cscale}
Cw_ib1 ib1 vss {0.15f*wlscale*cscale}
Cw_ib2 ib2 vss {0.15f*wlscale*cscale}
Cw_ib3 ib3 vss {0.15f*wlscale*cscale}
Cw_ib4 ib4 vss {0.15f*wlscale*cscale}
Cw_ib5 ib5 vss {0.15f*wlscale*cscale}
Cw_nfs0 nfs0 vss {0.15f*wlscale*cscale}
Cw_nr nr vss {0.15f*wlscale*cscale}
Cw_nfs1 nfs1 vss {0.15f*wlscale*cscale}
Cw_nfs2 nfs2 vss {0.15f*wlscale*cscale}
Cw_nfs3 nfs3 vss {0.15f*wlscale*cscale}
Cw_nfs4 nfs4 vss {0.15f*wlscale*cscale}
Cw_nfs5 nfs5 vss {0.15f*wlscale*cscale}
Cw_nfs6 nfs6 vss {0.15f*wlscale*cscale}
Cw_nfs7 nfs7 vss {0.15f*wlscale*cscale}
Cw_snd snd vss {0.15f*wlscale*cscale}
Cw_gn0 gn0 vss {0.15f*wlscale*cscale}
Cw_gn1 gn1 vss {0.15f*wlscale*cscale}
Cw_gn2 gn2 vss {0.15f*wlscale*cscale}
Cw_gn3 gn3 vss {0.15f*wlscale*cscale}
Cw_gn4 gn4 vss {0.15f*wlscale*cscale}
Cw_gn5 gn5 vss {0.15f*wlscale*cscale}
Cw_snm0 snm0 vss {0.15f*wlscale*cscale}
Cw_snm1 snm1 vss {0.15f*wlscale*cscale}
Cw_snm2 snm2 vss {0.15f*wlscale*cscale}
Cw_snm3 snm3 vss {0.15f*wlscale*cscale}
Cw_snm4 snm4 vss {0.15f*wlscale*cscale}
Cw_snm5 snm5 vss {0.15f*wlscale*cscale}
Cw_snr0 snr0 vss {0.15f*wlscale*cscale}
Cw_snr1 snr1 vss {0.15f*wlscale*cscale}
Cw_snr2 snr2 vss {0.15f*wlscale*cscale}
Cw_snr3 snr3 vss {0.15f*wlscale*cscale}
Cw_snr4 snr4 vss {0.15f*wlscale*cscale}
Cw_snr5 snr5 vss {0.15f*wlscale*cscale}
Cw_pfs0 pfs0 vss {0.15f*wlscale*cscale}
Cw_pg pg vss {0.15f*wlscale*cscale}
Cw_o1 o1 vss {0.15f*wlscale*cscale}
Cw_gp0 gp0 vss {0.15f*wlscale*cscale}
Cw_gp1 gp1 vss {0.15f*wlscale*cscale}
Cw_gp2 gp2 vss {0.15f*wlscale*cscale}
Cw_gp3 gp3 vss {0.15f*wlscale*cscale}
Cw_gp4 gp4 vss {0.15f*wlscale*cscale}
Cw_gp5 gp5 vss {0.15f*wlscale*cscale}
Cw_a1s a1s vss {0.15f*wlscale*cscale}
Cw_a1d a1d vss {0.15f*wlscale*cscale}
Cw_xc xc vss {0.15f*wlscale*cscale}
Cw_a2s a2s vss {0.15f*wlscale*cscale}
Cw_a2d a2d vss {0.15f*wlscale*cscale}
Cw_hdt hdt vss {0.15f*wlscale*cscale}
Cw_vh vh vss {0.15f*wlscale*cscale}
Cw_pbh pbh vss {0.15f*wlscale*cscale}
Cw_hbd hbd vss {0.15f*wlscale*cscale}
Cw_a3s a3s vss {0.15f*wlscale*cscale}
Cw_a3d a3d vss {0.15f*wlscale*cscale}
Cw_o3 o3 vss {0.15f*wlscale*cscale}
Cw_a3ls a3ls vss {0.15f*wlscale*cscale}
Cw_a3lr a3lr vss {0.15f*wlscale*cscale}
Cw_hos hos vss {0.15f*wlscale*cscale}
Cw_hon hon vss {0.15f*wlscale*cscale}
.ends cp
