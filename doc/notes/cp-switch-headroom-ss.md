# cp: 6-fin steering switches left the PMOS source in triode at ss, code 63

**Seen.** `benches/cp.sp` at ss with 6-fin switches: mismatch63_pct 1.32 %, worst at vctrl 0.45 V.
Scratch deck `dc63.sp` (code 63, ss) showed the replica PMOS drain at 0.607 V with X at 0.445 V:
the switch dropped 0.16 V at 63 µA, leaving the source 58 mV at 0.665 V supply.

**Cause.** At 125 °C and ss the 6-fin lvt PMOS switch is about 2.5 kΩ; the PMOS side has only
0.215 V of headroom at 0.45 V, so the source left saturation and its current followed its drain
voltage, where a few mV of servo offset between replica and main branch now matter.

**Fix.** PMOS switches 10 fins, NMOS 8 fins (main and replica alike). The same deck: the source
keeps 0.115 V; bench mismatch63_pct at ss 0.45 %; tt and ff 0.07 % and 0.04 %. The switch drivers
(2..3 fins) were kept; the larger gates cost a few ps of edge.
