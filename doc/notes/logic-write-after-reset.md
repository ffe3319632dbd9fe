# Logic bench: a write of N just after reset is lost

**Seen.** The first cold starts of the logic bench (tb/ocaclk7_tb.sv around rtl/ocaclk7_ctrl.sv and
the real-number models, tt) wrote N on the first `ref_clk` edge after `rst_n` rose. At N = 12 and
16 the loop locked at N = 20, the reset value, and the bench's divider check failed.

**Cause.** The logic releases its reset through two `ref_clk` flops (rtl/README.md), so its
registers stay in reset for two more edges and a write on either of them is not taken; nothing
tells the writer.

**Fix.** The bench writes from the third `ref_clk` edge after `rst_n` rises; lock time still counts
from `rst_n`. The register map in the datasheet should say that writes take effect from the third
`ref_clk` edge after reset is released.
