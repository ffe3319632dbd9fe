* ocaclk7 vco: the banded ring oscillator, three pseudo-differential stages, current-fed.
* Both legs feed one ring supply node, vring; f ~ I / (6 C vring): the legs set I, the bank sets C.
* The legs draw from the regulated rail vreg, so vdd reaches the ring only through the regulator;
* the stages stay between vring and vss, and the decoder on vdd only holds the band code.
* The fixed leg carries ~80 % of the current: the bias's current, not vctrl, sets most of f, which
* is why the bias is flattened over temperature and its copies banked against mismatch.
* The bank's unit k is C0 (r - 1) r^(k-1) on every ring node, so the code steps equal ratios of f.
* hold high shorts the bias filter's Rpb (the fixed leg follows the bias within ns at start-up).
* Node names r1p..r2n and the banks' x1..x15 are read by benches/ring.py's start inside the cycle.
.subckt vco vctrl b0 b1 b2 b3 hold nbias vreg outp outn vdd vss
* --- fixed leg's gate made again on vreg ---
* pbias rides on vdd, so the bias's current is taken from nbias (ground-referenced) and mirrored into a
* diode on vreg. Nnc: 16 separate copies of the bias's interface diode (nmos_lvt nfin=2 l=40n at I_REF),
* 4 uA each; one offset each, averaged, so the bank adds about 2.5 mV to the leg's gate, less than
* the 3.5 mV of the bias's 8-unit pbias diode that it replaces
Nnc0 pbr nbias vss vss nmos_lvt nfin=2 l=40n
Nnc1 pbr nbias vss vss nmos_lvt nfin=2 l=40n
Nnc2 pbr nbias vss vss nmos_lvt nfin=2 l=40n
Nnc3 pbr nbias vss vss nmos_lvt nfin=2 l=40n
Nnc4 pbr nbias vss vss nmos_lvt nfin=2 l=40n
Nnc5 pbr nbias vss vss nmos_lvt nfin=2 l=40n
Nnc6 pbr nbias vss vss nmos_lvt nfin=2 l=40n
Nnc7 pbr nbias vss vss nmos_lvt nfin=2 l=40n
Nnc8 pbr nbias vss vss nmos_lvt nfin=2 l=40n
Nnc9 pbr nbias vss vss nmos_lvt nfin=2 l=40n
Nnc10 pbr nbias vss vss nmos_lvt nfin=2 l=40n
Nnc11 pbr nbias vss vss nmos_lvt nfin=2 l=40n
Nnc12 pbr nbias vss vss nmos_lvt nfin=2 l=40n
Nnc13 pbr nbias vss vss nmos_lvt nfin=2 l=40n
Nnc14 pbr nbias vss vss nmos_lvt nfin=2 l=40n
Nnc15 pbr nbias vss vss nmos_lvt nfin=2 l=40n
* Npr: the diode on vreg, 32 separate one-fin units at 2 uA a fin, the fixed leg's density, so the leg
* copies it 7.5 times with no systematic error; Vds of the copies (~0.3 V) is near nbias's own Vgs
Npr0 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
Npr1 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
Npr2 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
Npr3 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
Npr4 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
Npr5 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
Npr6 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
Npr7 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
Npr8 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
Npr9 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
Npr10 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
Npr11 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
Npr12 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
Npr13 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
Npr14 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
Npr15 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
Npr16 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
Npr17 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
Npr18 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
Npr19 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
Npr20 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
Npr21 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
Npr22 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
Npr23 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
Npr24 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
Npr25 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
Npr26 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
Npr27 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
Npr28 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
Npr29 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
Npr30 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
Npr31 pbr pbr vreg vreg pmos_lvt nfin=1 l=40n
* --- bias filter (DR-8) ---
Rpb pbr pbf {1.5meg*rscale}   $ with Cpb: pole <= 300 kHz at ff (rscale*cscale 0.64), DR-8
Cpb pbf vreg {3p*cscale}     $ to vreg, the legs' own rail: the gate rides on it as the source does; 3 pF: Rpb's own noise at pbf goes as 1/Cpb above the pole (doc/notes/noise-cpb-3p-ff-attempt-3.md)
* --- hold bypass of Rpb (DR-15): a transmission gate, on while hold is high ---
Nbyn pbr hold pbf vss nmos_lvt nfin=4 l=20n  $ pbr sits ~0.25..0.3 V: the NMOS half conducts with Vgs ~0.4 V
Nbyp pbr holdb pbf vdd pmos_lvt nfin=4 l=20n $ the PMOS half covers the top of pbr's range (ff, cold)
Nhbn holdb hold vss vss nmos_lvt nfin=2 l=20n  $ local inverter for the PMOS gate: static, minimum
Nhbp holdb hold vdd vdd pmos_lvt nfin=2 l=20n
* fixed leg on vreg: 12 separate instances of 10 two-fin copies of the diode's density (240 fins, ~480 uA),
* each with its own offset, averaged; no degeneration: ~0.13 V across it at ss, 0.45 V (DR-16, DR-35)
Nfix0 vring pbf vreg vreg pmos_lvt nfin=2 l=40n m=10
Nfix1 vring pbf vreg vreg pmos_lvt nfin=2 l=40n m=10
Nfix2 vring pbf vreg vreg pmos_lvt nfin=2 l=40n m=10
Nfix3 vring pbf vreg vreg pmos_lvt nfin=2 l=40n m=10
Nfix4 vring pbf vreg vreg pmos_lvt nfin=2 l=40n m=10
Nfix5 vring pbf vreg vreg pmos_lvt nfin=2 l=40n m=10
Nfix6 vring pbf vreg vreg pmos_lvt nfin=2 l=40n m=10
Nfix7 vring pbf vreg vreg pmos_lvt nfin=2 l=40n m=10
Nfix8 vring pbf vreg vreg pmos_lvt nfin=2 l=40n m=10
Nfix9 vring pbf vreg vreg pmos_lvt nfin=2 l=40n m=10
Nfix10 vring pbf vreg vreg pmos_lvt nfin=2 l=40n m=10
Nfix11 vring pbf vreg vreg pmos_lvt nfin=2 l=40n m=10
* --- fine leg: degenerated transconductor and mirror (DR-3) ---
* Ngm: wide slvt, near weak inversion, Vgs small, so Rdeg sets the slope; 8 separate instances
Ngm0 dfine vctrl sfine vss nmos_slvt nfin=4 l=40n m=2
Ngm1 dfine vctrl sfine vss nmos_slvt nfin=4 l=40n m=2
Ngm2 dfine vctrl sfine vss nmos_slvt nfin=4 l=40n m=2
Ngm3 dfine vctrl sfine vss nmos_slvt nfin=4 l=40n m=2
Ngm4 dfine vctrl sfine vss nmos_slvt nfin=4 l=40n m=2
Ngm5 dfine vctrl sfine vss nmos_slvt nfin=4 l=40n m=2
Ngm6 dfine vctrl sfine vss nmos_slvt nfin=4 l=40n m=2
Ngm7 dfine vctrl sfine vss nmos_slvt nfin=4 l=40n m=2
Rdeg sfine vss {8k*rscale}   $ degeneration: slope ~ 1/(Rdeg + 1/gm) sets Kv/f; 8k takes back the rise of Kv/f that the doubled stage brings
* Npd: mirror diode on vreg, slvt for a low Vsg (keeps Ngm out of triode at vctrl = 0.45 V, ss); 6 separate instances
Npd0 dfine dfine vreg vreg pmos_slvt nfin=4 l=40n
Npd1 dfine dfine vreg vreg pmos_slvt nfin=4 l=40n
Npd2 dfine dfine vreg vreg pmos_slvt nfin=4 l=40n
Npd3 dfine dfine vreg vreg pmos_slvt nfin=4 l=40n
Npd4 dfine dfine vreg vreg pmos_slvt nfin=4 l=40n
Npd5 dfine dfine vreg vreg pmos_slvt nfin=4 l=40n
* Npm: x8 copy into vring beside the fixed leg, 12 separate instances of 4; no degeneration (no headroom at ss)
Npm0 vring dfine vreg vreg pmos_slvt nfin=4 l=40n m=4
Npm1 vring dfine vreg vreg pmos_slvt nfin=4 l=40n m=4
Npm2 vring dfine vreg vreg pmos_slvt nfin=4 l=40n m=4
Npm3 vring dfine vreg vreg pmos_slvt nfin=4 l=40n m=4
Npm4 vring dfine vreg vreg pmos_slvt nfin=4 l=40n m=4
Npm5 vring dfine vreg vreg pmos_slvt nfin=4 l=40n m=4
Npm6 vring dfine vreg vreg pmos_slvt nfin=4 l=40n m=4
Npm7 vring dfine vreg vreg pmos_slvt nfin=4 l=40n m=4
Npm8 vring dfine vreg vreg pmos_slvt nfin=4 l=40n m=4
Npm9 vring dfine vreg vreg pmos_slvt nfin=4 l=40n m=4
Npm10 vring dfine vreg vreg pmos_slvt nfin=4 l=40n m=4
Npm11 vring dfine vreg vreg pmos_slvt nfin=4 l=40n m=4
Cdec vring vss {1p*cscale}   $ holds vring through the cycle; with the ring's ~0.2 kOhm a pole near 1 GHz; to vss, the stages' own rail
* --- ring: stage k drives stage k+1, stage 3 closes on stage 1 (odd: each half-ring oscillates) ---
X1 outp outn r1p r1n vring vdd vss vco_stage
X2 r1p r1n r2p r2n vring vdd vss vco_stage
X3 r2p r2n outp outn vring vdd vss vco_stage
Cf1a r1p vss {8.8f*cscale}  $ fixed node cap: sets the fastest band with the doubled stage's and the off switches' load
Cf1b r1n vss {8.8f*cscale}  $ 5.2 fF under the single stage's 14 fF, which the second device set adds
Cf2a r2p vss {8.8f*cscale}
Cf2b r2n vss {8.8f*cscale}
Cf3a outp vss {6.8f*cscale} $ 2 fF less: the buffer input and its wire sit on outp/outn outside
Cf3b outn vss {6.8f*cscale}
* --- band bank on the six ring nodes ---
Xk1a r1p t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss vco_bank
Xk1b r1n t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss vco_bank
Xk2a r2p t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss vco_bank
Xk2b r2n t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss vco_bank
Xk3a outp t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss vco_bank
Xk3b outn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss vco_bank
* --- thermometer decoder: t_k = (code >= k); code = 4 hi + lo, hi = b3 b2, lo = b1 b0 ---
* H1 = hi>=1, H2 = hi>=2 = b3, H3 = hi>=3; L1..L3 likewise on lo. Complements first, then one gate a line:
* t(c) = H1 | Lc, t(4+c) = H2 | H1 Lc, t(8+c) = H3 | H2 Lc, t(12+c) = H3 Lc, t4 = H1, t8 = H2, t12 = H3.
Xh1 b3 b2 h1b vdd vss vco_nor2
Xh2 b3 h2b vdd vss vco_inv
Xh3 b3 b2 h3b vdd vss vco_nand2
Xl1 b1 b0 l1b vdd vss vco_nor2
Xl2 b1 l2b vdd vss vco_inv
Xl3 b1 b0 l3b vdd vss vco_nand2
Xt1 h1b l1b t1 vdd vss vco_nand2
Xt2 h1b l2b t2 vdd vss vco_nand2
Xt3 h1b l3b t3 vdd vss vco_nand2
Xt4 h1b t4 vdd vss vco_inv
Xt5 h1b l1b h2b t5 vdd vss vco_oai21
Xt6 h1b l2b h2b t6 vdd vss vco_oai21
Xt7 h1b l3b h2b t7 vdd vss vco_oai21
Xt8 h2b t8 vdd vss vco_inv
Xt9 h2b l1b h3b t9 vdd vss vco_oai21
Xt10 h2b l2b h3b t10 vdd vss vco_oai21
Xt11 h2b l3b h3b t11 vdd vss vco_oai21
Xt12 h3b t12 vdd vss vco_inv
Xt13 h3b l1b t13 vdd vss vco_nor2
Xt14 h3b l2b t14 vdd vss vco_nor2
Xt15 h3b l3b t15 vdd vss vco_nor2
* --- wire loads on the internal nets ---
Cw_vring vring vss {0.15f*wlscale*cscale}
Cw_pbr pbr vss {0.15f*wlscale*cscale}
Cw_pbf pbf vss {0.15f*wlscale*cscale}
Cw_holdb holdb vss {0.15f*wlscale*cscale}
Cw_dfine dfine vss {0.15f*wlscale*cscale}
Cw_sfine sfine vss {0.15f*wlscale*cscale}
Cw_r1p r1p vss {0.15f*wlscale*cscale}
Cw_r1n r1n vss {0.15f*wlscale*cscale}
Cw_r2p r2p vss {0.15f*wlscale*cscale}
Cw_r2n r2n vss {0.15f*wlscale*cscale}
Cw_h1b h1b vss {0.15f*wlscale*cscale}
Cw_h2b h2b vss {0.15f*wlscale*cscale}
Cw_h3b h3b vss {0.15f*wlscale*cscale}
Cw_l1b l1b vss {0.15f*wlscale*cscale}
Cw_l2b l2b vss {0.15f*wlscale*cscale}
Cw_l3b l3b vss {0.15f*wlscale*cscale}
Cw_t1 t1 vss {0.15f*wlscale*cscale}
Cw_t2 t2 vss {0.15f*wlscale*cscale}
Cw_t3 t3 vss {0.15f*wlscale*cscale}
Cw_t4 t4 vss {0.15f*wlscale*cscale}
Cw_t5 t5 vss {0.15f*wlscale*cscale}
Cw_t6 t6 vss {0.15f*wlscale*cscale}
Cw_t7 t7 vss {0.15f*wlscale*cscale}
Cw_t8 t8 vss {0.15f*wlscale*cscale}
Cw_t9 t9 vss {0.15f*wlscale*cscale}
Cw_t10 t10 vss {0.15f*wlscale*cscale}
Cw_t11 t11 vss {0.15f*wlscale*cscale}
Cw_t12 t12 vss {0.15f*wlscale*cscale}
Cw_t13 t13 vss {0.15f*wlscale*cscale}
Cw_t14 t14 vss {0.15f*wlscale*cscale}
Cw_t15 t15 vss {0.15f*wlscale*cscale}
.ends vco

