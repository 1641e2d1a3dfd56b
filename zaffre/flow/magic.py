"""Run Magic in batch on the sky130A tech.  Magic writes its side files
(.ext, .sim, .nodes) beside what it loads, so every run works in a folder
under build/ holding copies of the .mag views it needs."""
import os
import shutil
import subprocess

from ..gen import ROOT, mag_path

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
BUILD = os.path.join(ROOT, "build")


class ToolError(RuntimeError):
    pass


def workdir(*parts) -> str:
    d = os.path.join(BUILD, *parts)
    os.makedirs(d, exist_ok=True)
    return d


def stage_mags(wd: str, names, src_dir=None):
    """Copy the named .mag views into the work folder."""
    for n in names:
        src = os.path.join(src_dir, n + ".mag") if src_dir else mag_path(n)
        if not os.path.exists(src):
            raise ToolError(f"no layout view {src}")
        shutil.copyfile(src, os.path.join(wd, n + ".mag"))


def run(wd: str, script: str, log: str = "magic.log", timeout=600) -> str:
    path = os.path.join(wd, "run.tcl" if log == "magic.log" else log.replace(".log", ".tcl"))
    with open(path, "w") as f:
        f.write(script + "\nquit -noprompt\n")
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, os.path.basename(path)],
                       cwd=wd, capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    out = p.stdout + p.stderr
    with open(os.path.join(wd, log), "w") as f:
        f.write(out)
    if p.returncode != 0:
        raise ToolError(f"magic failed in {wd}: see {log}")
    return out
