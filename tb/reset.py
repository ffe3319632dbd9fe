"""The logic's reset test (tb/reset_test.sv) in Icarus: run(workdir) -> the number of unknown outputs.

Compiles tb/reset_test.sv with rtl/ocaclk7_ctrl.sv (rtl/ on the include path, for the generated
ocaclk7_tables.svh) and runs it. Raises RuntimeError on a compile or run failure, or when the
figure line is missing; a test that found unknowns ends in $fatal and still returns its figure.
"""

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^reset_unknowns = (\d+)\s*$", re.M)


def run(workdir, rtl_dir=None, timeout=120):
    """Compile and run the reset test in workdir; rtl_dir holds the logic (default rtl/)."""
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    rtl_dir = pathlib.Path(rtl_dir).resolve() if rtl_dir else ROOT / "rtl"
    vvp = workdir / "reset_test.vvp"
    compile_cmd = ["iverilog", "-g2012", "-I", str(rtl_dir), "-o", str(vvp),
                   str(ROOT / "tb" / "reset_test.sv"), str(rtl_dir / "ocaclk7_ctrl.sv")]
    done = subprocess.run(compile_cmd, capture_output=True, text=True, timeout=timeout)
    (workdir / "reset_compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not vvp.exists():
        raise RuntimeError(f"reset test: iverilog failed ({done.returncode}): {done.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=timeout,
                          cwd=workdir)
    log = done.stdout + done.stderr
    (workdir / "reset_run.log").write_text(log)
    found = FIGURE.findall(done.stdout)
    if len(found) != 1:
        raise RuntimeError(f"reset test: no single figure line (exit {done.returncode}): {log[-400:]}")
    unknowns = int(found[0])
    # A clean run exits 0 with 0 unknowns; unknowns end in $fatal. Anything else is a broken run.
    if (unknowns == 0) != (done.returncode == 0):
        raise RuntimeError(f"reset test: exit {done.returncode} with {unknowns} unknowns: {log[-400:]}")
    return unknowns


if __name__ == "__main__":
    import sys

    print(f"reset_unknowns = {run(sys.argv[1] if len(sys.argv) > 1 else ROOT / 'build' / 'reset')}")
