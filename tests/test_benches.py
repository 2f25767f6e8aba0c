from pathlib import Path

import pytest

from albsizer import FlowError
from albsizer import benches
from albsizer import review
from albsizer.crosscheck import GbwCheck, check_gbw
from albsizer.kit import mim_capacitance
from albsizer.netlist import write_netlists
from albsizer.spec import read_sizes, read_spec

from conftest import ROOT, need

BENCHES = ROOT / "benches"
HAND = ROOT / "tests" / "cases" / "sizes" / "fc_ota_hand.toml"
SIZES = read_sizes(HAND)


@pytest.fixture(scope="module")
def spec():
    return read_spec(ROOT / "specs" / "fc_ota.toml", root=ROOT)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory, spec):
    need("ngspice")
    out = tmp_path_factory.mktemp("netlist")
    write_netlists(HAND, out, backend="jinja")
    return out / "fc_ota.spice"


def changed_bench(tmp_path, name, *edits):
    text = (BENCHES / f"{name}.sp").read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / f"{name}.sp"
    path.write_text(text)
    return path


def servo_offset(volts, name="SERVO"):
    return (f"eservo {name} 0 OUTP OUTN 1e4",
            f"eservo {name} 0 value = {{1e4*(v(OUTP) - v(OUTN) - {volts})}}")


# op

def test_op_figures_at_tt(netlist):
    figures = benches.run(BENCHES / "op.sp", netlist)
    assert 100 < figures["idd_ua"] < 250
    assert 0 <= figures["vcm_error_mv"] < 10


@pytest.mark.parametrize("volts, printed", [(4.9e-3, True), (5.1e-3, False), (-5.1e-3, False)])
def test_op_prints_only_with_the_output_near_zero(tmp_path, netlist, volts, printed):
    bench = changed_bench(tmp_path, "op", servo_offset(volts))
    figures = benches.run(bench, netlist)
    assert ("idd_ua" in figures) == printed
    assert ("vcm_error_mv" in figures) == printed


@pytest.mark.parametrize("factor", ["t6", "(1 - t6)"])
def test_op_prints_the_larger_code_in_either_order(tmp_path, netlist, factor):
    base = benches.run(BENCHES / "op.sp", netlist)
    extra = (f"iextra VDD 0 {{{factor}*10u}}\n"
             f"ishiftp VDD OUTP {{{factor}*0.5u}}\n"
             f"ishiftn VDD OUTN {{{factor}*0.5u}}\n")
    bench = changed_bench(tmp_path, "op", ("cloadp OUTP 0 2p\n", "cloadp OUTP 0 2p\n" + extra))
    figures = benches.run(bench, netlist)
    assert figures["idd_ua"] == pytest.approx(base["idd_ua"] + 11, abs=0.2)
    assert figures["vcm_error_mv"] > base["vcm_error_mv"] + 1


# noise

@pytest.mark.parametrize("factor", ["t6", "(1 - t6)"])
def test_noise_prints_the_larger_code_in_either_order(tmp_path, netlist, factor):
    base = benches.run(BENCHES / "noise.sp", netlist)
    # 20 kOhm in series with INP adds 18.2 nV/rtHz at 27 C at one of the two codes
    bench = changed_bench(tmp_path, "noise",
                          ("einp INP CMI", "einp INPX CMI"),
                          ("cloadp OUTP 0 2p\n", f"cloadp OUTP 0 2p\nrseries INPX INP {{1 + {factor}*20k}}\n"))
    figures = benches.run(bench, netlist)
    expected = (base["vn_nv"] ** 2 + 18.2 ** 2) ** 0.5
    assert figures["vn_nv"] == pytest.approx(expected, rel=0.03)


def test_noise_prints_nothing_with_the_output_off_zero(tmp_path, netlist):
    bench = changed_bench(tmp_path, "noise", servo_offset(5.1e-3, "SA"))
    assert "vn_nv" not in benches.run(bench, netlist)


# ac and the hand GBW

def test_ac_prints_nothing_with_the_output_off_zero(tmp_path, netlist):
    bench = changed_bench(tmp_path, "ac", servo_offset(5.1e-3, "SA"))
    figures = benches.run(bench, netlist)
    assert "gbw_mhz" not in figures and "gain_db" not in figures


def test_gbw_against_hand_calculation(netlist, spec):
    check = check_gbw(netlist, SIZES, root=ROOT)
    assert check.passed(), check.report()
    assert 150e-6 < check.gm1 < 500e-6
    doubled = check_gbw(netlist, SIZES, cload=4e-12, root=ROOT)
    assert not doubled.passed(), doubled.report()


