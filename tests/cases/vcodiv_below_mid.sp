* ocaclk7 test case: the behavioural ring and divider alone, vctrl held 65 mV under vm with every term
* of the cubic in place, for 100 ns. The test times the divided clock against the cubic's frequency.
vdd vdd 0 {vdd}
vvc vctrl 0 0.26
xring vctrl fb vdd 0 vcodiv_b f0=5.3e9 k1=4.6e9 k2=-0.9e9 k3=-6.5e9 vm=0.325 n=20 fref=250e6 ph0=0.75
.options method=gear chgtol=1e-18
.tran 20p 100n 0 20p
.control
run
wrdata vcodiv_below_mid.txt v(fb)
.endc
