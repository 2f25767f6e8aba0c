"""The sizer's offset sigma against the spread of the op bench's mismatch samples at tt."""

import dataclasses
import math
import re
import shutil
import statistics
import subprocess
from pathlib import Path

from . import FlowError
from .netlist import compare, render_jinja

# 100 samples know a standard deviation to about 7 %, so +-20 % is almost three of those and
# still catches a model off by a factor of 2 either way
TOLERANCE = 0.20
SAMPLES = 100

BENCH = "op"
CORNER = "tt"
FIGURE = "vos_mv"
CELL = "fc_ota"

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclasses.dataclass(frozen=True)
class Prediction:
    sigma_mv: float
    groups: dict        # {group: sigma in mV}


@dataclasses.dataclass(frozen=True)
class Spread:
    values: tuple       # vos_mv of samples 1 to N

    @property
    def sigma_mv(self):
        return statistics.stdev(self.values)

    @property
    def mean_mv(self):
        return statistics.fmean(self.values)


@dataclasses.dataclass(frozen=True)
class Verdict:
    predicted_mv: float
    simulated_mv: float
    tolerance: float = TOLERANCE

    @property
    def ratio(self):
        return self.simulated_mv / self.predicted_mv

    def passed(self):
        return abs(self.ratio - 1) <= self.tolerance


# Prediction

def predict_offset(target_path, sizes_path, tables="build/tables"):
    """predict.predict's offset sigma at tt for a sizes file, with the share of every group."""
    from .lookup import Kit
    from .mismatch import GROUPS
    from .predict import predict
    from .spec import read_sizes
    from .target import read_target

    target = read_target(target_path)
    corner = next((corner for corner in target.corners if corner.name == CORNER), None)
    if corner is None:
        raise FlowError(f"{target_path} has no corner {CORNER}")
    sizes = read_sizes(sizes_path)
    kit_tables = Kit([corner], tables)
    values = predict(sizes, target.bench, kit_tables, corner, with_swing=False)["values"]
    sigma_mv = values["offset_sigma_mv"]
    groups = {name: values[f"offset_{name}_mv"] for name in GROUPS}

    # predict must use the same model as the breakdown, or the printed groups would explain another number
    together = math.sqrt(sum(value ** 2 for value in groups.values()))
    if not math.isclose(together, sigma_mv, rel_tol=1e-6):
        raise FlowError(f"predict gives an offset sigma of {sigma_mv:.4g} mV, its groups add up to {together:.4g} mV")
    return Prediction(sigma_mv, groups)


# Samples

def signoff_command(config, samples, out, cores=2, bench=BENCH, corner=CORNER):
    return ["signoff", "sim", str(config), bench, "--schematic", "--corner", corner, "--samples", str(samples),
            "-j", str(cores), "--out", str(out)]


def run_samples(config, samples, out, cores=2, bench=BENCH, corner=CORNER):
    """Run a bench's mismatch samples under signoff; returns signoff's printed output."""
    if samples < 2:
        raise FlowError("a standard deviation needs at least 2 samples")
    if not shutil.which("signoff"):
        raise FlowError("signoff is not on the PATH")
    if not Path(config).is_file():
        raise FlowError(f"no signoff configuration {config}")
    done = subprocess.run(signoff_command(config, samples, out, cores, bench, corner), capture_output=True, text=True)
    output = done.stdout + done.stderr
    if done.returncode:
        tail = " | ".join(output.strip().splitlines()[-4:]) or "no output"
        raise FlowError(f"signoff sim failed (exit {done.returncode}): {tail}")
    return output


def read_sample(log, figure=FIGURE):
    """One figure of one sample's ngspice log, which must print it exactly once."""
    log = Path(log)
    if not log.is_file():
        raise FlowError(f"{log}: no log")
    text = log.read_text(errors="replace")
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{figure}\s*=", line)]
    if not lines:
        refused = [line.strip() for line in text.splitlines() if line.strip().startswith("no figure")]
        raise FlowError(f"{log}: no {figure} printed" + (f" ({refused[0]})" if refused else ""))
    if len(lines) > 1:
        raise FlowError(f"{log}: {figure} printed {len(lines)} times")
    match = re.fullmatch(rf"{figure}\s*=\s*({_NUMBER})", lines[0])
    if not match or not math.isfinite(float(match[1])):
        raise FlowError(f"{log}: cannot read {lines[0]!r}")
    return float(match[1])


