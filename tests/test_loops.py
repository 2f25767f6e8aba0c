import math
import shutil
import subprocess

import pytest

from albsizer import FlowError
from albsizer import benches
from albsizer import loops
from albsizer.loops import CommonModeCheck, DifferentialCheck
from albsizer.netlist import write_netlists

from conftest import ROOT, need

FAULTS = ROOT / "tests" / "faults"


@pytest.fixture(scope="module")
def netlists(sized_design, tmp_path_factory):
    need("ngspice")
    out = tmp_path_factory.mktemp("loops")
    write_netlists(sized_design.parent / "sizes.toml", out, backend="jinja")
    return out


# Differential loop: probe against open loop times feedback factor

def test_differential_margin_matches_open_loop_at_tt(netlists):
    check = loops.check_differential(netlists / "fc_ota.spice", root=ROOT)
    assert check.passed(), check.report()
    assert 0.85 < check.beta < 1
    assert check.probe_mhz == pytest.approx(check.open_mhz, rel=0.02)


def patched_bench(tmp_path, patch):
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "loop_dm.sp", tmp_path / "benches")
    text = patch.read_text()
    assert text.startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    return tmp_path / "benches" / "loop_dm.sp"


@pytest.mark.parametrize("fault", ["loop_dm_sign.patch", "loop_dm_factor.patch"])
def test_combination_fault_fails_the_comparison(netlists, tmp_path, fault):
    bench = patched_bench(tmp_path, FAULTS / fault)
    try:
        check = loops.check_differential(netlists / "fc_ota.spice", root=ROOT, bench=bench)
    except FlowError:
        return
    assert not check.passed(), check.report()


@pytest.mark.parametrize("probe, reference, passed", [
    (80.0, 78.01, True), (78.01, 80.0, True),
    (80.0, 77.99, False), (77.99, 80.0, False),
])
def test_differential_tolerance_in_both_orders(probe, reference, passed):
    check = DifferentialCheck(probe_deg=probe, probe_mhz=15, open_deg=reference, open_mhz=15, cin_ff=90, beta=0.9)
    assert check.passed() == passed


def test_positive_feedback_gives_no_margin(netlists, tmp_path):
    text = (ROOT / "benches" / "loop_dm.sp").read_text()
    swapped = text.replace("cfbp XP INN", "cfbp XP INP").replace("cfbn XN INP", "cfbn XN INN")
    swapped = swapped.replace("rfbp XP INN", "rfbp XP INP").replace("rfbn XN INP", "rfbn XN INN")
    assert swapped.count("XP INP") == 2
    bench = tmp_path / "loop_dm.sp"
    bench.write_text(swapped)
    with pytest.raises(FlowError):
        loops.check_differential(netlists / "fc_ota.spice", root=ROOT, bench=bench)


# Common-mode loop gain against the hand calculation

def test_common_mode_gain_matches_hand_at_tt(netlists):
    check = loops.check_common_mode(netlists / "fc_ota_core.spice", root=ROOT)
    assert check.passed(), check.report()
    # the feedback network's path through the tail sets most of the output resistance
    assert check.output_resistance < 5e6


def common_mode(probe_ratio):
    hand = 100e-6 / 2 * 25e3 * 40e-6 * 2e6
    return CommonModeCheck(error_gm=100e-6, cmc_resistance=25e3, controlled_gm=40e-6, into_cascode=1.0,
                           output_resistance=2e6, probe_db=20 * math.log10(hand * probe_ratio))


@pytest.mark.parametrize("ratio, passed", [(1.19, True), (0.81, True), (1.21, False), (0.79, False)])
def test_common_mode_tolerance_both_ways(ratio, passed):
    check = common_mode(ratio)
    assert check.ratio == pytest.approx(ratio)
    assert check.passed() == passed


def probe_figures():
    figures = {"loop_gain_db": 42.0}
    for group in loops.CM_DEVICES:
        figures.update({f"probe_{group}_gm": 50e-6, f"probe_{group}_gds": 1e-6, f"probe_{group}_gmbs": 10e-6})
    return figures


def test_hand_common_mode_reads_every_value():
    check = loops.hand_common_mode(probe_figures())
    assert check.error_gm == pytest.approx(50e-6)
    assert check.cmc_resistance == pytest.approx(1 / 52e-6)


@pytest.mark.parametrize("name, value, message", [
    ("probe_cmfb_load_gds", None, "no gds of cmfb_load"),
    ("probe_sink_cmfb_gm", 0.0, "sink_cmfb"),
    ("loop_gain_db", None, "no loop_gain_db"),
])
def test_hand_common_mode_missing_or_bad_value_fails(name, value, message):
    figures = probe_figures()
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises(FlowError, match=message):
        loops.hand_common_mode(figures)


def test_common_mode_probe_names_devices_in_the_core():
    lines = loops.cm_probe_lines()
    assert any("@m.xdut.xm5b.msky130_fd_pr__nfet_g5v0d10v5[gm]" in line for line in lines)
    assert not any("xcore" in line for line in lines)
    assert benches.core_device("xm5b", "nfet") == "@m.xdut.xcore.xm5b.msky130_fd_pr__nfet_g5v0d10v5"


# loop_cm bench

def test_swing_copy_at_zero_swing_repeats_the_balanced_figures(netlists):
    corner = {**benches.TT, "params": {"vd_swing": 0}}
    figures = benches.run(ROOT / "benches" / "loop_cm.sp", netlists / "fc_ota_core.spice", corner)
    assert figures["pm_swing_deg"] == pytest.approx(figures["pm_deg"], abs=0.01)
    assert figures["loop_gain_swing_db"] == pytest.approx(figures["loop_gain_db"], abs=0.01)


def test_each_copy_has_its_own_reference(netlists):
    extra = benches.echo("probe_ibias", "v(ibias)") + benches.echo("probe_sibias", "v(sibias)")
    loop = benches.run(ROOT / "benches" / "loop_cm.sp", netlists / "fc_ota_core.spice", extra=extra)
    op = benches.run(ROOT / "benches" / "op.sp", netlists / "fc_ota.spice", extra=benches.echo("probe_ibias", "v(ibias)"))
    assert loop["probe_ibias"] == pytest.approx(op["probe_ibias"], abs=1e-3)
    assert loop["probe_sibias"] == pytest.approx(op["probe_ibias"], abs=1e-3)


def test_reversed_common_mode_probe_gives_no_margin(netlists, tmp_path):
    text = (ROOT / "benches" / "loop_cm.sp").read_text()
    reversed_probe = text.replace("vprb CMFB_IN CMFB_OUT dc 0 ac 0", "vprb CMFB_OUT CMFB_IN dc 0 ac 0")
    assert reversed_probe != text
    bench = tmp_path / "loop_cm.sp"
    bench.write_text(reversed_probe)
    try:
        figures = benches.run(bench, netlists / "fc_ota_core.spice", folder=tmp_path / "run")
    except FlowError:
        return
    assert "pm_deg" not in figures
