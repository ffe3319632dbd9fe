* div2: half-rate divider for clk_half, static master-slave flops on clk.
* en is retimed by two flops (r1, r2) and gates the toggle flop t, whose D is en_r2 & !q, so half
* moves only on rising clk edges and parks low when en falls. The flops are cleared only after en
* has been low for about 3 ns at tt (Rd, Cd), so a running clock parks half first and no pulse is
* cut; with the ring stopped the clear still brings half low.
.subckt div2 clk en half vdd vss

* local clock
* clkb drives the t flop's slave transmission gate, so 2 fins
Nckp clkb clk vdd vdd pmos_lvt nfin=2 l=20n
Nckn clkb clk vss vss nmos_lvt nfin=2 l=20n

* delayed clear
* Rd Cd 4 ns at tt: the clear waits out three clk periods at the slowest band
Rd en ens {800k*rscale}
Cd ens vss {5f*cscale}
Neip enb en vdd vdd pmos_lvt nfin=1 l=20n
Nein enb en vss vss nmos_lvt nfin=1 l=20n
* ens set within tens of ps when en rises, so a short en high still delays the next clear
Nesu ens enb vdd vdd pmos_lvt nfin=1 l=20n
* ens ramps slowly, so the least devices keep the crossing current small
Nesp ensb ens vdd vdd pmos_lvt nfin=1 l=20n
Nesn ensb ens vss vss nmos_lvt nfin=1 l=20n
Ncp1 clrb enb vdd vdd pmos_lvt nfin=1 l=20n
Ncp2 clrb ensb vdd vdd pmos_lvt nfin=1 l=20n
Ncn1 clrb enb nc1 vss nmos_lvt nfin=1 l=20n
Ncn2 nc1 ensb vss vss nmos_lvt nfin=1 l=20n
Nclp clr clrb vdd vdd pmos_lvt nfin=1 l=20n
Ncln clr clrb vss vss nmos_lvt nfin=1 l=20n

* retiming flop r1, D = en
* r1 and r2 are not speed paths: 1 fin throughout
Nr1tn en clkb r1a vss nmos_lvt nfin=1 l=20n
Nr1tp en clk r1a vdd pmos_lvt nfin=1 l=20n
Nr1gp1 r1ab r1a vdd vdd pmos_lvt nfin=1 l=20n
Nr1gp2 r1ab clrb vdd vdd pmos_lvt nfin=1 l=20n
Nr1gn1 r1ab r1a r1g vss nmos_lvt nfin=1 l=20n
Nr1gn2 r1g clrb vss vss nmos_lvt nfin=1 l=20n
Nr1fp1 r1f1 r1ab vdd vdd pmos_lvt nfin=1 l=20n
Nr1fp2 r1a clkb r1f1 vdd pmos_lvt nfin=1 l=20n
Nr1fn1 r1a clk r1f2 vss nmos_lvt nfin=1 l=20n
Nr1fn2 r1f2 r1ab vss vss nmos_lvt nfin=1 l=20n
Nr1sn r1ab clk r1b vss nmos_lvt nfin=1 l=20n
Nr1sp r1ab clkb r1b vdd pmos_lvt nfin=1 l=20n
Nr1hp1 r1h r1b vdd vdd pmos_lvt nfin=1 l=20n
Nr1hp2 r1q clr r1h vdd pmos_lvt nfin=1 l=20n
Nr1hn1 r1q r1b vss vss nmos_lvt nfin=1 l=20n
Nr1hn2 r1q clr vss vss nmos_lvt nfin=1 l=20n
Nr1kp1 r1k1 r1q vdd vdd pmos_lvt nfin=1 l=20n
Nr1kp2 r1b clk r1k1 vdd pmos_lvt nfin=1 l=20n
Nr1kn1 r1b clkb r1k2 vss nmos_lvt nfin=1 l=20n
Nr1kn2 r1k2 r1q vss vss nmos_lvt nfin=1 l=20n

* retiming flop r2, D = r1q
Nr2tn r1q clkb r2a vss nmos_lvt nfin=1 l=20n
Nr2tp r1q clk r2a vdd pmos_lvt nfin=1 l=20n
Nr2gp1 r2ab r2a vdd vdd pmos_lvt nfin=1 l=20n
Nr2gp2 r2ab clrb vdd vdd pmos_lvt nfin=1 l=20n
Nr2gn1 r2ab r2a r2g vss nmos_lvt nfin=1 l=20n
Nr2gn2 r2g clrb vss vss nmos_lvt nfin=1 l=20n
Nr2fp1 r2f1 r2ab vdd vdd pmos_lvt nfin=1 l=20n
Nr2fp2 r2a clkb r2f1 vdd pmos_lvt nfin=1 l=20n
Nr2fn1 r2a clk r2f2 vss nmos_lvt nfin=1 l=20n
Nr2fn2 r2f2 r2ab vss vss nmos_lvt nfin=1 l=20n
Nr2sn r2ab clk r2b vss nmos_lvt nfin=1 l=20n
Nr2sp r2ab clkb r2b vdd pmos_lvt nfin=1 l=20n
Nr2hp1 r2h r2b vdd vdd pmos_lvt nfin=1 l=20n
Nr2hp2 r2q clr r2h vdd pmos_lvt nfin=1 l=20n
Nr2hn1 r2q r2b vss vss nmos_lvt nfin=1 l=20n
Nr2hn2 r2q clr vss vss nmos_lvt nfin=1 l=20n
Nr2kp1 r2k1 r2q vdd vdd pmos_lvt nfin=1 l=20n
Nr2kp2 r2b clk r2k1 vdd pmos_lvt nfin=1 l=20n
Nr2kn1 r2b clkb r2k2 vss nmos_lvt nfin=1 l=20n
Nr2kn2 r2k2 r2q vss vss nmos_lvt nfin=1 l=20n