def sample_logs(out, samples, bench=BENCH, corner=CORNER):
    """The run.log of every sample 1 to N of a signoff sim folder, which must hold exactly those."""
    folder = Path(out) / "spec" / bench
    found = {path.name for path in folder.glob(f"{corner}_sample_*")} if folder.is_dir() else set()
    expected = {f"{corner}_sample_{index}" for index in range(1, samples + 1)}
    if found != expected:
        missing, extra = sorted(expected - found), sorted(found - expected)
        raise FlowError(f"{folder}: {len(found)} sample runs where {samples} were asked"
                        + (f", missing {', '.join(missing[:5])}" if missing else "")
                        + (f", unexpected {', '.join(extra[:5])}" if extra else ""))
    return [folder / f"{corner}_sample_{index}" / "run.log" for index in range(1, samples + 1)]


def read_samples(out, samples, output, bench=BENCH, figure=FIGURE, corner=CORNER):
    """Every sample's figure from a signoff sim folder, held against signoff's own summary line."""
    spread = Spread(tuple(read_sample(log, figure) for log in sample_logs(out, samples, bench, corner)))
    check_summary(output, spread, bench, figure, corner)
    return spread


def check_summary(output, spread, bench=BENCH, figure=FIGURE, corner=CORNER):
    """signoff prints the smallest, largest and sigma of each figure; ours must agree."""
    label = f"{bench} {corner} mismatch:"
    lines = [line for line in output.splitlines() if line.startswith(label)]
    if len(lines) != 1:
        raise FlowError(f"signoff printed {len(lines)} lines starting '{label}', expected one")
    match = re.search(rf"\b{figure}=(\S+?)\.\.(\S+?)\(sigma (\S+?)\)", lines[0])
    if not match:
        raise FlowError(f"signoff's summary gives no spread of {figure}: {lines[0][:200]}")
    ours = (f"{min(spread.values):.5g}", f"{max(spread.values):.5g}", f"{spread.sigma_mv:.3g}")
    if tuple(match.groups()) != ours:
        raise FlowError(f"the sample logs give {figure} {ours[0]}..{ours[1]} (sigma {ours[2]}), "
                        f"signoff's summary {match[1]}..{match[2]} (sigma {match[3]})")


def read_nominal(output):
    """vos_mv of the run without mismatch, from signoff's summary."""
    label = f"{BENCH} {CORNER}:"
    lines = [line for line in output.splitlines() if line.startswith(label)]
    match = re.search(rf"\b{FIGURE}=({_NUMBER})(?:,|$)", lines[0]) if len(lines) == 1 else None
    if not match:
        raise FlowError(f"signoff's summary gives no {FIGURE} of the run without mismatch")
    return float(match[1])


def check_netlist(out, sizes_path):
    """The schematic that signoff simulated must be the one the sizes file writes."""
    from .spec import read_sizes

    netlist = Path(out) / "netlists" / f"{CELL}.schematic.spice"
    if not netlist.is_file():
        raise FlowError(f"signoff left no netlist at {netlist}")
    problems = compare(netlist.read_text(), render_jinja(CELL, read_sizes(sizes_path)), names=(str(netlist), str(sizes_path)))
    if problems:
        raise FlowError(f"the simulated schematic does not belong to {sizes_path}:\n  " + "\n  ".join(problems[:10]))


# Report

def report(prediction, spread, nominal_mv, verdict, run):
    lines = [f"Offset at {CORNER}: the sizer's prediction against {len(spread.values)} mismatch samples ({run})", "",
             "| Group | Predicted sigma (mV) |", "|---|---|"]
    lines += [f"| {name} | {value:.4f} |" for name, value in prediction.groups.items()]
    lines += [f"| all | {prediction.sigma_mv:.3f} |", "",
              f"simulated sigma {spread.sigma_mv:.3f} mV, mean {spread.mean_mv:+.3f} mV "
              f"(without mismatch {nominal_mv:+.3f} mV)",
              f"ratio simulated/predicted {verdict.ratio:.3f}, allowed 1 +/- {verdict.tolerance:g}: "
              + ("PASS" if verdict.passed() else "FAIL")]
    return "\n".join(lines) + "\n"


def offset_check(target_path, sizes_path, config, tables="build/tables", samples=SAMPLES, out="build/offset_check",
                 cores=2, tolerance=TOLERANCE):
    """Run the samples, compare, and return the report; a ratio outside the tolerance raises FlowError."""
    prediction = predict_offset(target_path, sizes_path, tables)
    output = run_samples(config, samples, out, cores)
    check_netlist(out, sizes_path)
    spread = read_samples(out, samples, output)
    verdict = Verdict(prediction.sigma_mv, spread.sigma_mv, tolerance)
    text = report(prediction, spread, read_nominal(output), verdict, " ".join(signoff_command(config, samples, out, cores)))
    if not verdict.passed():
        raise FlowError(text + f"the simulated offset sigma is {verdict.ratio:.3f} times the prediction, "
                        f"outside 1 +/- {tolerance:g}")
    return text
