* div23: Vaucher 2/3 divider cell in TSPC logic (ocaclk7's multi-modulus divider).
* Both registers clock on the rising edge of ci:  Q1+ = !(Q1 | S), S = p & M;  M+ = Q1 & mi, mo = M;
* co = !Q1 clocks the next cell. M samples mi on the edge where Q1 falls, the same edge that clocks
* the next cell, so mi holds and has a whole co period to settle.
* Each register is a TSPC flip-flop: stage 1 a static gate clocked in its pull-up (transparent while
* ci is low, its logic seeing only inputs that are quiet in that phase), stage 2 precharged while ci
* is low, stage 3 the output; Z = !D. The dynamic nodes still divide at 0.2 GHz at ss, 125 C.
.subckt div23 ci mi p mo co vdd vss
* --- Q1 register: D = Q1 | S, stage 1 a clocked NOR ------------------------------------------
* stage 1 pull-up is three PMOS in series, the clocked one next to x1 so that no stack node can
* share charge into x1 while ci is high; 3 fins each so the stack lifts x1 in < half a period
NP1S  p1a  s    vdd  vdd pmos_lvt nfin=3 l=20n
NP1Q  p1b  q1s  p1a  vdd pmos_lvt nfin=3 l=20n
NP1C  x1   ci   p1b  vdd pmos_lvt nfin=3 l=20n
* pull-down of x1: one fin each, x1 only drives one stage-2 gate
NN1Q  x1   q1s  vss  vss nmos_lvt nfin=1 l=20n
NN1S  x1   s    vss  vss nmos_lvt nfin=1 l=20n
* stage 2: precharge y1 while ci low; evaluate y1 = !x1 while ci high; 2 fins for speed
NP2C  y1   ci   vdd  vdd pmos_lvt nfin=2 l=20n
NN2X  y1   x1   n2   vss nmos_lvt nfin=2 l=20n
NN2C  n2   ci   vss  vss nmos_lvt nfin=2 l=20n
* stage 3: q1 = !y1 while ci high, floats while ci low; it drives only the co inverter
NP3Y  q1   y1   vdd  vdd pmos_lvt nfin=2 l=20n
NN3C  q1   ci   n3   vss nmos_lvt nfin=2 l=20n
NN3Y  n3   y1   vss  vss nmos_lvt nfin=2 l=20n
* co = !Q1: drives the next cell's eight clocked gates plus 0.5 fF of wire
NPCO  co   q1   vdd  vdd pmos_lvt nfin=2 l=20n
NNCO  co   q1   vss  vss nmos_lvt nfin=2 l=20n
* q1s = Q1, static: feeds both stage-1 gates, so their swings never couple into the floating q1
NPQS  q1s  co   vdd  vdd pmos_lvt nfin=1 l=20n
NNQS  q1s  co   vss  vss nmos_lvt nfin=1 l=20n
* keepers: at ff and 125 C a floating y1 or q1 leaks away within a long phase of a slow clock
* (doc/notes/div-keepers-ff-hot.md); l=80n, since at l=40n the fight cut fmax at ss, -40 C by a third
NKY1  y1   q1   vdd  vdd pmos_lvt nfin=1 l=80n
NKQP  q1   co   vdd  vdd pmos_lvt nfin=1 l=80n
NKQN  q1   co   vss  vss nmos_lvt nfin=1 l=80n
* --- M register: D = Q1 & mi, stage 1 a clocked NAND --------------------------------------------
* stage 1: xm = !(q1s & mi) while ci low, clocked PMOS next to xm (no charge sharing into xm
* while ci is high); 2 fins, M -> S -> x1 must settle within one ci period
NPMQ  pma  q1s  vdd  vdd pmos_lvt nfin=2 l=20n
NPMI  pma  mi   vdd  vdd pmos_lvt nfin=2 l=20n
NPMC  xm   ci   pma  vdd pmos_lvt nfin=2 l=20n
NNMQ  xm   q1s  nma  vss nmos_lvt nfin=2 l=20n
NNMI  nma  mi   vss  vss nmos_lvt nfin=2 l=20n
* stage 2: ym = !xm while ci high
NPM2  ym   ci   vdd  vdd pmos_lvt nfin=2 l=20n
NNM2X ym   xm   nm2  vss nmos_lvt nfin=2 l=20n
NNM2C nm2  ci   vss  vss nmos_lvt nfin=2 l=20n
* keeper of ym while ci is high, as NKY1
NKYM  ym   mb   vdd  vdd pmos_lvt nfin=1 l=80n
* stage 3: mb = !ym = !M; drives the mo inverter and the S gate only, 1 fin is enough
NPM3  mb   ym   vdd  vdd pmos_lvt nfin=1 l=20n
NNM3C mb   ci   nm3  vss nmos_lvt nfin=1 l=20n
NNM3Y nm3  ym   vss  vss nmos_lvt nfin=1 l=20n
* mo = M: drives the previous cell's M stage 1 (4 fins of gate) plus 0.5 fF of wire
NPMO  mo   mb   vdd  vdd pmos_lvt nfin=2 l=20n
NNMO  mo   mb   vss  vss nmos_lvt nfin=2 l=20n
* --- S = p & M = !(pb | mb): settles within a period after M; 2-fin series PMOS, 1-fin NMOS ----
NPSP  psa  pb   vdd  vdd pmos_lvt nfin=2 l=20n
NPSM  s    mb   psa  vdd pmos_lvt nfin=2 l=20n
NNSP  s    pb   vss  vss nmos_lvt nfin=1 l=20n
NNSM  s    mb   vss  vss nmos_lvt nfin=1 l=20n
* pb = !p: static program bit, minimum devices
NPPB  pb   p    vdd  vdd pmos_lvt nfin=1 l=20n
NNPB  pb   p    vss  vss nmos_lvt nfin=1 l=20n
* --- wire loads on every internal net ----------------------------------------------------------
Cw_p1a p1a vss {0.15f*wlscale*cscale}
Cw_p1b p1b vss {0.15f*wlscale*cscale}
Cw_x1  x1  vss {0.15f*wlscale*cscale}
Cw_y1  y1  vss {0.15f*wlscale*cscale}
Cw_n2  n2  vss {0.15f*wlscale*cscale}
Cw_q1  q1  vss {0.15f*wlscale*cscale}
Cw_q1s q1s vss {0.15f*wlscale*cscale}
Cw_n3  n3  vss {0.15f*wlscale*cscale}
Cw_pma pma vss {0.15f*wlscale*cscale}
Cw_xm  xm  vss {0.15f*wlscale*cscale}
Cw_nma nma vss {0.15f*wlscale*cscale}
Cw_ym  ym  vss {0.15f*wlscale*cscale}
Cw_nm2 nm2 vss {0.15f*wlscale*cscale}
Cw_mb  mb  vss {0.15f*wlscale*cscale}
Cw_nm3 nm3 vss {0.15f*wlscale*cscale}
Cw_psa psa vss {0.15f*wlscale*cscale}
Cw_s   s   vss {0.15f*wlscale*cscale}
Cw_pb  pb  vss {0.15f*wlscale*cscale}
.ends div23
