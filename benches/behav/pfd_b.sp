* ocaclk7 behavioural PFD: two XSPICE flip-flops with D high, an AND and a reset delay.
* Used only to close the first loop before the transistor pfd (cells/pfd.sp) is swapped in.
* Ports as the transistor cell's. The reset delay (the AND's rise delay, 50 ps) sets the up/dn
* overlap in lock, as the transistor cell's reset pulse does; bridges and gates have their delays set
* (XSPICE defaults to 1 ns).
.subckt pfd_b ref fb up upb dn dnb vdd vss
abr [ref fb] [dref dfb] pfd_b_adc
.model pfd_b_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-13 fall_delay=1e-13)
aone done pfd_b_one
.model pfd_b_one d_pullup(load=0)
aup done dref NULL drst dup dupn pfd_b_ff
adn done dfb NULL drst ddn ddnn pfd_b_ff
.model pfd_b_ff d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=1e-12 fall_delay=1e-12)
aand [dup ddn] drst pfd_b_and
.model pfd_b_and d_and(rise_delay=50e-12 fall_delay=10e-12)
adac [dup dupn ddn ddnn] [up upb dn dnb] pfd_b_dac
.model pfd_b_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.ends pfd_b
