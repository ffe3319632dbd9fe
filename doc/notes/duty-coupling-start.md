# duty: a short start read the clock's duty 1.25 % high

**Seen.** First cut of the `duty` bench (benches/duty.py), tt, matched netlist, band 5 at 0.287 V
(5 GHz): a 40-period run from the operating point settled to 50.19 % (last periods), while the
seeds' short run (ring started inside its cycle, seven periods) read 51.75 % falling to 51.24 %.
At ss a 32-period run was still falling at its end (50.20 % at its last period; its exponential
tends to 50.10 %).

**Cause.** clkbuf's receivers are AC-coupled (Cc 3 fF) and self-biased through Rf 800 kΩ
(doc/notes/clkbuf-bench-settling.md). An operating point with the ring's nodes held at the start's
snapshot charges each coupling capacitor to the snapshot's phase level less the receiver's trip
level, about 20 mV away from the charge a running ring leaves on it; that offset decays with
Rf·Cc (twelve periods at tt, longer at ss), and the duty follows it.

**Fix.** Each receiver gate starts (`.ic`) where a settled run has it: the capacitor's voltage at
the instants outp − outn rises through zero, read from one matched run and extrapolated to the end
of its exponential settling (Aitken's Δ² over three windows, `duty.settled`), against the gate's
trip level; each seed's gates start at that seed's trip levels (its own operating point) plus the
same offset. The short matched run then reads 50.16..50.20 % against 50.19 % settled at tt; the
bench fails if the two differ by more than 0.25 %.