def hand(ratio):
    check = GbwCheck(gm1=300e-6, cload=2e-12, csense=0.5e-12, cdevices=0.1e-12, simulated_hz=0.0)
    return GbwCheck(**{**check.__dict__, "simulated_hz": check.hand_hz * ratio})


@pytest.mark.parametrize("ratio, passed", [
    (1.0, True), (1.149, True), (1.151, False), (0.851, True), (0.849, False), (2.0, False), (0.5, False)])
def test_gbw_tolerance_both_sides(ratio, passed):
    assert hand(ratio).passed() == passed


def test_mim_capacitance_of_the_sense_capacitor(pdk_root):
    # typical corner: 2.0 fF/um2 and 0.19 fF/um
    assert mim_capacitance(15, 15) == pytest.approx(2.0e-15 * 225 + 0.19e-15 * 60, rel=1e-9)


# cm_sweep

def test_cm_sweep_at_tt(netlist):
    figures = benches.run(BENCHES / "cm_sweep.sp", netlist)
    assert 0 <= figures["cm_shift_max_mv"] < 10


@pytest.mark.parametrize("current", ["pwl(0 0 0.1m 0 0.11m 1u 0.25m 1u 0.26m 0)", "pwl(0 0 9.8m 0 9.81m 1u 10.2m 1u 10.21m 0)"])
def test_cm_sweep_takes_the_larger_half_in_either_order(tmp_path, netlist, current):
    base = benches.run(BENCHES / "cm_sweep.sp", netlist)
    extra = f"ishiftp VDD OUTP {current}\nishiftn VDD OUTN {current}\n"
    bench = changed_bench(tmp_path, "cm_sweep", ("cloadp OUTP 0 2p\n", "cloadp OUTP 0 2p\n" + extra))
    figures = benches.run(bench, netlist)
    assert figures["cm_shift_max_mv"] > base["cm_shift_max_mv"] + 2


def test_cm_sweep_fails_when_the_output_stays_inside_2_v(tmp_path, netlist):
    bench = changed_bench(tmp_path, "cm_sweep", ("pwl(0 0 5m 10m 15m -10m)", "pwl(0 0 5m 0.1m 15m -0.1m)"))
    with pytest.raises(FlowError, match="ngspice failed on cm_sweep"):
        benches.run(bench, netlist)


# runs that can't give a figure

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FlowError, match="no such netlist"):
        benches.run(BENCHES / "op.sp", tmp_path / "none.spice")


def test_missing_bench_fails(netlist, tmp_path):
    with pytest.raises(FlowError, match="no such bench"):
        benches.run(tmp_path / "none.sp", netlist)


def test_ngspice_error_fails(tmp_path, netlist):
    bench = changed_bench(tmp_path, "op", ("cloadp OUTP 0 2p\n", "cloadp OUTP 0 2p\nxbroken OUTP nosuchcell\n"))
    with pytest.raises(FlowError, match="ngspice failed on op"):
        benches.run(bench, netlist)


@pytest.mark.parametrize("line", ["idd_ua = 12x", "idd_ua = nan", "idd_ua = inf"])
def test_garbled_figure_fails(line):
    with pytest.raises(FlowError, match="idd_ua"):
        benches.parse_figures(f"Doing analysis\n{line}\n")


def test_bench_without_title_fails(tmp_path, netlist):
    bench = tmp_path / "untitled.sp"
    bench.write_text("vdd VDD 0 1\n.end\n")
    with pytest.raises(FlowError, match="title line"):
        benches.run(bench, netlist)


# the review's cases 2 and 3

def test_full_magnitude_of_the_jinja_netlist(netlist, spec):
    moved, count = review.full_magnitude(netlist.read_text())
    assert count == SIZES.dac.bits
    assert "FOLDP VBD" not in moved


def test_full_magnitude_of_the_hdl21_netlist(tmp_path, spec):
    write_netlists(HAND, tmp_path)
    moved, count = review.full_magnitude((tmp_path / "fc_ota.spice").read_text())
    assert count == SIZES.dac.bits


def test_full_magnitude_without_a_dac_fails():
    with pytest.raises(FlowError, match="no DAC half"):
        review.full_magnitude("* no dac\n.subckt fc_ota A B\n.ends\n")


def test_unknown_corner_fails(spec):
    with pytest.raises(FlowError, match="no corner wet_hot"):
        review.corner(spec.limits, "wet_hot")


def test_unsplit_dac_moves_the_common_mode(netlist):
    split, unsplit = review.unsplit_dac(netlist, ROOT)
    assert unsplit > split + 10
