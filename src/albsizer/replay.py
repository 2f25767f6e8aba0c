"""Replay of the trim search with two DAC bit weights swapped, to pick the pair for the dac_swapped fault."""

import csv
import math
from pathlib import Path
from typing import NamedTuple

from . import FlowError

BITS = 6
HEADER = ("sample", "vos_untrimmed_mv")


class Ranking(NamedTuple):
    j: int
    k: int
    count: int
    worst_mv: float


def weights(bits=BITS, swap=None):
    """Bit weights in LSB, bit b first, with the weights of the pair (j, k) exchanged."""
    values = [2 ** bit for bit in range(bits)]
    if swap is None:
        return values
    j, k = swap
    if not all(isinstance(bit, int) and 0 <= bit < bits for bit in (j, k)):
        raise FlowError(f"swap {swap}: the bits must be integers from 0 to {bits - 1}")
    if j == k:
        raise FlowError(f"swap {swap}: a bit cannot be swapped with itself")
    values[j], values[k] = values[k], values[j]
    return values


def search(offset_mv, lsb_mv, bit_weights):
    """Magnitude code, sign bit and signed residual in mV of the bench's search on an ideal DAC."""
    sign = 1 if offset_mv < 0 else 0
    direction = 1 if sign else -1

    def residual(code):
        magnitude = sum(weight for bit, weight in enumerate(bit_weights) if code >> bit & 1)
        return offset_mv + direction * magnitude * lsb_mv

    code = 0
    for bit in reversed(range(len(bit_weights))):
        trial = code | 1 << bit
        if residual(trial) * offset_mv > 0:
            code = trial
    return code, sign, residual(code)


def replay(offsets, lsb_mv, swap, limit_mv=0.5):
    """Signed residual of every sample under the swap, and the sample numbers above the limit."""
    if not offsets:
        raise FlowError("no offsets to replay")
    if not (math.isfinite(lsb_mv) and lsb_mv > 0):
        raise FlowError(f"the LSB must be a positive number of mV, not {lsb_mv}")
    bit_weights = weights(BITS, swap)
    residuals = [search(offset, lsb_mv, bit_weights)[2] for offset in offsets]
    failing = [sample for sample, residual in enumerate(residuals, start=1) if abs(residual) > limit_mv]
    return residuals, failing


def bound_lsb(j, k):
    """Largest residual in LSB that a swap of weights 2^j and 2^k can leave inside the DAC range."""
    low, high = sorted((j, k))
    return 2 ** high - 2 ** low + 1


def rank(offsets, lsb_mv, limit_mv=0.5):
    """Every pair j < k, the pair failing most samples first."""
    rows = []
    for k in range(BITS):
        for j in range(k):
            residuals, failing = replay(offsets, lsb_mv, (j, k), limit_mv)
            rows.append(Ranking(j, k, len(failing), max(abs(residual) for residual in residuals)))
    return sorted(rows, key=lambda row: (-row.count, -row.worst_mv, row.k, row.j))


def read_offsets(path):
    """Untrimmed offsets in mV of a trim run's CSV file, sample 1 first."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None:
            raise FlowError(f"{path}:1: empty file, the header must begin with {','.join(HEADER)}")
        if tuple(field.strip() for field in header[:2]) != HEADER:
            raise FlowError(f"{path}:1: the header must begin with {','.join(HEADER)}, not {','.join(header)}")

        offsets = []
        for line, fields in enumerate(reader, start=2):
            if len(fields) < 2:
                raise FlowError(f"{path}:{line}: {len(fields)} fields, needs sample and vos_untrimmed_mv")
            sample, value = (field.strip() for field in fields[:2])
            try:
                number = int(sample)
            except ValueError:
                raise FlowError(f"{path}:{line}: sample {sample!r} is not an integer") from None
            expected = len(offsets) + 1
            if number < expected:
                raise FlowError(f"{path}:{line}: sample {number} again")
            if number > expected:
                raise FlowError(f"{path}:{line}: sample {number} follows {expected - 1}, a gap")
            try:
                offset = float(value)
            except ValueError:
                raise FlowError(f"{path}:{line}: {value!r} is not a number") from None
            if not math.isfinite(offset):
                raise FlowError(f"{path}:{line}: {value!r} is not a finite number")
            offsets.append(offset)
    if not offsets:
        raise FlowError(f"{path}:2: no samples after the header")
    return offsets


def report(offsets, lsb_mv, swap=None, limit_mv=0.5):
    """Markdown note on the given pair, or on the pair failing most samples when none is given."""
    if swap is None:
        best = rank(offsets, lsb_mv, limit_mv)[0]
        if best.count == 0:
            raise FlowError(f"no swap of two bits leaves a sample above {limit_mv} mV, so the fault would go unseen")
        swap, choice = (best.j, best.k), "the pair that fails most samples"
    else:
        choice = "the given pair"
    j, k = sorted(swap)
    residuals, failing = replay(offsets, lsb_mv, (j, k), limit_mv)
    bound = bound_lsb(j, k)

    lines = ["# Trim DAC swap replay", "",
             f"TRIM{j} and TRIM{k} carry weights {2 ** k} and {2 ** j} LSB instead of {2 ** j} and {2 ** k}. "
             f"This is {choice}. With an LSB of {lsb_mv:g} mV the search leaves {len(failing)} of {len(offsets)} "
             f"samples above {limit_mv:g} mV. This swap can leave at most {bound} LSB "
             f"({bound * lsb_mv:.3g} mV) inside the DAC range.", ""]
    if failing:
        lines += ["| Sample | Untrimmed (mV) | Trimmed (mV) |", "|---|---|---|"]
        lines += [f"| {sample} | {offsets[sample - 1]:.4g} | {residuals[sample - 1]:.4g} |" for sample in failing]
    return "\n".join(lines) + "\n"
