import math
import re

import pytest

from albsizer import FlowError
from albsizer import benches
from albsizer import kit
from albsizer.netlist import _number as spice_number

from conftest import ROOT, need

BENCH = ROOT / "benches" / "startup.sp"
CASES = ROOT / "tests" / "cases" / "startup"
STARTS = ("low_low", "high_high", "high_low", "low_high")
VDD = benches.TT["vdd"]


def bench_bounds():
    match = re.search(r"^\.param band = (\S+) tbound = (\S+)$", BENCH.read_text(), re.MULTILINE)
    assert match, "startup.sp has no band and tbound line"
    return spice_number(match[1], "band"), spice_number(match[2], "tbound")


BAND, TBOUND = bench_bounds()


def run_startup(folder, netlist, bench=BENCH, **params):
    """Figures of one run and the lines in which the bench refuses to give them."""
    need("ngspice")
    corner = dict(benches.TT, params=params)
    figures = benches.run(bench, netlist, corner=corner, folder=folder)
    refused = [line for line in (folder / "run.out").read_text().splitlines() if line.startswith("no figure")]
    return figures, refused


def relax_time(tau, swing):
    """Time for an exponential decay from swing to the band edge."""
    return tau * math.log(swing / BAND)


# Stand-ins

def test_known_settle_times(tmp_path):
    figures, refused = run_startup(tmp_path, CASES / "relax.spice")
    assert not refused
    same_side = relax_time(1e-6, VDD / 2) * 1e6
    mixed = relax_time(1e-6, VDD) * 1e6
    expected = {"low_low": same_side, "high_high": same_side, "high_low": mixed, "low_high": mixed}
    for start in STARTS:
        assert figures[f"settle_{start}_us"] == pytest.approx(expected[start], rel=1e-3), start
    assert figures["settle_us"] == pytest.approx(mixed, rel=1e-3)


@pytest.mark.parametrize("slow, params", [
    ("high_high", {"tau_high": "3u"}),
    ("low_low", {"tau_low": "3u"}),
])
def test_latest_start_is_picked(tmp_path, slow, params):
    figures, refused = run_startup(tmp_path, CASES / "relax.spice", **params)
    assert not refused
    expected = relax_time(3e-6, VDD / 2) * 1e6
    assert figures[f"settle_{slow}_us"] == pytest.approx(expected, rel=1e-3)
    assert figures["settle_us"] == figures[f"settle_{slow}_us"]
    others = [figures[f"settle_{start}_us"] for start in STARTS if start != slow]
    assert max(others) < 0.6 * figures["settle_us"]


@pytest.mark.parametrize("ratio, printed", [(0.995, True), (1.005, False)])
def test_time_bound(tmp_path, ratio, printed):
    tau = ratio * TBOUND / math.log(VDD / BAND)
    figures, refused = run_startup(tmp_path, CASES / "relax.spice", tau_diff=f"{tau:.6e}")
    assert ("settle_us" in figures) == printed
    if printed:
        assert figures["settle_us"] == pytest.approx(ratio * TBOUND * 1e6, rel=1e-3)
    else:
        assert len(refused) == 1 and "not every start settles" in refused[0], refused


def test_output_stuck_at_rail(tmp_path):
    figures, refused = run_startup(tmp_path, CASES / "stuck.spice")
    assert figures == {}
    assert len(refused) == 1 and "not every start settles" in refused[0], refused


def test_outputs_not_at_rails(tmp_path):
    figures, refused = run_startup(tmp_path, CASES / "pinned.spice")
    assert figures == {}
    assert len(refused) == 1 and "never left the band" in refused[0], refused


@pytest.mark.parametrize("case", ["garbled.spice", "no_sense.spice"])
def test_broken_stand_in(tmp_path, case):
    with pytest.raises(FlowError, match="ngspice failed"):
        run_startup(tmp_path, CASES / case)


# The sized design

def instance_size(text, name):
    """w and l of one instance in a vlsirtools netlist."""
    match = re.search(rf"^{name}\n(?:\+.*\n)*?\+ w='([^']+)' l='([^']+)'", text, re.MULTILINE)
    assert match, f"the netlist has no {name} with w and l"
    return float(match[1]), float(match[2])


@pytest.fixture(scope="module")
def design_run(default_netlist, tmp_path_factory):
    """The bench on the sized design at tt, also printing the common mode of the high/high start."""
    probe = "\n".join([
        "let cm_high = (v(outp2) + v(outn2))/2 - v(vocm)",
        "let dm_high = v(outp2) - v(outn2)",
        "meas tran cm_early find cm_high at = 2u",
        "meas tran dm_early find dm_high at = 2u",
        "let cm_final = cm_high[length(cm_high) - 1]",
        'echo "cm_early = $&cm_early"',
        'echo "dm_early = $&dm_early"',
        'echo "cm_final = $&cm_final"',
    ])
    folder = tmp_path_factory.mktemp("startup_design")
    bench = folder / "startup.sp"
    bench.write_text(BENCH.read_text().replace("\n.endc", "\n" + probe + "\n.endc", 1))
    return run_startup(folder / "run", default_netlist, bench=bench)


def test_design_settles_within_bound(design_run):
    figures, refused = design_run
    assert not refused
    assert 0 < figures["settle_us"] < TBOUND * 1e6
    assert figures["settle_us"] == max(figures[f"settle_{start}_us"] for start in STARTS)


def test_settle_time_follows_sense_time_constant(design_run, default_netlist):
    """The high/high start's tail decays with the sense network's R*C.

    After the fall from the rail the loop holds VCMS at VOCM, and the charge left on the two MIM
    capacitors bleeds through the two xhigh_po lines, so the output common mode approaches its final
    value with tau = R*C of one line and one capacitor. From the error at 2 us, that decay reaches
    the band edge at the estimate below, which must lie within 30 % of the bench's figure.
    """
    figures, refused = design_run
    assert not refused
    assert abs(figures["dm_early"]) < 0.1 * BAND

    text = default_netlist.read_text()
    width, length = instance_size(text, "xrsp")
    cap_width, cap_length = instance_size(text, "xcsp")
    tau = kit.xhigh_po_resistance(length, width) * kit.mim_capacitance(cap_width, cap_length)

    final = figures["cm_final"]
    tail = figures["cm_early"] - final
    edge = BAND - math.copysign(final, tail)
    estimate = 2e-6 + tau * math.log(abs(tail) / edge)
    assert figures["settle_high_high_us"] == pytest.approx(estimate * 1e6, rel=0.3)


def test_own_row_holds_the_bench_bound():
    from albsizer.spec import read_toml

    rows = {row["name"]: row for row in read_toml(ROOT / "signoff" / "fc_ota.toml")["spec"]}
    assert rows["startup"]["figure"] == "startup.settle_us"
    assert rows["startup"]["max"] * 1e-6 == pytest.approx(TBOUND)
    assert f"within {BAND * 1e3:g} mV of VOCM" in rows["startup"]["about"]

