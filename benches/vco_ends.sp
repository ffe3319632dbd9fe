* vco_ends: the ring's two range ends from the transistor bias, for the crossings kept as rows
* The bias runs only to its operating point: its nbias and vref are then copied onto the sources that
* feed the ring and its regulator (over a few ns the ring sees the bias's operating point through its
* 1.5 us filter). The slowest
* band is timed at vctrl = 0.20 V and the fastest at 0.45 V, four periods from 2.5 ns on: the operating
* point leaves vring some 30 mV above its running level, and it settles on Cdec with tau 0.22..0.35 ns.
* A ring whose timed periods still spread by more than 0.08 % prints no figure.
vsup vdd 0 {vdd}
xbias vdd 0 pbias_b nbias_b vref_b vdd 0 bias
Cnb nbias_b 0 10f
vnb nbias 0 0.31
vrf vref 0 0.44
xreg vdd vref vreg vdd 0 vreg
vvc vctrl 0 0.2
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vb3 b3 0 {vdd}
xvco vctrl b0 b1 b2 b3 0 nbias vreg outp outn vdd 0 vco
xbuf outp outn clk_local vdd 0 clkbuf
Cwp outp 0 {0.5f*wlscale*cscale}
Cwn outn 0 {0.5f*wlscale*cscale}
* clkbuf into div2's and clkdly's clock pins as one capacitor (benches/outstage.py, ring_load)
Cw_clk_local clk_local 0 {0.5f*wlscale*cscale}
Cstage clk_local 0 1.1f
* each ring starts inside its cycle (as benches/ring.py starts it): its six nodes where a running ring has
* them as outp - outn rises through zero (vring ~0.40 V), and every bank unit's switch node at its ring
* node's level, so an off unit's capacitor starts uncharged as it runs (from 0 V it pumps up over ns)
.ic v(outp)=0.18 v(outn)=0.22 v(xvco.r1p)=0.40 v(xvco.r1n)=0.0 v(xvco.r2p)=0.0 v(xvco.r2n)=0.40 v(xvco.xk1a.x1)=0.40 v(xvco.xk1a.x2)=0.40
.ic v(xvco.xk1a.x3)=0.40 v(xvco.xk1a.x4)=0.40 v(xvco.xk1a.x5)=0.40 v(xvco.xk1a.x6)=0.40 v(xvco.xk1a.x7)=0.40 v(xvco.xk1a.x8)=0.40 v(xvco.xk1a.x9)=0.40 v(xvco.xk1a.x10)=0.40
.ic v(xvco.xk1a.x11)=0.40 v(xvco.xk1a.x12)=0.40 v(xvco.xk1a.x13)=0.40 v(xvco.xk1a.x14)=0.40 v(xvco.xk1a.x15)=0.40 v(xvco.xk1b.x1)=0.0 v(xvco.xk1b.x2)=0.0 v(xvco.xk1b.x3)=0.0
.ic v(xvco.xk1b.x4)=0.0 v(xvco.xk1b.x5)=0.0 v(xvco.xk1b.x6)=0.0 v(xvco.xk1b.x7)=0.0 v(xvco.xk1b.x8)=0.0 v(xvco.xk1b.x9)=0.0 v(xvco.xk1b.x10)=0.0 v(xvco.xk1b.x11)=0.0
.ic v(xvco.xk1b.x12)=0.0 v(xvco.xk1b.x13)=0.0 v(xvco.xk1b.x14)=0.0 v(xvco.xk1b.x15)=0.0 v(xvco.xk2a.x1)=0.0 v(xvco.xk2a.x2)=0.0 v(xvco.xk2a.x3)=0.0 v(xvco.xk2a.x4)=0.0
.ic v(xvco.xk2a.x5)=0.0 v(xvco.xk2a.x6)=0.0 v(xvco.xk2a.x7)=0.0 v(xvco.xk2a.x8)=0.0 v(xvco.xk2a.x9)=0.0 v(xvco.xk2a.x10)=0.0 v(xvco.xk2a.x11)=0.0 v(xvco.xk2a.x12)=0.0
.ic v(xvco.xk2a.x13)=0.0 v(xvco.xk2a.x14)=0.0 v(xvco.xk2a.x15)=0.0 v(xvco.xk2b.x1)=0.40 v(xvco.xk2b.x2)=0.40 v(xvco.xk2b.x3)=0.40 v(xvco.xk2b.x4)=0.40 v(xvco.xk2b.x5)=0.40
.ic v(xvco.xk2b.x6)=0.40 v(xvco.xk2b.x7)=0.40 v(xvco.xk2b.x8)=0.40 v(xvco.xk2b.x9)=0.40 v(xvco.xk2b.x10)=0.40 v(xvco.xk2b.x11)=0.40 v(xvco.xk2b.x12)=0.40 v(xvco.xk2b.x13)=0.40
.ic v(xvco.xk2b.x14)=0.40 v(xvco.xk2b.x15)=0.40 v(xvco.xk3a.x1)=0.18 v(xvco.xk3a.x2)=0.18 v(xvco.xk3a.x3)=0.18 v(xvco.xk3a.x4)=0.18 v(xvco.xk3a.x5)=0.18 v(xvco.xk3a.x6)=0.18
.ic v(xvco.xk3a.x7)=0.18 v(xvco.xk3a.x8)=0.18 v(xvco.xk3a.x9)=0.18 v(xvco.xk3a.x10)=0.18 v(xvco.xk3a.x11)=0.18 v(xvco.xk3a.x12)=0.18 v(xvco.xk3a.x13)=0.18 v(xvco.xk3a.x14)=0.18
.ic v(xvco.xk3a.x15)=0.18 v(xvco.xk3b.x1)=0.22 v(xvco.xk3b.x2)=0.22 v(xvco.xk3b.x3)=0.22 v(xvco.xk3b.x4)=0.22 v(xvco.xk3b.x5)=0.22 v(xvco.xk3b.x6)=0.22 v(xvco.xk3b.x7)=0.22
.ic v(xvco.xk3b.x8)=0.22 v(xvco.xk3b.x9)=0.22 v(xvco.xk3b.x10)=0.22 v(xvco.xk3b.x11)=0.22 v(xvco.xk3b.x12)=0.22 v(xvco.xk3b.x13)=0.22 v(xvco.xk3b.x14)=0.22 v(xvco.xk3b.x15)=0.22
* 1 GOhm from every node: the ring's balanced DC point needs it at ff (doc/notes/vco-dc-point.md)
.options rshunt=1e9 method=trap chgtol=1e-18
.control
set num_threads=1
op
let vnbias = v(nbias_b)
let vvref = v(vref_b)
alter vnb dc = $&vnbias
alter vrf dc = $&vvref
* each figure is kept in a variable: a vector lives only in the plot that made it
let nbias_mv = vnbias*1e3
set nbias_mv = "$&nbias_mv"
let vref_mv = vvref*1e3
set vref_mv = "$&vref_mv"
* slowest band (code 15) at the window's bottom: 8 ns after the settling hold 6 periods down to 0.75 GHz
tran 2p 10.5n 0 2p
let vd = v(outp) - v(outn)
meas tran ta when vd=0 rise=1 td=2.5n
meas tran ta2 when vd=0 rise=2 td=2.5n
meas tran ta3 when vd=0 rise=3 td=2.5n
meas tran ta4 when vd=0 rise=4 td=2.5n
meas tran tb when vd=0 rise=5 td=2.5n
let periods = vector(4)
let periods[0] = ta2 - ta
let periods[1] = ta3 - ta2
let periods[2] = ta4 - ta3
let periods[3] = tb - ta4
let spread_low = (vecmax(periods) - vecmin(periods))/mean(periods)
set spread_low = "$&spread_low"
let f_low_ghz = 4/(tb-ta)/1e9
set f_low_ghz = "$&f_low_ghz"
* fastest band (code 0) at the window's top
alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=0
alter vb3 dc=0
alter vvc dc=0.45
* fastest band: 2 ps is 50 steps a period at 10 GHz; 2.5 ns after the settling hold 6 periods down to 2.4 GHz
tran 2p 5n 0 2p
let vd = v(outp) - v(outn)
meas tran tc when vd=0 rise=1 td=2.5n
meas tran tc2 when vd=0 rise=2 td=2.5n
meas tran tc3 when vd=0 rise=3 td=2.5n
meas tran tc4 when vd=0 rise=4 td=2.5n
meas tran td when vd=0 rise=5 td=2.5n
let periods = vector(4)
let periods[0] = tc2 - tc
let periods[1] = tc3 - tc2
let periods[2] = tc4 - tc3
let periods[3] = td - tc4
let spread_high = (vecmax(periods) - vecmin(periods))/mean(periods)
let f_high_ghz = 4/(td-tc)/1e9
echo "nbias_mv = $nbias_mv"
echo "vref_mv = $vref_mv"
echo "spread_low = $spread_low"
echo "spread_high = $&spread_high"
if $spread_low > 8e-4
  echo "vco_ends: the slowest band's periods still spread by $spread_low, so it gives no figure"
else
  echo "f_low_ghz = $f_low_ghz"
end
if spread_high > 8e-4
  echo "vco_ends: the fastest band's periods still spread by $&spread_high, so it gives no figure"
else
  echo "f_high_ghz = $&f_high_ghz"
end
.endc
.end
