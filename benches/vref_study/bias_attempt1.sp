* bias, supply-rejection attempt copy of cells/bias.sp (doc/notes/bias-supply-attempt-1.md): constant-gm reference with a CTAT share, for ocaclk7.
*
* The output is mostly CTAT: a share of the beta multiplier's PTAT current plus Vgs/Rc of a weakly
* inverted bank, set so that the ring at a fixed code and vctrl holds its frequency over temperature
* (the ring alone, at a fixed current, still runs faster hot, so the sum falls slightly with T).
* Every current is ~1/rscale (both shares end on an ideal resistor), so Icp*R holds over corners.
* pbias is a bank of 8 one-fin diodes at 16 uA (2 uA a fin, the density the consumers assume), so its
* offset averages too; the ring's fixed leg mirrors it with no degeneration (no headroom at ss).
* Comments sit on the line above each device: benches/mismatch.py appends delvtrand= to device lines.

.subckt bias en hold pbias nbias vref vdd vss

* ---- core, branch A. PA: 18 separate pmos_lvt nfin=1 l=40n units (one offset each, averaged); the same units as PB, 1:1
Npa0 ng pg spa vdd pmos_lvt nfin=1 l=40n
Npa1 ng pg spa vdd pmos_lvt nfin=1 l=40n
Npa2 ng pg spa vdd pmos_lvt nfin=1 l=40n
Npa3 ng pg spa vdd pmos_lvt nfin=1 l=40n
Npa4 ng pg spa vdd pmos_lvt nfin=1 l=40n
Npa5 ng pg spa vdd pmos_lvt nfin=1 l=40n
Npa6 ng pg spa vdd pmos_lvt nfin=1 l=40n
Npa7 ng pg spa vdd pmos_lvt nfin=1 l=40n
Npa8 ng pg spa vdd pmos_lvt nfin=1 l=40n
Npa9 ng pg spa vdd pmos_lvt nfin=1 l=40n
Npa10 ng pg spa vdd pmos_lvt nfin=1 l=40n
Npa11 ng pg spa vdd pmos_lvt nfin=1 l=40n
Npa12 ng pg spa vdd pmos_lvt nfin=1 l=40n
Npa13 ng pg spa vdd pmos_lvt nfin=1 l=40n
Npa14 ng pg spa vdd pmos_lvt nfin=1 l=40n
Npa15 ng pg spa vdd pmos_lvt nfin=1 l=40n
Npa16 ng pg spa vdd pmos_lvt nfin=1 l=40n
Npa17 ng pg spa vdd pmos_lvt nfin=1 l=40n
* Rpa: 40k, ~0.18 V at 4.5 uA: divides the PA/PB offset error by ~5; more would cost M2's headroom at ss
Rpa vdd spa {40k*rscale}
* M1: 16 separate nmos_lvt nfin=1 l=320n diode units; long l lifts Vgs1 toward moderate inversion, widening the core voltage
Nm1_0 ng ng vss vss nmos_lvt nfin=1 l=320n
Nm1_1 ng ng vss vss nmos_lvt nfin=1 l=320n
Nm1_2 ng ng vss vss nmos_lvt nfin=1 l=320n
Nm1_3 ng ng vss vss nmos_lvt nfin=1 l=320n
Nm1_4 ng ng vss vss nmos_lvt nfin=1 l=320n
Nm1_5 ng ng vss vss nmos_lvt nfin=1 l=320n
Nm1_6 ng ng vss vss nmos_lvt nfin=1 l=320n
Nm1_7 ng ng vss vss nmos_lvt nfin=1 l=320n
Nm1_8 ng ng vss vss nmos_lvt nfin=1 l=320n
Nm1_9 ng ng vss vss nmos_lvt nfin=1 l=320n
Nm1_10 ng ng vss vss nmos_lvt nfin=1 l=320n
Nm1_11 ng ng vss vss nmos_lvt nfin=1 l=320n
Nm1_12 ng ng vss vss nmos_lvt nfin=1 l=320n
Nm1_13 ng ng vss vss nmos_lvt nfin=1 l=320n
Nm1_14 ng ng vss vss nmos_lvt nfin=1 l=320n
Nm1_15 ng ng vss vss nmos_lvt nfin=1 l=320n
* ---- core, branch B. PB: 18 separate pmos_lvt nfin=1 l=40n diode units; the PMOS reference of every PTAT copy
Npb0 m2d pg spb vdd pmos_lvt nfin=1 l=40n
Npb1 m2d pg spb vdd pmos_lvt nfin=1 l=40n
Npb2 m2d pg spb vdd pmos_lvt nfin=1 l=40n
Npb3 m2d pg spb vdd pmos_lvt nfin=1 l=40n
Npb4 m2d pg spb vdd pmos_lvt nfin=1 l=40n
Npb5 m2d pg spb vdd pmos_lvt nfin=1 l=40n
Npb6 m2d pg spb vdd pmos_lvt nfin=1 l=40n
Npb7 m2d pg spb vdd pmos_lvt nfin=1 l=40n
Npb8 m2d pg spb vdd pmos_lvt nfin=1 l=40n
Npb9 m2d pg spb vdd pmos_lvt nfin=1 l=40n
Npb10 m2d pg spb vdd pmos_lvt nfin=1 l=40n
Npb11 m2d pg spb vdd pmos_lvt nfin=1 l=40n
Npb12 m2d pg spb vdd pmos_lvt nfin=1 l=40n
Npb13 m2d pg spb vdd pmos_lvt nfin=1 l=40n
Npb14 m2d pg spb vdd pmos_lvt nfin=1 l=40n
Npb15 m2d pg spb vdd pmos_lvt nfin=1 l=40n
Npb16 m2d pg spb vdd pmos_lvt nfin=1 l=40n
Npb17 m2d pg spb vdd pmos_lvt nfin=1 l=40n
* Rpb: 40k, as Rpa
Rpb vdd spb {40k*rscale}
* M2: 16 separate nmos_lvt nfin=16 l=40n units, deep weak inversion; K = 256 fins at l=40n against 16 at l=320n
Nm2_0 m2d ng sn2 vss nmos_lvt nfin=16 l=40n
Nm2_1 m2d ng sn2 vss nmos_lvt nfin=16 l=40n
Nm2_2 m2d ng sn2 vss nmos_lvt nfin=16 l=40n
Nm2_3 m2d ng sn2 vss nmos_lvt nfin=16 l=40n
Nm2_4 m2d ng sn2 vss nmos_lvt nfin=16 l=40n
Nm2_5 m2d ng sn2 vss nmos_lvt nfin=16 l=40n
Nm2_6 m2d ng sn2 vss nmos_lvt nfin=16 l=40n
Nm2_7 m2d ng sn2 vss nmos_lvt nfin=16 l=40n
Nm2_8 m2d ng sn2 vss nmos_lvt nfin=16 l=40n
Nm2_9 m2d ng sn2 vss nmos_lvt nfin=16 l=40n
Nm2_10 m2d ng sn2 vss nmos_lvt nfin=16 l=40n
Nm2_11 m2d ng sn2 vss nmos_lvt nfin=16 l=40n
Nm2_12 m2d ng sn2 vss nmos_lvt nfin=16 l=40n
Nm2_13 m2d ng sn2 vss nmos_lvt nfin=16 l=40n
Nm2_14 m2d ng sn2 vss nmos_lvt nfin=16 l=40n
Nm2_15 m2d ng sn2 vss nmos_lvt nfin=16 l=40n
* Rgm: the constant-gm resistor, I = (Vgs1 - Vgs2)/Rgm; 33k sets 4.5 uA in the core at tt
Rgm sn2 vss {33k*rscale}
* ---- PTAT share into nbias. PO: 4 separate units as PB, 4/18 of the core current
Npo0 nbias pg spo vdd pmos_lvt nfin=1 l=40n
Npo1 nbias pg spo vdd pmos_lvt nfin=1 l=40n
Npo2 nbias pg spo vdd pmos_lvt nfin=1 l=40n
Npo3 nbias pg spo vdd pmos_lvt nfin=1 l=40n
* Rpo: the same source drop as Rpb at the smaller bank current
Rpo vdd spo {180k*rscale}
* ---- PTAT share into nd (pbias's path). PC: 4 units, as PO
Npc0 nd pg spc vdd pmos_lvt nfin=1 l=40n
Npc1 nd pg spc vdd pmos_lvt nfin=1 l=40n
Npc2 nd pg spc vdd pmos_lvt nfin=1 l=40n
Npc3 nd pg spc vdd pmos_lvt nfin=1 l=40n
* Rpc: as Rpo
Rpc vdd spc {180k*rscale}
* ---- CTAT share: Vgs of the CA bank, fed a small PTAT current, copied across Rc by the CB follower
* PQ: 4 units as PB: CA's feed; its error enters only through log(I), so little of it reaches Vgs
Npq0 cd pg spq vdd pmos_lvt nfin=1 l=40n
Npq1 cd pg spq vdd pmos_lvt nfin=1 l=40n
Npq2 cd pg spq vdd pmos_lvt nfin=1 l=40n
Npq3 cd pg spq vdd pmos_lvt nfin=1 l=40n
* Rpq: as Rpo
Rpq vdd spq {180k*rscale}
* CA: 16 separate nmos_lvt nfin=1 l=40n units, deep weak inversion: l=40n has the steep Vth(T) (l=320n is near flat)
Nca0 cd cg vss vss nmos_lvt nfin=1 l=40n
Nca1 cd cg vss vss nmos_lvt nfin=1 l=40n
Nca2 cd cg vss vss nmos_lvt nfin=1 l=40n
Nca3 cd cg vss vss nmos_lvt nfin=1 l=40n
Nca4 cd cg vss vss nmos_lvt nfin=1 l=40n
Nca5 cd cg vss vss nmos_lvt nfin=1 l=40n
Nca6 cd cg vss vss nmos_lvt nfin=1 l=40n
Nca7 cd cg vss vss nmos_lvt nfin=1 l=40n
Nca8 cd cg vss vss nmos_lvt nfin=1 l=40n
Nca9 cd cg vss vss nmos_lvt nfin=1 l=40n
Nca10 cd cg vss vss nmos_lvt nfin=1 l=40n
Nca11 cd cg vss vss nmos_lvt nfin=1 l=40n
Nca12 cd cg vss vss nmos_lvt nfin=1 l=40n
Nca13 cd cg vss vss nmos_lvt nfin=1 l=40n
Nca14 cd cg vss vss nmos_lvt nfin=1 l=40n
Nca15 cd cg vss vss nmos_lvt nfin=1 l=40n
* CB: the follower that puts Vgs(CA) across Rc; slvt for headroom; its offset only moves cd, one device
Ncb qd0 cd cg vss nmos_slvt nfin=4 l=40n
* Rc: I_C = Vgs(CA)/Rc, -0.2 %/C
Rc cg vss {63k*rscale}
* Cc: holds cd, the follower loop's one high-impedance node (dominant pole)
Ccd cd vss {20f*cscale}
* QB: 12 separate pmos_slvt nfin=1 l=40n diode units carrying I_C; slvt and a small source drop leave CB its drain headroom cold
Nqb0 qd0 pcc sqb vdd pmos_slvt nfin=1 l=40n
Nqb1 qd0 pcc sqb vdd pmos_slvt nfin=1 l=40n
Nqb2 qd0 pcc sqb vdd pmos_slvt nfin=1 l=40n
Nqb3 qd0 pcc sqb vdd pmos_slvt nfin=1 l=40n
Nqb4 qd0 pcc sqb vdd pmos_slvt nfin=1 l=40n
Nqb5 qd0 pcc sqb vdd pmos_slvt nfin=1 l=40n
Nqb6 qd0 pcc sqb vdd pmos_slvt nfin=1 l=40n
Nqb7 qd0 pcc sqb vdd pmos_slvt nfin=1 l=40n
Nqb8 qd0 pcc sqb vdd pmos_slvt nfin=1 l=40n
Nqb9 qd0 pcc sqb vdd pmos_slvt nfin=1 l=40n
Nqb10 qd0 pcc sqb vdd pmos_slvt nfin=1 l=40n
Nqb11 qd0 pcc sqb vdd pmos_slvt nfin=1 l=40n
* Rqb: ~0.12 V at I_C: less than the core's 0.18 V, for CB's headroom at -40 C
Rqb vdd sqb {40k*rscale}
* QN: I_C into nbias, units as QB, 1:1
Nqn0 nbias pcc sqn vdd pmos_slvt nfin=1 l=40n
Nqn1 nbias pcc sqn vdd pmos_slvt nfin=1 l=40n
Nqn2 nbias pcc sqn vdd pmos_slvt nfin=1 l=40n
Nqn3 nbias pcc sqn vdd pmos_slvt nfin=1 l=40n
Nqn4 nbias pcc sqn vdd pmos_slvt nfin=1 l=40n
Nqn5 nbias pcc sqn vdd pmos_slvt nfin=1 l=40n
Nqn6 nbias pcc sqn vdd pmos_slvt nfin=1 l=40n
Nqn7 nbias pcc sqn vdd pmos_slvt nfin=1 l=40n
Nqn8 nbias pcc sqn vdd pmos_slvt nfin=1 l=40n
Nqn9 nbias pcc sqn vdd pmos_slvt nfin=1 l=40n
Nqn10 nbias pcc sqn vdd pmos_slvt nfin=1 l=40n
Nqn11 nbias pcc sqn vdd pmos_slvt nfin=1 l=40n
* Rqn: as Rqb
Rqn vdd sqn {40k*rscale}
* QD: I_C into nd, units as QB, 1:1
Nqd0 nd pcc sqd vdd pmos_slvt nfin=1 l=40n
Nqd1 nd pcc sqd vdd pmos_slvt nfin=1 l=40n
Nqd2 nd pcc sqd vdd pmos_slvt nfin=1 l=40n
Nqd3 nd pcc sqd vdd pmos_slvt nfin=1 l=40n
Nqd4 nd pcc sqd vdd pmos_slvt nfin=1 l=40n
Nqd5 nd pcc sqd vdd pmos_slvt nfin=1 l=40n
Nqd6 nd pcc sqd vdd pmos_slvt nfin=1 l=40n
Nqd7 nd pcc sqd vdd pmos_slvt nfin=1 l=40n
Nqd8 nd pcc sqd vdd pmos_slvt nfin=1 l=40n
Nqd9 nd pcc sqd vdd pmos_slvt nfin=1 l=40n
Nqd10 nd pcc sqd vdd pmos_slvt nfin=1 l=40n
Nqd11 nd pcc sqd vdd pmos_slvt nfin=1 l=40n
* Rqd: as Rqb
Rqd vdd sqd {40k*rscale}
* ---- output nbias: PO + QN into the interface NMOS diode
* Nnb: the interface diode, nmos_lvt nfin=2 l=40n at I_REF, as the pump assumes
Nnb nbias nbias vss vss nmos_lvt nfin=2 l=40n
* ---- output pbias. ND: 16 separate nmos_lvt nfin=2 l=160n diode units at I_REF; 2 fins keep Vgs low so PC and QD keep their headroom at ss
Nnd0 nd nd snd vss nmos_lvt nfin=2 l=160n
Nnd1 nd nd snd vss nmos_lvt nfin=2 l=160n
Nnd2 nd nd snd vss nmos_lvt nfin=2 l=160n
Nnd3 nd nd snd vss nmos_lvt nfin=2 l=160n
Nnd4 nd nd snd vss nmos_lvt nfin=2 l=160n
Nnd5 nd nd snd vss nmos_lvt nfin=2 l=160n
Nnd6 nd nd snd vss nmos_lvt nfin=2 l=160n
Nnd7 nd nd snd vss nmos_lvt nfin=2 l=160n
Nnd8 nd nd snd vss nmos_lvt nfin=2 l=160n
Nnd9 nd nd snd vss nmos_lvt nfin=2 l=160n
Nnd10 nd nd snd vss nmos_lvt nfin=2 l=160n
Nnd11 nd nd snd vss nmos_lvt nfin=2 l=160n
Nnd12 nd nd snd vss nmos_lvt nfin=2 l=160n
Nnd13 nd nd snd vss nmos_lvt nfin=2 l=160n
Nnd14 nd nd snd vss nmos_lvt nfin=2 l=160n
Nnd15 nd nd snd vss nmos_lvt nfin=2 l=160n
* Rnd: 37k, ~0.15 V at I_REF: divides the ND/NO offset error by ~4
Rnd snd vss {37k*rscale}
* NO: 16 separate nmos_lvt nfin=8 l=160n units, 4x ND's fins: 4 x I_REF into the pbias bank
Nno0 pbias nd sno vss nmos_lvt nfin=8 l=160n
Nno1 pbias nd sno vss nmos_lvt nfin=8 l=160n
Nno2 pbias nd sno vss nmos_lvt nfin=8 l=160n
Nno3 pbias nd sno vss nmos_lvt nfin=8 l=160n
Nno4 pbias nd sno vss nmos_lvt nfin=8 l=160n
Nno5 pbias nd sno vss nmos_lvt nfin=8 l=160n
Nno6 pbias nd sno vss nmos_lvt nfin=8 l=160n
Nno7 pbias nd sno vss nmos_lvt nfin=8 l=160n
Nno8 pbias nd sno vss nmos_lvt nfin=8 l=160n
Nno9 pbias nd sno vss nmos_lvt nfin=8 l=160n
Nno10 pbias nd sno vss nmos_lvt nfin=8 l=160n
Nno11 pbias nd sno vss nmos_lvt nfin=8 l=160n
Nno12 pbias nd sno vss nmos_lvt nfin=8 l=160n
Nno13 pbias nd sno vss nmos_lvt nfin=8 l=160n
Nno14 pbias nd sno vss nmos_lvt nfin=8 l=160n
Nno15 pbias nd sno vss nmos_lvt nfin=8 l=160n
* Rno: 37k/4, the same drop as Rnd at four times the current
Rno sno vss {9.25k*rscale}
* PBD: the pbias diode, 8 separate pmos_lvt nfin=1 l=40n units at 2 uA a fin (the density of one nfin=2 diode at I_REF); undegenerated like the ring's fixed leg
Npbd0 pbias pbias vdd vdd pmos_lvt nfin=1 l=40n
Npbd1 pbias pbias vdd vdd pmos_lvt nfin=1 l=40n
Npbd2 pbias pbias vdd vdd pmos_lvt nfin=1 l=40n
Npbd3 pbias pbias vdd vdd pmos_lvt nfin=1 l=40n
Npbd4 pbias pbias vdd vdd pmos_lvt nfin=1 l=40n
Npbd5 pbias pbias vdd vdd pmos_lvt nfin=1 l=40n
Npbd6 pbias pbias vdd vdd pmos_lvt nfin=1 l=40n
Npbd7 pbias pbias vdd vdd pmos_lvt nfin=1 l=40n
* ---- enable: en low stops every branch and parks the outputs
* Nie, Nip: enb = not en; 1 fin l=40n, no static current
Nie enb en vss vss nmos_lvt nfin=1 l=40n
Nip enb en vdd vdd pmos_lvt nfin=1 l=40n
* Nepg: pulls pg to vdd when en is low (every PTAT copy off); 1 fin is ample for a static pull-up
Nepg pg en vdd vdd pmos_lvt nfin=1 l=40n
* Neng: pulls ng to vss when en is low (M1, M2, Ndet off)
Neng ng enb vss vss nmos_lvt nfin=1 l=40n
* Nend: pulls nd to vss when en is low (ND, NO off)
Nend nd enb vss vss nmos_lvt nfin=1 l=40n
* Necd: pulls cd to vss when en is low (CB off)
Necd cd enb vss vss nmos_lvt nfin=1 l=40n
* Nepc: pulls pcc to vdd when en is low (QB, QN, QD off)
Nepc pcc en vdd vdd pmos_lvt nfin=1 l=40n
* Nenb: pulls nbias to vss when en is low
Nenb nbias enb vss vss nmos_lvt nfin=1 l=40n
* Nepb: pulls pbias to vdd when en is low
Nepb pbias en vdd vdd pmos_lvt nfin=1 l=40n
* ---- start-up: in the zero-current state ng is low, Ndet off, Rsu pulls x high and Nsu links pg to ng;
* once the core runs Ndet holds x near 0 V and Nsu is off (gate below source)
* Nsw: switches the start-up pull-up off when en is low (no current when stopped); 1 fin
Nsw sw enb vdd vdd pmos_lvt nfin=1 l=40n
* Rsu: 2 Meg pull-up on x: 0.35 uA while the core runs; charges x's ~1 fF in a few ns at start
Rsu sw x {2Meg*rscale}
* Nex: holds x low when en is low; 1 fin
Nex x enb vss vss nmos_lvt nfin=1 l=40n
* Ndet: senses the core at ng; 1 fin at Vgs ~0.30 V sinks ~2 uA, well above Rsu's 0.35 uA
Ndet x ng vss vss nmos_lvt nfin=1 l=40n
* Nsu: start-up link from pg to ng while x is high; 1 fin
Nsu pg x ng vss nmos_lvt nfin=1 l=40n
* ---- vref: PTAT and CTAT copies summed into a ground-referenced resistor, then filtered to vss
* PR: 6 separate units as PB, the PTAT share (1.44 uA at tt)
Npr0 vsum pg spr vdd pmos_lvt nfin=1 l=40n
Npr1 vsum pg spr vdd pmos_lvt nfin=1 l=40n
Npr2 vsum pg spr vdd pmos_lvt nfin=1 l=40n
Npr3 vsum pg spr vdd pmos_lvt nfin=1 l=40n
Npr4 vsum pg spr vdd pmos_lvt nfin=1 l=40n
Npr5 vsum pg spr vdd pmos_lvt nfin=1 l=40n
* Rpr: the same source drop as Rpb
Rpr vdd spr {120k*rscale}
* QR: 7 separate units as QB, the CTAT share (1.76 uA at tt); 6:7 flattens vref over -40..125 C
Nqr0 vsum pcc sqr vdd pmos_slvt nfin=1 l=40n
Nqr1 vsum pcc sqr vdd pmos_slvt nfin=1 l=40n
Nqr2 vsum pcc sqr vdd pmos_slvt nfin=1 l=40n
Nqr3 vsum pcc sqr vdd pmos_slvt nfin=1 l=40n
Nqr4 vsum pcc sqr vdd pmos_slvt nfin=1 l=40n
Nqr5 vsum pcc sqr vdd pmos_slvt nfin=1 l=40n
Nqr6 vsum pcc sqr vdd pmos_slvt nfin=1 l=40n
* Rqr: the same source drop as Rqb
Rqr vdd sqr {68.57k*rscale}
* Rref: both shares go as 1/rscale, so their sum on Rref holds over corners
Rref vsum vss {138k*rscale}
* Rfl, Cfl: pole 133 kHz at tt, under 300 kHz at ff; 3 pF keeps kT/C at 37 uV rms
Rfl vsum vref {400k*rscale}
Cfl vref vss {3p*cscale}
* Nbyn, Nbyp: bypass Rfl while hold is high, as the ring's bias filter does
Nbyn vsum hold vref vss nmos_lvt nfin=4 l=20n
Nbyp vsum holdb vref vdd pmos_lvt nfin=4 l=20n
* Nhbn, Nhbp: holdb = not hold
Nhbn holdb hold vss vss nmos_lvt nfin=2 l=20n
Nhbp holdb hold vdd vdd pmos_lvt nfin=2 l=20n
* amps
Na1t0 a1t ng vss vss nmos_lvt nfin=1 l=320n
Na1t1 a1t ng vss vss nmos_lvt nfin=1 l=320n
Na1t2 a1t ng vss vss nmos_lvt nfin=1 l=320n
Na1t3 a1t ng vss vss nmos_lvt nfin=1 l=320n
Na1a a1m m2d a1t vss nmos_lvt nfin=2 l=40n
Na1b pg ng a1t vss nmos_lvt nfin=2 l=40n
Na1la a1m a1m vdd vdd pmos_lvt nfin=1 l=40n
Na1lb pg a1m vdd vdd pmos_lvt nfin=1 l=40n
Na2t0 a2t ng vss vss nmos_lvt nfin=1 l=320n
Na2t1 a2t ng vss vss nmos_lvt nfin=1 l=320n
Na2t2 a2t ng vss vss nmos_lvt nfin=1 l=320n
Na2t3 a2t ng vss vss nmos_lvt nfin=1 l=320n
Na2a a2m qd0 a2t vss nmos_lvt nfin=2 l=40n
Na2b pcc ng a2t vss nmos_lvt nfin=2 l=40n
Na2la a2m a2m vdd vdd pmos_lvt nfin=1 l=40n
Na2lb pcc a2m vdd vdd pmos_lvt nfin=1 l=40n
Cpcc pcc vdd {20f*cscale}
Cw_m2d m2d vss {0.15f*wlscale*cscale}
Cw_qd0 qd0 vss {0.15f*wlscale*cscale}
Cw_a1t a1t vss {0.15f*wlscale*cscale}
Cw_a1m a1m vss {0.15f*wlscale*cscale}
Cw_a2t a2t vss {0.15f*wlscale*cscale}
Cw_a2m a2m vss {0.15f*wlscale*cscale}
* ---- core decoupling
* Cng, Cpg: 20 fF on the core gates: a floor under the start-up snap (too fast to integrate with wire
* capacitance alone, doc/notes/bias-reenable-ff.md) and a filter of the core's noise
Cng ng vss {20f*cscale}
Cpg pg vdd {20f*cscale}
* ---- wire loads on every internal net
Cw_ng ng vss {0.15f*wlscale*cscale}
Cw_pg pg vss {0.15f*wlscale*cscale}
Cw_spa spa vss {0.15f*wlscale*cscale}
Cw_spb spb vss {0.15f*wlscale*cscale}
Cw_sn2 sn2 vss {0.15f*wlscale*cscale}
Cw_spo spo vss {0.15f*wlscale*cscale}
Cw_spc spc vss {0.15f*wlscale*cscale}
Cw_spq spq vss {0.15f*wlscale*cscale}
Cw_cd cd vss {0.15f*wlscale*cscale}
Cw_cg cg vss {0.15f*wlscale*cscale}
Cw_pcc pcc vss {0.15f*wlscale*cscale}
Cw_sqb sqb vss {0.15f*wlscale*cscale}
Cw_sqn sqn vss {0.15f*wlscale*cscale}
Cw_sqd sqd vss {0.15f*wlscale*cscale}
Cw_nd nd vss {0.15f*wlscale*cscale}
Cw_snd snd vss {0.15f*wlscale*cscale}
Cw_sno sno vss {0.15f*wlscale*cscale}
Cw_enb enb vss {0.15f*wlscale*cscale}
Cw_x x vss {0.15f*wlscale*cscale}
Cw_sw sw vss {0.15f*wlscale*cscale}
Cw_vsum vsum vss {0.15f*wlscale*cscale}
Cw_spr spr vss {0.15f*wlscale*cscale}
Cw_sqr sqr vss {0.15f*wlscale*cscale}
Cw_holdb holdb vss {0.15f*wlscale*cscale}
Cw_vref vref vss {0.15f*wlscale*cscale}
.ends bias
