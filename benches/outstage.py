"""The output stage as every ring-bearing deck places it: clkbuf onto the local clock, div2 and the
matched delay (clkdly) on it, and one halfbuf into each 20 fF tree, clk_out and clk_half.

half_en is driven as the logic's control bit is: low through the operating point, so that div2's
flops start cleared, then high from EN_RISE on through EN_SOURCE_OHM, with 20 ps edges.
"""

EN_RISE = 10e-12
EN_EDGE = 20e-12
EN_SOURCE_OHM = 1e3   # a small flop's output resistance
TREE = "20f"
# div2's and clkdly's clock pins as clkbuf sees them: 0.74..0.85 fC an edge at 5 GHz, tt
STAGE_INPUT = "1.1f"


def half_en(node="half_en", edges=(EN_RISE,), tag="hen", start_high=False, wire=True):
    """A half_en driver, low through the operating point (high if start_high), moving at each time of
    `edges`, each edge EN_EDGE long from its start; wire=False where the core carries the pin's wire."""
    level = ["0", "{vdd}"]
    now = int(start_high)
    points = [f"0 {level[now]}"]
    for start in edges:
        points += [f"{start:.5e} {level[now]}", f"{start + EN_EDGE:.5e} {level[1 - now]}"]
        now = 1 - now
    if not edges:
        points.append(f"1 {level[now]}")
    lines = [f"v{tag} {tag}_drive 0 pwl({' '.join(points)})", f"r{tag} {tag}_drive {node} {EN_SOURCE_OHM:g}"]
    if wire:
        lines.append(f"Cw_{tag} {node} 0 {{0.5f*wlscale*cscale}}")
    return "\n".join(lines)


def stage(inp="outp", inn="outn", clk_out="clk", clk_half="clk_half", enable="half_en", vdd="vdd", trees=True,
          half_vdd=None):
    """clkbuf (instance xbuf, as the benches name it) to clk_out and clk_half with their wire and tree
    loads; the local nets are clk_local, half_local and dly_local. The divider on clk_out is the
    caller's. half_vdd, where given, supplies div2 and clk_half's halfbuf in place of vdd."""
    half_vdd = half_vdd or vdd
    lines = [f"xbuf {inp} {inn} clk_local {vdd} 0 clkbuf",
             f"xdiv2 clk_local {enable} half_local {half_vdd} 0 div2",
             f"xdly clk_local dly_local {vdd} 0 clkdly",
             f"xoutb dly_local {clk_out} {vdd} 0 halfbuf",
             f"xhalfb half_local {clk_half} {half_vdd} 0 halfbuf",
             "Cw_clk_local clk_local 0 {0.5f*wlscale*cscale}",
             "Cw_half_local half_local 0 {0.5f*wlscale*cscale}",
             "Cw_dly_local dly_local 0 {0.5f*wlscale*cscale}",
             f"Cw_{clk_out} {clk_out} 0 {{2f*wlscale*cscale}}",
             f"Cw_{clk_half} {clk_half} 0 {{2f*wlscale*cscale}}"]
    if trees:
        lines += [f"Ctree {clk_out} 0 {TREE}", f"Ctree_half {clk_half} 0 {TREE}"]
    return "\n".join(lines)


def ring_load(inp="outp", inn="outn", vdd="vdd"):
    """clkbuf as the ring's load where a run times the ring alone on an ideal supply: its output into
    the clock pins of div2 and clkdly as one capacitor. Nothing past clkbuf's receivers reaches the ring
    there (its frequency moved by under 1e-5 with the whole stage), and the stage tripled every such run."""
    return "\n".join([f"xbuf {inp} {inn} clk_local {vdd} 0 clkbuf",
                      "Cw_clk_local clk_local 0 {0.5f*wlscale*cscale}",
                      f"Cstage clk_local 0 {STAGE_INPUT}"])


def guess(vdd, prefix="", hold=True):
    """Lines that put the stage's operating point on clk_local low: a .nodeset on the stage, and with
    `hold` an .ic on clkbuf's cross-coupled pair. Left free, clk_local sits between the rails there
    (clkbuf's receivers are self-biased at their trip points), and the operating point failed on div2's
    and clkdly's latches at tt; the .nodeset alone failed at other points of the same run
    (doc/notes/half-stage-start.md). Runs that start from a saved state of the stage take hold=False."""
    high = ["xbuf.yb", "xbuf.za", "xdly.clkb", "xdly.tb", "xdiv2.clkb"]
    low = ["clk_local", "dly_local", "half_local", "xbuf.ya", "xbuf.zb", "xdly.tq"]
    levels = [f"v({prefix}{node})={vdd:.4f}" for node in high] + [f"v({prefix}{node})=0" for node in low]
    lines = [".nodeset " + " ".join(levels[k:k + 6]) for k in range(0, len(levels), 6)]
    if hold:
        lines.append(f".ic v({prefix}xbuf.ya)=0 v({prefix}xbuf.yb)={vdd:.4f}")
    return "\n".join(lines)


def start(vdd, toggling=False):
    """.ic lines for the output stage at the ring's start (outp - outn about to rise, benches/ring.py):
    clk_local low and clkdly's copy of the slave holding. An operating point with the receivers'
    gates held (the duty bench) failed at ss with clk_local left free (doc/notes/half-stage-start.md).
    With toggling, div2 starts as if half_en had long been high and half were low, so that it toggles
    from the first clk edge (half_en must then start high)."""
    high, low = ["xdly.clkb", "xdly.tb", "xdiv2.clkb"], ["clk_local", "dly_local", "xdly.tq"]
    if toggling:
        high += [f"xdiv2.{node}" for node in ("r1a", "r1q", "r2a", "r2q", "ens", "clrb", "td", "ta", "tb")]
        low += [f"xdiv2.{node}" for node in ("r1ab", "r1b", "r2ab", "r2b", "enb", "ensb", "clr", "tab", "tq")]
    levels = [f"v({node})={vdd:.4f}" for node in high] + [f"v({node})=0" for node in low]
    return "\n".join(".ic " + " ".join(levels[k:k + 8]) for k in range(0, len(levels), 8))
