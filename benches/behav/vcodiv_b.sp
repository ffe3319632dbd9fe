* ocaclk7 behavioural ring, output buffer and divider: the settling run's stand-in (DR-11).
*
* The ring's frequency at the preset band is the cubic f(v) = f0 + k1 x + k2 x^2 + k3 x^3, with
* x = vctrl - vm, fitted by benches/measure.py to the transistor ring measured at the same corner.
* The divided clock's excess phase th, in its own cycles, integrates
*     d th / dt = f(vctrl) / n - fref
* on a 1 pF node (1 V a cycle, so ngspice's voltage tolerance of 1 uV is 4 fs at 250 MHz), and
*     fb = vdd/2 (1 + tanh(g sin(2 pi (fref t + th + ph0))))
* rises each time the divided phase passes a whole cycle, with edges of about 25 ps (g = 50).
* fref t is taken from the simulator's time, so only the small excess phase is integrated.
* cin is the ring's fine-control input capacitance on vctrl.
.subckt vcodiv_b vctrl fb vdd vss f0=5e9 k1=4e9 k2=0 k3=0 vm=0.325 n=20 fref=250e6 ph0=0 cin=1f
Cin vctrl vss {cin}
* x as a node of its own, its powers as products: ngspice's ^ takes the magnitude of a negative base,
* so x^3 lost its sign below vm (0.07 % slow at ss, band 0, 0.260 V)
Bx dx vss V=v(vctrl,vss)-{vm}
Bth vss th I=(time > 0 ? 1 : 0) * ((({f0} + {k1}*v(dx,vss) + {k2}*v(dx,vss)*v(dx,vss) + {k3}*v(dx,vss)*v(dx,vss)*v(dx,vss)) / {n}) - {fref}) * 1e-12
Cth th vss 1e-12
Rth th vss 1e15
Bfb fb vss V={vdd}/2*(1 + tanh(50*sin(2*pi*({fref}*time + v(th,vss) + {ph0}))))
.ends vcodiv_b
