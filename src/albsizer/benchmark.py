"""Wall-clock times of the flow's steps and of each signoff check."""

import json
import shutil
import subprocess
import time
from pathlib import Path

from . import FlowError

STEPS = (("make netlist", ["make", "netlist"]), ("make layout", ["make", "layout"]), ("make rules", ["make", "rules"]),
         ("signoff run", ["signoff", "run", "signoff/fc_ota.toml"]))


def run(report="build/signoff/fc_ota/report.json", out="build/benchmark.txt"):
    if Path("build").exists():
        shutil.rmtree("build")
    lines = []
    for name, command in STEPS:
        start = time.monotonic()
        done = subprocess.run(command, capture_output=True, text=True)
        seconds = time.monotonic() - start
        if done.returncode:
            raise FlowError(f"{name} failed (exit {done.returncode}): {(done.stderr or done.stdout)[-500:]}")
        lines.append(f"{name:24s} {seconds:8.1f} s")
    checks = json.loads(Path(report).read_text())["checks"]
    for check, result in sorted(checks.items()):
        lines.append(f"  signoff {check:15s} {result['seconds']:8.1f} s  {result['status']}")
    text = "\n".join(lines) + "\n"
    Path(out).write_text(text)
    return text
