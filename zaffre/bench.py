"""Time every build and sign-off step on this machine, one after another,
and print each step's wall time and its share of the whole.

Usage: python -m zaffre.bench [STEP ...]   (make targets; default: all of them)
Writes build/bench.md.  Numbers are for this machine only; compare ratios."""
import os
import subprocess
import sys
import time

from .gen import ROOT

# lib simulates (char) and report simulates (energy): each ngspice run once
STEPS = ["cells", "techlef", "schematics", "views", "lef", "drc", "margin", "lvs", "kitxor", "lib", "verilog",
         "datasheets", "report", "block", "test"]


def main(argv):
    steps = argv or STEPS
    rows, failed = [], []
    for s in steps:
        t0 = time.monotonic()
        p = subprocess.run(["make", "-s", s], cwd=ROOT, capture_output=True, text=True)
        dt = time.monotonic() - t0
        rows.append((s, dt, p.returncode))
        if p.returncode:
            failed.append(s)
        print(f"{s:12s} {dt:8.1f} s  {'ok' if p.returncode == 0 else 'FAILED'}", flush=True)
    total = sum(dt for _, dt, _ in rows)
    lines = [f"# Build and sign-off times ({os.cpu_count()} cores)", "",
             "| step | seconds | share | result |", "|---|---:|---:|---|"]
    lines += [f"| {s} | {dt:.1f} | {dt / total:.0%} | {'ok' if rc == 0 else 'FAILED'} |" for s, dt, rc in rows]
    lines.append(f"| total | {total:.1f} | 100% | |")
    os.makedirs(os.path.join(ROOT, "build"), exist_ok=True)
    with open(os.path.join(ROOT, "build", "bench.md"), "w") as f:
        f.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main(sys.argv[1:])
