"""Threshold mismatch for ocaclk7's benches: a delvtrand on every transistor, drawn from fixed seeds.

The kit has no mismatch models, so the specification's mismatch (a 1-sigma threshold offset of 10 mV
on every device) is applied here: each transistor line of a netlist (a name starting with N, as the
kit's devices are named) gets its own delvtrand, drawn from a normal distribution with a fixed seed,
so that a sample is the same on every run.
"""

import re

import numpy as np

SIGMA_V = 0.010  # the specification: 1-sigma threshold offset of 10 mV per device
# A transistor line: name, four nodes, model, its values; then perhaps a `$` comment, before which the
# offset must go (ngspice reads nothing after the `$`).
DEVICE = re.compile(r"(?im)^(n\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+[np]mos_\w+\b[^$\n]*?)(\s+\$[^\n]*)?$")


def apply(text, seed, sigma=SIGMA_V):
    """The netlist with a delvtrand added to each transistor line, for sample `seed` (1, 2, ...).

    Devices are drawn in the order they stand in the text, so the same netlist and seed always give
    the same sample. Returns (text, number of devices given an offset)."""
    rng = np.random.default_rng(seed)
    count = 0

    def offset(match):
        nonlocal count
        count += 1
        return f"{match[1]} delvtrand={rng.normal(0.0, sigma):.6f}{match[2] or ''}"

    return DEVICE.sub(offset, text), count
