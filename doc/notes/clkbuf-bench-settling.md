# clkbuf: the bench measured before the coupling capacitors had settled

**Seen.** The first clkbuf bench measured duty on the eleventh period. The same deck (final stage
40/44 fins at the time) run to 200 periods at tt, duty measured at periods 5, 10, 20, 30, 50 ...
195, gave 49.90, 50.19, 50.40, 50.45, 50.46 % and then 50.46 % to the end; the mean level of the receiver's gate moved from
0.3305 V to 0.3359 V over the same span. At ss and ff the figure at period 51 was 0.26 % and 0.18 %
above that at period 11.

**Cause.** Each receiver is AC-coupled (Cc 3 fF) and self-biased through Rf 800 kΩ; the bench
starts at the input's mean level, which is the small-signal operating point, not the large-signal
one. The gate then settles with the large-signal time constant, about Rf·Cc = 2.4 ns, twelve
periods at 5 GHz.

**Fix.** The bench settles for forty periods before it measures (duty within 0.02 % of the final
value after about 30). The final stage's P:N was tuned again on the settled figures (1.10 to 1.05,
see clkbuf-final-stage-duty.md). The same settling applies in any deck that includes the cell:
allow about 6 ns of ring oscillation before reading duty.
