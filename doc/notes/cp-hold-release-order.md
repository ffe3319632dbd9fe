# cp: vctrl stepped by 0.7 mV when hold was released

**Seen.** Scratch deck `hold.sp`, release of hold after 1.5 µs: vctrl rose 0.68 mV at tt and
0.75 mV at ff within 0.1 ns of the release (with the 32 µA pull-up; 0.33 mV with 16 µA), against a
budget of "no glitch worth a mV on 22 pF".

**Cause.** Both output switches of A3 were driven from the hold pin's own polarity: the NMOS switch
(gate `hold`) opened at once, the PMOS switch (gate `holdb`) one inverter later, while the pull-up's
gate rose slowly through its 1-fin pull-up. For that interval the pull-up's current went into vctrl
with no pull-down to balance it.

**Fix.** The NMOS switch takes `holdd`, hold delayed by two gates, so the PMOS switch opens first and
the NMOS one a gate delay later. Same deck: net step −0.07 mV at tt, −0.01 mV at ff (a −0.44 mV
spike on C2 alone for about 0.1 ns); `benches/cp.sp` charge injected on release 0.02 / −0.83 /
0.38 fC at tt / ss / ff (under 0.04 mV on 22 pF).
