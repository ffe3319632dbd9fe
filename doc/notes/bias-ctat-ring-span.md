# bias: a flat current moves the ring's range ends at ss and ff

**Seen.** With the CTAT share (I_REF 4.19 / 4.01 / 3.75 uA at tt, -40 / 25 / 125 C; hand operating
points, build/ring/tc/btc.sh) and the ring as it was (fixed leg 165 x I_REF, fine mirror x10, bank
r = 1.088), the ring's ends (build/ring/ends.py: bias operating point, then the ring) were: slowest band
at 0.20 V at ff 3.240 GHz (-40 C) and 3.366 GHz (125 C), both over 3.0; fastest band at 0.45 V at
ss 6.159 (-40 C) and 6.010 GHz (125 C).

**Cause.** Both shares of the new bias end on an ideal resistor, so I_REF goes as 1/rscale: 3.14 uA at
ss (125 C) and 5.20 uA at ff (-40 C), where the PTAT bias had 3.90 and 3.91 uA (its temperature
happened to cancel rscale at the corners as signoff pairs them). At ff the fixed leg carries 33 %
more, and with the caps at 0.8 the slowest band rises; this is DR-20 (amended)'s finding that a
flat level at today's 25 C current puts the slowest band at ff near 3.2 GHz.

**Fix.** The level and the span chosen together: fixed leg 120 x I_REF (12 separate instances of
10, DR-16), fine mirror x8 (from x10, keeping Kv/f), bank ratio r = 1.097 (from 1.088) with the
code-0 node total 30.3 fF (fixed caps 16 / 14 fF, from 18.3 / 16.3). The pump keeps its 4 uA
reference (I_REF at tt, 25 C is 4.01 uA).
