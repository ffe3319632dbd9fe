* clkdly: clk_out's delay, a copy of div2's clock-to-half path (the t flop's slave and output).
* tb falls through the slave gate onto a pull-down stack on the rising clk edge, as div2's tb falls
* onto tab; a pull-up on the falling edge stands in for div2's next toggle.
.subckt clkdly clk out vdd vss

* local clock, as div2's
Nckp clkb clk vdd vdd pmos_lvt nfin=2 l=20n
Nckn clkb clk vss vss nmos_lvt nfin=2 l=20n
* the other gates on div2's clkb, two flops' worth of clocked devices
Nclp1 vdd clkb vdd vdd pmos_lvt nfin=5 l=20n
Ncln1 vss clkb vss vss nmos_lvt nfin=5 l=20n

* tab held low as div2's tab before a rising half, by a copy of its gate
Ntgp1 tab vdd vdd vdd pmos_lvt nfin=2 l=20n
Ntgp2 tab vdd vdd vdd pmos_lvt nfin=2 l=20n
Ntgn1 tab vdd tg vss nmos_lvt nfin=2 l=20n
Ntgn2 tg vdd vss vss nmos_lvt nfin=2 l=20n
* the master's feedback gates on tab
Ntfp tfa tab vdd vdd pmos_lvt nfin=1 l=20n
Ntfn tfa tab vss vss nmos_lvt nfin=1 l=20n

* slave gate, as div2's
Ntsn tab clk tb vss nmos_lvt nfin=2 l=20n
Ntsp tab clkb tb vdd pmos_lvt nfin=2 l=20n
* tb's loads: the slave's nor and feedback, as div2's
Nthp1 th tb vdd vdd pmos_lvt nfin=1 l=20n
Nthp2 tq vss th vdd pmos_lvt nfin=1 l=20n
Nthn1 tq tb vss vss nmos_lvt nfin=1 l=20n
Nthn2 tq vss vss vss nmos_lvt nfin=1 l=20n
Ntkp1 tk1 tq vdd vdd pmos_lvt nfin=1 l=20n
Ntkp2 tb clk tk1 vdd pmos_lvt nfin=1 l=20n
Ntkn1 tb clkb tk2 vss nmos_lvt nfin=1 l=20n
Ntkn2 tk2 tq vss vss nmos_lvt nfin=1 l=20n
* pull-up of tb while clk is low: one slvt fin, between one lvt fin (clk_out duty +1.6 % at tt,
* 5 GHz) and two (-2.5 %): 50.1 % at tt and 50.2 % at ss from the half bench's clock
Nup tb clk vdd vdd pmos_slvt nfin=1 l=20n

* output, as div2's
Nop out tb vdd vdd pmos_lvt nfin=2 l=20n
Non out tb vss vss nmos_lvt nfin=2 l=20n

* wire loads
Cw_clkb clkb vss {0.15f*wlscale*cscale}
Cw_tab tab vss {0.15f*wlscale*cscale}
Cw_tg tg vss {0.15f*wlscale*cscale}
Cw_tfa tfa vss {0.15f*wlscale*cscale}
Cw_tb tb vss {0.15f*wlscale*cscale}
Cw_th th vss {0.15f*wlscale*cscale}
Cw_tq tq vss {0.15f*wlscale*cscale}
Cw_tk1 tk1 vss {0.15f*wlscale*cscale}
Cw_tk2 tk2 vss {0.15f*wlscale*cscale}
.ends clkdly
