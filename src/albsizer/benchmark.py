"""Wall-clock times of the flow's steps and of each signoff check."""

import json
import shutil
import subprocess
import time
from pathlib import Path

from . import FlowError
from .tables import default_workers

STEPS = (
    ("make spec-tables", ["make", "spec-tables"]),
    ("make tables", ["make", "tables"]),
    ("make size", ["make", "size"]),
    ("make netlist", ["make", "netlist"]),
    ("make layout", ["make", "layout"]),
    ("make rules", ["make", "rules"]),
    ("make test", ["make", "test"]),
    ("signoff run", ["signoff", "run", "signoff/fc_ota.toml"]),
)


def check_times(report):
    report = Path(report)
    if not report.is_file():
        raise FlowError(f"{report}: no signoff report")
    try:
        checks = json.loads(report.read_text())["checks"]
        return {name: (float(result["seconds"]), result["status"]) for name, result in checks.items()}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise FlowError(f"{report}: not a signoff report ({error!r})") from None


def table_files(folder="build/tables"):
    files = sorted(Path(folder).glob("*.pkl"))
    return len(files), sum(path.stat().st_size for path in files)


def run(steps=STEPS, report="build/signoff/fc_ota/report.json", out="build/benchmark.txt"):
    """Time each step from an empty build folder, then read signoff's own times."""
    if Path("build").exists():
        shutil.rmtree("build")
    lines = [f"cores usable: {default_workers()}"]
    for name, command in steps:
        start = time.monotonic()
        done = subprocess.run(command, capture_output=True, text=True)
        seconds = time.monotonic() - start
        if done.returncode:
            raise FlowError(f"{name} failed (exit {done.returncode}): {(done.stderr or done.stdout)[-500:]}")
        lines.append(f"{name:24s} {seconds:8.1f} s")
        if name.endswith("tables"):
            count, size = table_files()
            lines.append(f"  {count} tables, {size / 1e6:.1f} MB on disk")
    for check, (seconds, status) in sorted(check_times(report).items()):
        lines.append(f"  signoff {check:15s} {seconds:8.1f} s  {status}")
    text = "\n".join(lines) + "\n"
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return text
