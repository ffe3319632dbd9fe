# pfd: up fell before upb rose

**Seen.** `benches/pfd.sp`, in-phase cycle, mid-rail crossing of each pair (xup_f_ps, true minus
complement on the falling edge of up) with 2-fin pass gates `Nrt1/Nrt2`, `Nft1/Nft2`: -3.1 ps at
tt, -4.6 ps at ss, -2.2 ps at ff; the rising edge crossed within 0.7 ps.

**Cause.** At reset the flip-flop node qb rises through the strong 3-fin reset device; the pass
gate carries that edge to the up driver faster than the q inverter, which drives the NAND, the
hold devices and the upb driver, carries it to upb.

**Fix.** 1-fin pass gates: the two edges now sit on either side of zero, within 2.4 ps at every
corner (ss: +2.4 / -2.0 ps; tt: +1.3 / -1.4 ps; ff: +0.6 / -1.0 ps), and over mismatch seeds
1..20 (σ 10 mV on every device) within -2.9..+2.1 ps at tt and -4.4..+3.6 ps at ss.
