"""Run one ngspice process on the energy deck, single-threaded.

As zaffre.char.session.run (whose `R key value` parser is reused), but the
.spiceinit adds `set num_threads=1`: ngspice built with OpenMP evaluates the
device models on 2 threads by default, whose summation order varies from run
to run (the last digit of a leakage-only energy flickered) and which thrash
when the two corners share 2 cores."""
import os
import subprocess

from ..char.corners import SPINIT
from ..char.session import SimError, parse


def run(deck_text, wd, name="energy", timeout=1800):
    os.makedirs(wd, exist_ok=True)
    with open(os.path.join(wd, ".spiceinit"), "w") as f:
        f.write(open(SPINIT).read() + "\nset num_threads=1\n")
    with open(os.path.join(wd, name + ".sp"), "w") as f:
        f.write(deck_text)
    p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=wd, capture_output=True,
                       text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    log = os.path.join(wd, name + ".log")
    with open(log, "w") as f:
        f.write(p.stdout + p.stderr)
    if p.returncode != 0:
        raise SimError(f"ngspice exit {p.returncode}; see {log}")
    return parse(p.stdout)
