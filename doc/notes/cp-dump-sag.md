# cp: the dump node sagged 47 mV under one-sided pulses

**Seen.** Scratch deck `acq.sp` (the bench's lock transient with the up pulse widened, dn kept at
60 ps, code 22, tt): with Cd = 200 fF on the dump node, a 0.5 ns up pulse pulled the dump node
47 mV below vctrl, a 2 ns pulse 124 mV (to 0.024 V at its lowest).

**Cause.** While only one side is steered into vctrl, the other side's full current flows into the
dump node; A2, a five-transistor follower with a 4 µA tail, can only restore it after the pulse,
so the node moves Icp·t/Cd.

**Fix.** Cd = 1 pF: 11 mV at 0.5 ns. Charge per cycle with a 0.5 ns up pulse 9.94 fC against
Icp·0.44 ns = 10.1 fC. In lock (equal pulses) the dump node moves 0.07..0.11 mV (bench dump_pk_mv).
Longer one-sided pulses (acquisition) still move it; that costs accuracy only while the loop is far
from lock.
