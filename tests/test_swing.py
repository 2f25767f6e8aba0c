"""benches/swing.sp on stand-ins for fc_ota with a known transfer, and on the sized design at tt."""

import math
import re

import numpy as np
import pytest

from albsizer import FlowError
from albsizer import benches
from albsizer.netlist import _number as spice_number

from conftest import ROOT, need

BENCH = ROOT / "benches" / "swing.sp"
CASES = ROOT / "tests" / "cases" / "swing"
FIGURES = {"vout_ppd_v", "swing_low_v", "swing_high_v"}
PARAM = re.compile(r"^\.param\s+(.*)$", re.MULTILINE)
# The bench prints six digits, and on a smooth transfer its ends lie within a few uV of the true ones
TIGHT = 2e-4
# The dip of the dip cases spans about 25 steps of the sweep, each 2 uV; interpolating across its
# edge, where the gain changes fastest, costs a few tenths of a millivolt
DIP = 1e-3


def params(name):
    """The .param values of a stand-in, so that the expected figures come from the file itself."""
    text = (CASES / f"{name}.sp").read_text()
    values = {}
    for line in PARAM.findall(text):
        for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
            values[key] = spice_number(value, name)
    return values


def swing(tmp_path, netlist):
    """Figures of one run of the bench and the lines in which it refuses to give them."""
    need("ngspice")
    folder = tmp_path / "run"
    figures = benches.run(BENCH, netlist, folder=folder)
    refused = [line for line in (folder / "run.out").read_text().splitlines() if line.startswith("no figure")]
    return figures, refused


def measured(tmp_path, name):
    figures, refused = swing(tmp_path, CASES / f"{name}.sp")
    assert not refused and set(figures) == FIGURES, (figures, refused)
    assert figures["vout_ppd_v"] == pytest.approx(figures["swing_high_v"] - figures["swing_low_v"], abs=2e-5)
    return figures


def test_tanh_gives_its_6db_range(tmp_path):
    a = params("tanh")["a"]
    figures = measured(tmp_path, "tanh")
    assert figures["vout_ppd_v"] == pytest.approx(2 * math.sqrt(2) * a, abs=TIGHT)
    assert figures["swing_low_v"] == pytest.approx(-math.sqrt(2) * a, abs=TIGHT)
    assert figures["swing_high_v"] == pytest.approx(math.sqrt(2) * a, abs=TIGHT)


# Each limit of these is sqrt(2) a of the tanh on its side; inverted swaps the outputs of upper_tight
@pytest.mark.parametrize("name, low, high", [
    ("upper_tight", "alo", "ahi"),
    ("lower_tight", "alo", "ahi"),
    ("inverted", "ahi", "alo"),
])
def test_asymmetric_ends_in_both_orders(tmp_path, name, low, high):
    values = params(name)
    figures = measured(tmp_path, name)
    assert figures["swing_low_v"] == pytest.approx(-math.sqrt(2) * values[low], abs=TIGHT)
    assert figures["swing_high_v"] == pytest.approx(math.sqrt(2) * values[high], abs=TIGHT)
    assert figures["vout_ppd_v"] == pytest.approx(math.sqrt(2) * (values["alo"] + values["ahi"]), abs=TIGHT)


def test_offsets_move_the_window(tmp_path):
    values = params("offset")
    figures = measured(tmp_path, "offset")
    assert figures["swing_low_v"] == pytest.approx(values["c"] - math.sqrt(2) * values["a"], abs=TIGHT)
    assert figures["swing_high_v"] == pytest.approx(values["c"] + math.sqrt(2) * values["a"], abs=TIGHT)


