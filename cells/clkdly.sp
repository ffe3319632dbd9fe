* clkdly: clk_out's delay, a copy of div2's clock-to-half path (the t flop's slave and output).
* tb falls through the slave gate onto a pull-down stack on the rising clk edge, as div2's tb falls
* onto tab, and is pulled up while clk is low. The keeper's nmos leg is held off, so tb is driven
* on both edges and no device wins a ratio against another (doc/notes/clkdly-ratioed-fall.md).
.subckt clkdly clk out vdd vss

* local clock, as div2's
Nckp clkb clk vdd vdd pmos_lvt nfin=2 l=20n
Nckn clkb clk vss vss nmos_lvt nfin=2 l=20n
* the other gates on div2's clkb, two flops' worth of clocked devices
Nclp1 vdd clkb vdd vdd pmos_lvt nfin=5 l=20n
Ncln1 vss clkb vss vss nmos_lvt nfin=5 l=20n

* tab held low as div2's tab before a rising half, by a copy of its gate
* the nand's two pull-ups as one off device: the same drain load on tab
Ntgp tab vdd vdd vdd pmos_lvt nfin=4 l=20n
Ntgn1 tab vdd tg vss nmos_lvt nfin=2 l=20n
Ntgn2 tg vdd vss vss nmos_lvt nfin=2 l=20n
* the master's feedback gates on tab
Ntfp tfa tab vdd vdd pmos_lvt nfin=1 l=20n
Ntfn tfa tab vss vss nmos_lvt nfin=1 l=20n

* slave gate, as div2's
Ntsn tab clk tb vss nmos_lvt nfin=2 l=20n
Ntsp tab clkb tb vdd pmos_lvt nfin=2 l=20n
* tb's loads: the slave's nor and keeper, as div2's
Nthp1 th tb vdd vdd pmos_lvt nfin=1 l=20n
Nthp2 tq vss th vdd pmos_lvt nfin=1 l=20n
Nthn1 tq tb vss vss nmos_lvt nfin=1 l=20n
Nthn2 tq vss vss vss nmos_lvt nfin=1 l=20n
Ntkp1 tk1 tq vdd vdd pmos_lvt nfin=1 l=20n
Ntkp2 tb clk tk1 vdd pmos_lvt nfin=1 l=20n
* the keeper's nmos leg, off: its drain and clkb gate stay as div2's, but it never holds tb low
* against the pull-up
Ntkn1 tb clkb tk2 vss nmos_lvt nfin=1 l=20n
Ntkn2 tk2 vss vss vss nmos_lvt nfin=1 l=20n

* pull-up of tb while clk is low, unopposed
* 1 lvt fin and a 4-fin series device: clk_out's duty -0.02 / -0.21 / +0.07 % against clk_local's
* at tt / ss / ff (the half bench's 5 GHz clock); with no series device the fall came 1.5 ps early
Nup tb clk tu vdd pmos_lvt nfin=1 l=20n
Nus tu vss vdd vdd pmos_lvt nfin=4 l=20n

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
Cw_tu tu vss {0.15f*wlscale*cscale}
.ends clkdly
