#!/usr/bin/env python3
"""Calibration logic bench in Icarus"""

import os
import subprocess
import sys
from pathlib import Path

SOURCES = ["rtl/ciia_cal.sv", "rtl/ciia_cal_tb.sv"]


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    work.mkdir(parents=True, exist_ok=True)
    image = work / "ciia_cal_tb.vvp"

    print("logic: compiling the bench", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + SOURCES,
                              capture_output=True, text=True)
    sys.stdout.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        print("logic: compilation failed", file=sys.stderr)
        return 1

    print("logic: running the bench", flush=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    sys.stdout.write(run.stdout + run.stderr)
    if run.returncode != 0 or "failures = " not in run.stdout or "unknown_outputs = " not in run.stdout:
        print("logic: the bench did not finish", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