def dip_reference(values):
    """Ends of a dip stand-in's 6 dB range from its analytic gain on a grid of 10 nV, the gain at the dip
    over the peak, and the differential output at the dip."""
    a, g0, d, x1, w = (values[key] for key in ("a", "g0", "d", "x1", "w"))
    x = np.arange(-3e-3, 3e-3, 1e-8)
    gain = g0 / np.cosh(g0 * x / (2 * a)) ** 2 - d * g0 / np.cosh((x - x1) / w) ** 2
    vout = 2 * a * np.tanh(g0 * x / (2 * a)) - d * g0 * w * (np.tanh((x - x1) / w) + np.tanh(x1 / w))
    top = int(np.argmax(gain))
    half = gain[top] / 2
    hi = top + int(np.argmax(gain[top:] < half))
    lo = top - int(np.argmax(gain[top::-1] < half))
    assert gain[lo] < half and gain[hi] < half
    low = np.interp(half, [gain[lo], gain[lo + 1]], [vout[lo], vout[lo + 1]])
    high = np.interp(half, [gain[hi], gain[hi - 1]], [vout[hi], vout[hi - 1]])
    dip = gain[np.abs(x - x1) < 5 * w].min() / gain[top]
    return low, high, dip, np.interp(x1, x, vout)


@pytest.mark.parametrize("name, stops", [("dip_under", True), ("dip_over", False)])
def test_dip_just_past_half_stops_the_range(tmp_path, name, stops):
    low, high, dip, at_dip = dip_reference(params(name))
    # the case itself: a dip to just under, or just over, half the peak
    assert (0.48 < dip < 0.5) if stops else (0.5 < dip < 0.52), dip
    figures = measured(tmp_path, name)
    assert (figures["swing_high_v"] < at_dip) == stops
    assert figures["swing_high_v"] == pytest.approx(high, abs=DIP)
    assert figures["swing_low_v"] == pytest.approx(low, abs=DIP)


def test_range_just_over_the_step_limit(tmp_path):
    a = params("coarse_over")["a"]
    figures = measured(tmp_path, "coarse_over")
    # about 55 steps within the range: the interpolation keeps it within 0.1 %
    assert figures["vout_ppd_v"] == pytest.approx(2 * math.sqrt(2) * a, rel=1e-3)


@pytest.mark.parametrize("name, reason", [
    ("linear", "stays above half its peak"),
    ("one_sided", "stays above half its peak"),
    ("dead", "does not move with the input"),
    ("coarse_under", "too coarse"),
])
def test_no_figure(tmp_path, name, reason):
    figures, refused = swing(tmp_path, CASES / f"{name}.sp")
    assert not FIGURES & set(figures), figures
    assert len(refused) == 1 and reason in refused[0], refused


def test_garbled_or_missing_stand_in_fails(tmp_path):
    with pytest.raises(FlowError, match="ngspice failed"):
        swing(tmp_path, CASES / "garbled.sp")
    with pytest.raises(FlowError, match="no such netlist"):
        swing(tmp_path, CASES / "missing.sp")


def test_sized_design_at_tt(tmp_path, default_netlist):
    netlist = default_netlist
    figures, refused = swing(tmp_path, netlist)
    assert not refused and set(figures) == FIGURES, (figures, refused)
    low, high = figures["swing_low_v"], figures["swing_high_v"]
    # each output moves by half the differential output from VOCM, and stays between the rails
    assert 3.0 < figures["vout_ppd_v"] < 2 * 3.3
    assert low < 0 < high

    # Second estimate: the small-signal gain at 10 Hz with a servo holding the differential output at
    # each end must be half of that at zero, where the peak lies at tt. The gain there falls by about
    # 0.4 % of its half-peak value per mV of output, so a ratio within 0.01 of 0.5 holds each end to
    # within about 5 mV.
    corner = dict(benches.TT, params={"vlow": low, "vhigh": high})
    check = benches.run(CASES / "ac_levels.sp", netlist, corner, folder=tmp_path / "ac_levels")
    assert check["held_low"] == pytest.approx(low, abs=1e-3)
    assert check["held_high"] == pytest.approx(high, abs=1e-3)
    assert check["gain_low"] / check["gain_zero"] == pytest.approx(0.5, abs=0.01)
    assert check["gain_high"] / check["gain_zero"] == pytest.approx(0.5, abs=0.01)
