# bias: the CTAT share's follower in triode at -40 C

**Seen.** First cut of the CTAT share (Vgs of the CA bank copied across Rc by the follower CB, its
current taken by a bank of pmos_lvt diode units over 60k, ~0.18 V): hand operating points of the
bias alone at tt, 0.70 V (build/ring/tc/biastc.sp) gave at -40 C a CB drain (pcc) of 0.215 V against
its source (cg) at 0.207 V: 8 mV across CB, which sat in triode, and cd rose to 0.61 V. I_REF still
came out (4.24 uA), but the follower had no gain left to hold Vgs(CA) across Rc.

**Cause.** The diode bank's stack from vdd (0.18 V of degeneration and an lvt Vsg of ~0.3 V cold)
left pcc near 0.22 V, about where cg sits cold.

**Fix.** The I_C banks (QB, QN, QD) are pmos_slvt with 40k (~0.12 V): pcc is then 0.34 V at tt, -40 C
(0.30 V at ss, -40 C), 0.12 V above cg, and cd 0.45 V. Their offsets are averaged over 12 units.
