* halfbuf: two inverters into a 20 fF clock tree; one drives clk_half, an identical one clk_out.
.subckt halfbuf in out vdd vss
* 8 fins: fan-out 4 from div2's 2-fin output
Nap mid in vdd vdd pmos_lvt nfin=8 l=20n
Nan mid in vss vss nmos_lvt nfin=8 l=20n
* 32/34 fins: 22 fF of tree and wire; P:N 1.05 as in clkbuf's last stage
Nbp out mid vdd vdd pmos_lvt nfin=34 l=20n
Nbn out mid vss vss nmos_lvt nfin=32 l=20n
Cw_mid mid vss {0.15f*wlscale*cscale}
.ends halfbuf
