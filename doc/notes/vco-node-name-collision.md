# vco: ring nodes named like the band-code ports

**Seen.** The first full cell (ring, legs, bank, decoder) did not oscillate at tt, code 0, vctrl
0.325 V (measuring deck `measure_template.sp`): outp sat at 0.18 V and outn at 0.42 V for the whole
9 ns, the differential output never crossed zero, and v(xdut.b1) did not exist as a vector.

**Cause.** The ring's internal nodes were named a1, b1, a2, b2, and b1 and b2 are also ports of the
cell (band-code bits). Inside the subcircuit the ring node and the port were one net: the stage-1
output was held at the code bit's level by its voltage source, so the ring was stopped.

**Fix.** Ring nodes renamed r1p, r1n, r2p, r2n (stage 3 drives outp/outn). The same deck then ran at
7.04 GHz with a 0..0.49 V swing.
