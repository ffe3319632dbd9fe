# clkdly: clk_out's duty moved with the copy's pull-up

**Seen.** With clkdly's pull-up of `tb` one lvt fin, the duty bench at ss read `duty_matched_pct`
53.06 % (50.2 % before the half-rate output), and the half bench's clock gave clk_out 51.5 % at tt
and 52.6 % at ss at 5 GHz, while clk_local stayed at 49.9..50.0 %.

**Cause.** clk_out's rising edge comes through the copy of div2's slave gate and its two-fin stack,
and its falling edge through the pull-up alone. With one lvt fin the falling edge was 3 ps later than
the rising one at tt and 5 ps at ss.

**Fix.** One slvt fin. The half bench's clock (5 GHz) then gives clk_out 50.1 % at tt and 50.2 % at
ss, and the skew stays at 0.6 ps. Tried and not kept: two lvt fins (47.5 % tt, 46.3 % ss) and two
three-fin lvt devices in series (48.4 %, 47.8 %, with the skew grown to 2.3 and 2.9 ps by the
larger load on `tb`).
