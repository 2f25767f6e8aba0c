"""Trim studies: the calibration search of benches/trim.sp over signoff's mismatch samples."""

import dataclasses
import io
import math
import os
import re
import statistics
from pathlib import Path

from . import FlowError
from . import offset_check
from .netlist import write_atomic

BENCH = "trim"
FIGURES = ("vos_untrimmed_mv", "trim_code", "vos_found_mv", "vos_trimmed_mv")
NEIGHBOURS = ("vos_below_mv", "vos_above_mv")
LIMIT_MV = 0.5
CODES = 128


@dataclasses.dataclass(frozen=True)
class Sample:
    number: int
    untrimmed_mv: float
    code: int
    found_mv: float
    trimmed_mv: float
    below_mv: float = None      # one LSB either side of the found code, where the DAC reaches
    above_mv: float = None

    @property
    def brackets_zero(self):
        """The offset changes sign between the codes one LSB either side of the found one."""
        if self.below_mv is None or self.above_mv is None:
            return None
        return self.below_mv * self.above_mv < 0


def sigma_tolerance(samples):
    """Three standard errors of a standard deviation from this many samples, at least 0.2."""
    return max(0.2, 3 / math.sqrt(2 * (samples - 1)))


def _optional(log, name):
    """A figure that the bench prints only where the DAC reaches, or None."""
    if not re.search(rf"^\s*{name}\s*=", log.read_text(errors="replace"), re.MULTILINE):
        return None
    return offset_check.read_sample(log, name)


def read_run(out, samples, output, corner="tt"):
    """Every sample of a signoff sim folder of the trim bench, held against signoff's summary."""
    logs = offset_check.sample_logs(out, samples, BENCH, corner)
    rows = []
    for number, log in enumerate(logs, start=1):
        values = [offset_check.read_sample(log, figure) for figure in FIGURES]
        code = values[1]
        if code != int(code) or not 0 <= code < CODES:
            raise FlowError(f"{log}: trim_code = {code:g} is not a code of the DAC")
        rows.append(Sample(number, values[0], int(code), values[2], values[3],
                           *(_optional(log, name) for name in NEIGHBOURS)))
    for figure, field in zip(FIGURES, ("untrimmed_mv", "code", "found_mv", "trimmed_mv")):
        spread = offset_check.Spread(tuple(float(getattr(row, field)) for row in rows))
        offset_check.check_summary(output, spread, BENCH, figure, corner)
    return rows


def write_offsets(rows, path):
    lines = ["sample,vos_untrimmed_mv,trim_code,vos_trimmed_mv"]
    lines += [f"{row.number},{row.untrimmed_mv:.6g},{row.code},{row.trimmed_mv:.6g}" for row in rows]
    write_atomic(path, "\n".join(lines) + "\n")


def plot(rows, path, title):
    """Histograms of the code and of the offset before and after the search, as one PNG."""
    os.environ.setdefault("MPLBACKEND", "Agg")
    import matplotlib.pyplot as plt

    figure, (codes, before, after) = plt.subplots(1, 3, figsize=(13, 3.8))
    codes.hist([row.code for row in rows], bins=range(0, CODES + 1, 4), color="tab:blue")
    codes.set(xlabel="trim code (TRIM6 is 64)", ylabel="samples")
    before.hist([row.untrimmed_mv for row in rows], bins=20, color="tab:orange")
    before.set(xlabel="untrimmed offset (mV)")
    after.hist([row.trimmed_mv for row in rows], bins=20, color="tab:green")
    after.axvline(LIMIT_MV, color="black", linestyle="--")
    after.set(xlabel="trimmed offset magnitude (mV)")
    figure.suptitle(title)
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    write_atomic(path, buffer.getvalue())


def summary(rows, predicted_sigma_mv=None):
    """Markdown lines on the spread, the worst trimmed offset and the codes either side."""
    untrimmed = [row.untrimmed_mv for row in rows]
    sigma = statistics.stdev(untrimmed)
    worst = max(rows, key=lambda row: row.trimmed_mv)
    over = [row.number for row in rows if row.trimmed_mv > LIMIT_MV]
    bracketing = [row.brackets_zero for row in rows]
    lines = [f"| Samples | {len(rows)} |", "|---|---|",
             f"| untrimmed sigma, mean (mV) | {sigma:.3f}, {statistics.fmean(untrimmed):+.3f} |",
             f"| worst trimmed (mV) | {worst.trimmed_mv:.3f} (sample {worst.number}, code {worst.code}) |",
             f"| above {LIMIT_MV:g} mV | {len(over)}" + (f" (samples {', '.join(map(str, over))})" if over else "") + " |",
             f"| sign change between the codes one LSB either side | {bracketing.count(True)} of "
             f"{len(rows) - bracketing.count(None)} samples that have both |"]
    if predicted_sigma_mv:
        tolerance = sigma_tolerance(len(rows))
        ratio = sigma / predicted_sigma_mv
        lines.append(f"| untrimmed sigma over the sizer's {predicted_sigma_mv:.3f} mV | {ratio:.3f}, allowed 1 +/- "
                     f"{tolerance:.2f}: {'PASS' if abs(ratio - 1) <= tolerance else 'FAIL'} |")
    return lines


def study(config, samples=40, corner="tt", out="build/trim", cores=2, predicted_sigma_mv=None):
    """Run the trim bench's samples under signoff; write offsets.csv and histograms.png in out."""
    if samples < 2:
        raise FlowError("a study needs at least 2 samples")
    out = Path(out)
    run = out / "signoff"
    output = offset_check.run_samples(config, samples, run, cores, BENCH, corner)
    rows = read_run(run, samples, output, corner)
    write_offsets(rows, out / "offsets.csv")
    command = " ".join(offset_check.signoff_command(config, samples, run, cores, BENCH, corner))
    plot(rows, out / "histograms.png", f"{samples} samples at {corner}")
    lines = [f"Trim study at {corner} ({command})", ""] + summary(rows, predicted_sigma_mv)
    lines += ["", f"offsets in {out / 'offsets.csv'}, histograms in {out / 'histograms.png'}"]
    return "\n".join(lines) + "\n", rows
