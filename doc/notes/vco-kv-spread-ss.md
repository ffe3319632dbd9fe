# vco: Kv/f collapses at ss and doubles at ff

**Seen.** First cut with the ideal 4 uA bias stand-in (measuring deck `measure_template.sp`,
codes 0 and 15 at vctrl 0.20/0.325/0.45 V): Kv/f across the window, ln(f(0.45)/f(0.20))/0.25 V, was
0.81 /V at tt (code 0: 6.09 -> 7.45 GHz), 0.45 /V at ss (code 0: 4.68 -> 5.24 GHz) and 1.13 /V at
ff (code 0: 7.69 -> 10.21 GHz), against 0.8 /V +-15 %.

**Cause.** Three terms, all in the same direction, measured with the legs alone (vring held by a
source, DC sweeps):
- the degeneration resistor moves with rscale: the fine leg's current step over the window goes as
  1/R (x0.83 at ss, x1.25 at ff) while the stand-in's fixed current does not;
- at ss (0.665 V) the ring's supply node sits at 0.51..0.545 V, leaving 0.12..0.16 V across the
  l=40n mirrors: the fixed leg falls from 640 uA at vring = 0.40 V to 573 uA at 0.50 V and 495 uA at
  0.55 V, so every rise of vring with the fine current takes current back from the fixed leg
  (about -1.5 mA/V fixed and -0.8 mA/V fine at ss, against about -0.2 mA/V at ff);
- the ring's own f-versus-current exponent is lower at ss (0.51) than at ff (0.62).

**Partial fix.** The ring moved from lvt (main 36/44 fins, latch 11) to rvt devices with twice the
fins (72/88, latch 22), which run nearer threshold at the same ~0.5 V: in a ring-only run with an
ideal current and 25 fF a node (650/900 uA), vring spread ss-to-ff fell from 0.06/0.085 V (lvt) to
0.014/0.03 V (rvt), the f-versus-current exponent rose to 0.69 (ss) .. 0.77 (ff), and the ss-to-ff
spread of f at a fixed current and capacitance fell from 17 % to 4 %. With Rdeg 6k -> 7k and the
fixed node capacitor +3.1 fF, the same measuring deck gives Kv/f over the whole window 0.88..0.91 /V
(tt), 0.59..0.61 /V (ss), 1.16..1.21 /V (ff), codes 0 and 15; ss-to-ff ratio 2.0 (was 2.5).

**Still open.** The resistor term cancels in the loop gain (the filter R also moves with rscale), and
with the constant-gm bias (I_REF ~ T/R) the fixed leg moves as 1/R too, so that term leaves Kv/f;
the temperature term of that bias then enters instead. The headroom term needs the ring's supply
node lower at ss without losing the >= 0.45 V swing at ff, or stiffer mirrors at 0.12 V.

A further result of these changes: the slowest band at 0.20 V at ff went from 2.59 to 2.71 GHz and
the fastest band at 0.45 V at ss from 5.24 GHz (under the 5.4 GHz target) to 6.46 GHz.