* One pseudo-differential stage: oa = not ia, ob = not ib, with a latch between oa and ob. Every device is
* two instances of the single stage's size: twice the fins lower vring by ~60 mV at the same current, which
* the legs need under vreg (DR-35), and each half keeps its own offset, averaged.
.subckt vco_stage ia ib oa ob vring vdd vss
Nna0 oa ia vss vss nmos_rvt nfin=72 l=20n $ main inverter, rvt: nearer threshold at vring ~0.45 V, so vring moves less over corners (ss-ff 0.03 V, lvt 0.085 V) and f is nearer linear in I
Nna1 oa ia vss vss nmos_rvt nfin=72 l=20n
Npa0 oa ia vring vdd pmos_rvt nfin=88 l=20n $ 1.2x the NMOS fins: the kit's PMOS gives ~0.76x the NMOS current a fin (lvt, 0.45 V)
Npa1 oa ia vring vdd pmos_rvt nfin=88 l=20n
Nnb0 ob ib vss vss nmos_rvt nfin=72 l=20n
Nnb1 ob ib vss vss nmos_rvt nfin=72 l=20n
Npb0 ob ib vring vdd pmos_rvt nfin=88 l=20n
Npb1 ob ib vring vdd pmos_rvt nfin=88 l=20n
Nxna0 oa ob vss vss nmos_rvt nfin=22 l=20n $ cross-coupled pair, ~0.3 of the main: locks the halves in anti-phase, weak enough not to slow the stage
Nxna1 oa ob vss vss nmos_rvt nfin=22 l=20n
Nxpa0 oa ob vring vdd pmos_rvt nfin=22 l=20n
Nxpa1 oa ob vring vdd pmos_rvt nfin=22 l=20n
Nxnb0 ob oa vss vss nmos_rvt nfin=22 l=20n
Nxnb1 ob oa vss vss nmos_rvt nfin=22 l=20n
Nxpb0 ob oa vring vdd pmos_rvt nfin=22 l=20n
Nxpb1 ob oa vring vdd pmos_rvt nfin=22 l=20n
.ends vco_stage

