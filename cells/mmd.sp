* mmd: ocaclk7's multi-modulus divider, four div23 cells with range extension and a retimed output.
* A level above the leaves: .include it after cells/div23.sp.
*   ext = 0: cell 3 bypassed (mi of cell 2 held high), N = 8 + 4*p2 + 2*p1 + p0       (8..15)
*   ext = 1: four cells,                                N = 16 + 8*p3 + 4*p2 + 2*p1 + p0 (16..31)
* fb is cell 0's mo retimed by two TSPC flip-flops on clk and widened to two clk periods, so its
* edge is one clock-to-output delay after a clk edge, not the chain's accumulated delay.
.subckt mmd clk p0 p1 p2 p3 ext fb vdd vss
* --- the chain: ci, mi, p, mo, co -------------------------------------------------------------
xc0 clk mi0 p0 mo0 c1 vdd vss div23
xc1 c1  mi1 p1 mi0 c2 vdd vss div23
xc2 c2  mi2 p2 mi1 c3 vdd vss div23
* last cell: its mi held high, so it asks for a swallow once per its own output cycle
xc3 c3  vdd p3 mo3 c4 vdd vss div23
* --- range extension: mi2 = mo3 | !ext = !(!mo3 & ext); runs at clk/8, minimum devices ----------
NPE1  mo3b mo3  vdd  vdd pmos_lvt nfin=1 l=20n
NNE1  mo3b mo3  vss  vss nmos_lvt nfin=1 l=20n
NPE2  mi2  mo3b vdd  vdd pmos_lvt nfin=1 l=20n
NPE3  mi2  ext  vdd  vdd pmos_lvt nfin=1 l=20n
NNE2  mi2  mo3b ne1  vss nmos_lvt nfin=1 l=20n
NNE3  ne1  ext  vss  vss nmos_lvt nfin=1 l=20n
* --- retiming: mo0b = !mo0, static, feeds both flip-flops (1 fin: one period of slack) ------------
NPR0  mo0b mo0  vdd  vdd pmos_lvt nfin=1 l=20n
NNR0  mo0b mo0  vss  vss nmos_lvt nfin=1 l=20n
* flip-flop A: D = mo0 (stage 1 a clocked inverter on mo0b, so za = A); clocked PMOS next to xa
NPA1  pa1  mo0b vdd  vdd pmos_lvt nfin=2 l=20n
NPA1C xa   clk  pa1  vdd pmos_lvt nfin=2 l=20n
NNA1  xa   mo0b vss  vss nmos_lvt nfin=1 l=20n
* stage 2 precharged while clk low, 1-2 fins: the flop has a full clk period to settle
NPA2  ya   clk  vdd  vdd pmos_lvt nfin=1 l=20n
NNA2X ya   xa   na2  vss nmos_lvt nfin=2 l=20n
NNA2C na2  clk  vss  vss nmos_lvt nfin=2 l=20n
NPA3  za   ya   vdd  vdd pmos_lvt nfin=1 l=20n
NNA3C za   clk  na3  vss nmos_lvt nfin=1 l=20n
NNA3Y na3  ya   vss  vss nmos_lvt nfin=1 l=20n
* ab = !A, static (the dynamic za must not see the swing of flip-flop F's stage 1)
NPAB  ab   za   vdd  vdd pmos_lvt nfin=1 l=20n
NNAB  ab   za   vss  vss nmos_lvt nfin=1 l=20n
* flip-flop F: D = mo0 | A, stage 1 a clocked NAND of mo0b and ab, so zf = D
NPF1M pf1  mo0b vdd  vdd pmos_lvt nfin=2 l=20n
NPF1A pf1  ab   vdd  vdd pmos_lvt nfin=2 l=20n
NPF1C xf   clk  pf1  vdd pmos_lvt nfin=2 l=20n
NNF1M xf   mo0b nf1  vss nmos_lvt nfin=2 l=20n
NNF1A nf1  ab   vss  vss nmos_lvt nfin=2 l=20n
NPF2  yf   clk  vdd  vdd pmos_lvt nfin=1 l=20n
NNF2X yf   xf   nf2  vss nmos_lvt nfin=2 l=20n
NNF2C nf2  clk  vss  vss nmos_lvt nfin=2 l=20n
* stage 3 of F: 2 fins, its edge is the one the PFD sees
NPF3  zf   yf   vdd  vdd pmos_lvt nfin=2 l=20n
NNF3C zf   clk  nf3  vss nmos_lvt nfin=2 l=20n
NNF3Y nf3  yf   vss  vss nmos_lvt nfin=2 l=20n
* output buffer: zf -> fbb -> fb, 2 fins into the PFD's receiver and 0.5 fF of wire
NPO1  fbb  zf   vdd  vdd pmos_lvt nfin=1 l=20n
NNO1  fbb  zf   vss  vss nmos_lvt nfin=1 l=20n
NPO2  fb   fbb  vdd  vdd pmos_lvt nfin=2 l=20n
NNO2  fb   fbb  vss  vss nmos_lvt nfin=2 l=20n
* --- wire loads: 0.5 fF between cells, 0.15 fF on every other internal net ------------------------
Cw_c1   c1   vss {0.5f*wlscale*cscale}
Cw_c2   c2   vss {0.5f*wlscale*cscale}
Cw_c3   c3   vss {0.5f*wlscale*cscale}
Cw_mi0  mi0  vss {0.5f*wlscale*cscale}
Cw_mi1  mi1  vss {0.5f*wlscale*cscale}
Cw_mi2  mi2  vss {0.5f*wlscale*cscale}
Cw_mo3  mo3  vss {0.5f*wlscale*cscale}
Cw_mo0  mo0  vss {0.5f*wlscale*cscale}
Cw_c4   c4   vss {0.15f*wlscale*cscale}
Cw_mo3b mo3b vss {0.15f*wlscale*cscale}
Cw_ne1  ne1  vss {0.15f*wlscale*cscale}
Cw_mo0b mo0b vss {0.15f*wlscale*cscale}
Cw_pa1  pa1  vss {0.15f*wlscale*cscale}
Cw_xa   xa   vss {0.15f*wlscale*cscale}
Cw_ya   ya   vss {0.15f*wlscale*cscale}
Cw_na2  na2  vss {0.15f*wlscale*cscale}
Cw_za   za   vss {0.15f*wlscale*cscale}
Cw_na3  na3  vss {0.15f*wlscale*cscale}
Cw_ab   ab   vss {0.15f*wlscale*cscale}
Cw_pf1  pf1  vss {0.15f*wlscale*cscale}
Cw_xf   xf   vss {0.15f*wlscale*cscale}
Cw_nf1  nf1  vss {0.15f*wlscale*cscale}
Cw_yf   yf   vss {0.15f*wlscale*cscale}
Cw_nf2  nf2  vss {0.15f*wlscale*cscale}
Cw_zf   zf   vss {0.15f*wlscale*cscale}
Cw_nf3  nf3  vss {0.15f*wlscale*cscale}
Cw_fbb  fbb  vss {0.15f*wlscale*cscale}
.ends mmd