* toggle input, td = r2q & !tq = !(tq | r2b); r2b is !r2q once r2 has settled
Ndp1 tdp r2b vdd vdd pmos_lvt nfin=1 l=20n
Ndp2 td tq tdp vdd pmos_lvt nfin=1 l=20n
Ndn1 td r2b vss vss nmos_lvt nfin=1 l=20n
Ndn2 td tq vss vss nmos_lvt nfin=1 l=20n

* toggle flop t, master: transparent while clk is low
Nttn td clkb ta vss nmos_lvt nfin=1 l=20n
Nttp td clk ta vdd pmos_lvt nfin=1 l=20n
* tab discharges tb through the slave gate on the clk edge, so its stack is 2 fins
Ntgp1 tab ta vdd vdd pmos_lvt nfin=2 l=20n
Ntgp2 tab clrb vdd vdd pmos_lvt nfin=2 l=20n
Ntgn1 tab ta tg vss nmos_lvt nfin=2 l=20n
Ntgn2 tg clrb vss vss nmos_lvt nfin=2 l=20n
Ntfp1 tf1 tab vdd vdd pmos_lvt nfin=1 l=20n
Ntfp2 ta clkb tf1 vdd pmos_lvt nfin=1 l=20n
Ntfn1 ta clk tf2 vss nmos_lvt nfin=1 l=20n
Ntfn2 tf2 tab vss vss nmos_lvt nfin=1 l=20n

* toggle flop t, slave: transparent while clk is high; clk to half is the matched path (clkdly)
* 2 fins: the slave gate sets half's delay from clk
Ntsn tab clk tb vss nmos_lvt nfin=2 l=20n
Ntsp tab clkb tb vdd pmos_lvt nfin=2 l=20n
Nthp1 th tb vdd vdd pmos_lvt nfin=1 l=20n
Nthp2 tq clr th vdd pmos_lvt nfin=1 l=20n
Nthn1 tq tb vss vss nmos_lvt nfin=1 l=20n
Nthn2 tq clr vss vss nmos_lvt nfin=1 l=20n
Ntkp1 tk1 tq vdd vdd pmos_lvt nfin=1 l=20n
Ntkp2 tb clk tk1 vdd pmos_lvt nfin=1 l=20n
Ntkn1 tb clkb tk2 vss nmos_lvt nfin=1 l=20n
Ntkn2 tk2 tq vss vss nmos_lvt nfin=1 l=20n

* output, half = !tb, into halfbuf's first stage
Nop half tb vdd vdd pmos_lvt nfin=2 l=20n
Non half tb vss vss nmos_lvt nfin=2 l=20n

* wire loads
Cw_clkb clkb vss {0.15f*wlscale*cscale}
Cw_ens ens vss {0.15f*wlscale*cscale}
Cw_enb enb vss {0.15f*wlscale*cscale}
Cw_ensb ensb vss {0.15f*wlscale*cscale}
Cw_nc1 nc1 vss {0.15f*wlscale*cscale}
Cw_clrb clrb vss {0.15f*wlscale*cscale}
Cw_clr clr vss {0.15f*wlscale*cscale}
Cw_r1a r1a vss {0.15f*wlscale*cscale}
Cw_r1ab r1ab vss {0.15f*wlscale*cscale}
Cw_r1g r1g vss {0.15f*wlscale*cscale}
Cw_r1f1 r1f1 vss {0.15f*wlscale*cscale}
Cw_r1f2 r1f2 vss {0.15f*wlscale*cscale}
Cw_r1b r1b vss {0.15f*wlscale*cscale}
Cw_r1h r1h vss {0.15f*wlscale*cscale}
Cw_r1q r1q vss {0.15f*wlscale*cscale}
Cw_r1k1 r1k1 vss {0.15f*wlscale*cscale}
Cw_r1k2 r1k2 vss {0.15f*wlscale*cscale}
Cw_r2a r2a vss {0.15f*wlscale*cscale}
Cw_r2ab r2ab vss {0.15f*wlscale*cscale}
Cw_r2g r2g vss {0.15f*wlscale*cscale}
Cw_r2f1 r2f1 vss {0.15f*wlscale*cscale}
Cw_r2f2 r2f2 vss {0.15f*wlscale*cscale}
Cw_r2b r2b vss {0.15f*wlscale*cscale}
Cw_r2h r2h vss {0.15f*wlscale*cscale}
Cw_r2q r2q vss {0.15f*wlscale*cscale}
Cw_r2k1 r2k1 vss {0.15f*wlscale*cscale}
Cw_r2k2 r2k2 vss {0.15f*wlscale*cscale}
Cw_tdp tdp vss {0.15f*wlscale*cscale}
Cw_td td vss {0.15f*wlscale*cscale}
Cw_ta ta vss {0.15f*wlscale*cscale}
Cw_tab tab vss {0.15f*wlscale*cscale}
Cw_tg tg vss {0.15f*wlscale*cscale}
Cw_tf1 tf1 vss {0.15f*wlscale*cscale}
Cw_tf2 tf2 vss {0.15f*wlscale*cscale}
Cw_tb tb vss {0.15f*wlscale*cscale}
Cw_th th vss {0.15f*wlscale*cscale}
Cw_tq tq vss {0.15f*wlscale*cscale}
Cw_tk1 tk1 vss {0.15f*wlscale*cscale}
Cw_tk2 tk2 vss {0.15f*wlscale*cscale}
.ends div2