* Graded bank on one ring node: unit k is C_k (fF) through a switch of about 4 fins per fF.
.subckt vco_bank n t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss
Cu1 n x1 {3.271f*cscale} $ unit 1: C0 (r - 1), C0 = 33.7 fF the code-0 node total, r = 1.097 (steps ~9 %); every unit and switch 1.113x the single stage's, as the doubled stage's node total is
Ns1 x1 t1 vss vss nmos_lvt nfin=12 l=20n $ switch: Ron*C_k small at 3 GHz; off, ~0.01 fF a fin
Cu2 n x2 {3.588f*cscale} $ each unit r times the last: equal log-f steps
Ns2 x2 t2 vss vss nmos_lvt nfin=13 l=20n
Cu3 n x3 {3.937f*cscale}
Ns3 x3 t3 vss vss nmos_lvt nfin=17 l=20n
Cu4 n x4 {4.318f*cscale}
Ns4 x4 t4 vss vss nmos_lvt nfin=18 l=20n
Cu5 n x5 {4.737f*cscale}
Ns5 x5 t5 vss vss nmos_lvt nfin=19 l=20n
Cu6 n x6 {5.197f*cscale}
Ns6 x6 t6 vss vss nmos_lvt nfin=20 l=20n
Cu7 n x7 {5.701f*cscale}
Ns7 x7 t7 vss vss nmos_lvt nfin=22 l=20n
Cu8 n x8 {6.254f*cscale}
Ns8 x8 t8 vss vss nmos_lvt nfin=26 l=20n
Cu9 n x9 {6.861f*cscale}
Ns9 x9 t9 vss vss nmos_lvt nfin=28 l=20n
Cu10 n x10 {7.526f*cscale}
Ns10 x10 t10 vss vss nmos_lvt nfin=31 l=20n
Cu11 n x11 {8.256f*cscale}
Ns11 x11 t11 vss vss nmos_lvt nfin=33 l=20n
Cu12 n x12 {9.056f*cscale}
Ns12 x12 t12 vss vss nmos_lvt nfin=37 l=20n
Cu13 n x13 {9.936f*cscale}
Ns13 x13 t13 vss vss nmos_lvt nfin=40 l=20n
Cu14 n x14 {10.900f*cscale}
Ns14 x14 t14 vss vss nmos_lvt nfin=43 l=20n
Cu15 n x15 {11.957f*cscale}
Ns15 x15 t15 vss vss nmos_lvt nfin=48 l=20n
Cw_x1 x1 vss {0.15f*wlscale*cscale}
Cw_x2 x2 vss {0.15f*wlscale*cscale}
Cw_x3 x3 vss {0.15f*wlscale*cscale}
Cw_x4 x4 vss {0.15f*wlscale*cscale}
Cw_x5 x5 vss {0.15f*wlscale*cscale}
Cw_x6 x6 vss {0.15f*wlscale*cscale}
Cw_x7 x7 vss {0.15f*wlscale*cscale}
Cw_x8 x8 vss {0.15f*wlscale*cscale}
Cw_x9 x9 vss {0.15f*wlscale*cscale}
Cw_x10 x10 vss {0.15f*wlscale*cscale}
Cw_x11 x11 vss {0.15f*wlscale*cscale}
Cw_x12 x12 vss {0.15f*wlscale*cscale}
Cw_x13 x13 vss {0.15f*wlscale*cscale}
Cw_x14 x14 vss {0.15f*wlscale*cscale}
Cw_x15 x15 vss {0.15f*wlscale*cscale}
.ends vco_bank

* Decoder gates: static, minimum size (they only hold the band code).
.subckt vco_inv a y vdd vss
Nn y a vss vss nmos_lvt nfin=2 l=20n $ static: minimum
Np y a vdd vdd pmos_lvt nfin=2 l=20n
.ends vco_inv
.subckt vco_nand2 a b y vdd vss
Nna y a m vss nmos_lvt nfin=2 l=20n $ static: minimum
Nnb m b vss vss nmos_lvt nfin=2 l=20n
Npa y a vdd vdd pmos_lvt nfin=2 l=20n
Npb y b vdd vdd pmos_lvt nfin=2 l=20n
Cw_m m vss {0.15f*wlscale*cscale}
.ends vco_nand2
.subckt vco_nor2 a b y vdd vss
Nna y a vss vss nmos_lvt nfin=2 l=20n $ static: minimum
Nnb y b vss vss nmos_lvt nfin=2 l=20n
Npa m a vdd vdd pmos_lvt nfin=2 l=20n
Npb y b m vdd pmos_lvt nfin=2 l=20n
Cw_m m vss {0.15f*wlscale*cscale}
.ends vco_nor2
* y = not((a1 or a2) and b)
.subckt vco_oai21 a1 a2 b y vdd vss
Nna1 y a1 m vss nmos_lvt nfin=2 l=20n $ static: minimum
Nna2 y a2 m vss nmos_lvt nfin=2 l=20n
Nnb m b vss vss nmos_lvt nfin=2 l=20n
Npa1 p a1 vdd vdd pmos_lvt nfin=2 l=20n
Npa2 y a2 p vdd pmos_lvt nfin=2 l=20n
Npb y b vdd vdd pmos_lvt nfin=2 l=20n
Cw_m m vss {0.15f*wlscale*cscale}
Cw_p p vss {0.15f*wlscale*cscale}
.ends vco_oai21
