import json
import os
import re
import shutil
import subprocess
import sys

import pytest

from albsizer import FlowError
from albsizer import benches
from albsizer import review
from albsizer import predict
from albsizer.crosscheck import GbwCheck, check_gbw
from albsizer.kit import mim_capacitance
from albsizer.netlist import _number as spice_number
from albsizer.netlist import write_netlists
from albsizer.spec import read_sizes, read_spec

from conftest import ROOT, need

BENCHES = ROOT / "benches"
HAND = ROOT / "tests" / "cases" / "sizes" / "fc_ota_hand.toml"
SIZES = read_sizes(HAND)
FOLDING_CURRENT = ROOT / "tests" / "faults" / "folding_current.patch"
LOAD = "cloadp OUTP 0 {cload}\n"
BOUNDS = re.compile(r"^\.param vdiff_max = (\S+) vin_max = (\S+) vcm_max = (\S+) vout_min = (\S+) vout_top = (\S+)$",
                    re.MULTILINE)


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


def run_bench(bench, netlist, folder):
    """Figures of one run and the lines in which the bench refuses to give them."""
    figures = benches.run(bench, netlist, folder=folder)
    refused = [line for line in (folder / "run.out").read_text().splitlines() if line.startswith("no figure")]
    return figures, refused


def op_verdict(tmp_path, netlist, edits, printed, reason):
    """Run the changed op bench; it prints its figures, or one refusal that gives the reason."""
    figures, refused = run_bench(changed_bench(tmp_path, "op", *edits), netlist, tmp_path / "run")
    assert ("idd_ua" in figures) == printed and ("vcm_error_mv" in figures) == printed
    assert len(refused) == (0 if printed else 1)
    assert printed or reason in refused[0], refused


def bounds(name="op"):
    match = BOUNDS.search((BENCHES / f"{name}.sp").read_text())
    assert match, f"{name}.sp has no bounds line"
    names = ("vdiff_max", "vin_max", "vcm_max", "vout_min", "vout_top")
    return {key: spice_number(value, name) for key, value in zip(names, match.groups())}


def shared_lines(name):
    """The bounds, their sources and the check of a bench, without the lines that print its figures."""
    text = (BENCHES / f"{name}.sp").read_text()
    bound_lines = text[text.index("* Bounds of a linear"):text.index("\n", text.index(".param vdiff_max"))]
    sources = [line for line in text.splitlines() if line.startswith("vlim")]
    check_start = text.index("* a figure only from a linear operating point")
    return bound_lines, sources, text[check_start:text.index("    else\n", check_start)]


def probe_op(netlist, *edits, tmp_path):
    """Signed output common-mode error and the output levels of the op bench's first point."""
    bench = changed_bench(tmp_path, "op", *edits) if edits else BENCHES / "op.sp"
    extra = (benches.echo("probe_cm", "(v(outp) + v(outn))/2 - v(vocm)")
             + benches.echo("probe_low", "min(v(outp), v(outn))") + benches.echo("probe_high", "max(v(outp), v(outn))"))
    return benches.run(bench, netlist, extra=extra)


def output_offset(expression):
    """The servo set to hold the expression's value across the outputs instead of zero."""
    return (("eservo SERVO 0 OUTP OUTN 1e4", f"eservo SERVO 0 value = {{1e4*(v(OUTP) - v(OUTN) - ({expression}))}}"),)


def input_offset(expression):
    """The dut's INP pin behind a source, so that the servo holds the expression's value across the inputs."""
    return (("xdut VDD 0 INP INN", "xdut VDD 0 INPD INN"),
            (LOAD, LOAD + f"voffset INP INPD {{{expression}}}\n"))


def vocm_offset(expression):
    """The dut's VOCM pin moved by the expression's value from the VOCM that the bench measures against."""
    return (("OUTP OUTN VOCM IBIAS", "OUTP OUTN VOCMD IBIAS"),
            (LOAD, LOAD + f"vcmoffset VOCMD VOCM {{{expression}}}\n"))


def by_code(first, second):
    """An expression with one value at TRIM6 low and another at TRIM6 high."""
    return f"{first:.6g} + {second - first:.6g}*t6"


# op

def test_op_figures_at_tt(netlist):
    figures = benches.run(BENCHES / "op.sp", netlist)
    assert 100 < figures["idd_ua"] < 250
    assert 0 <= figures["vcm_error_mv"] < 10


@pytest.mark.parametrize("factor", ["t6", "(1 - t6)"])
def test_op_prints_the_larger_code_in_either_order(tmp_path, netlist, factor):
    base = benches.run(BENCHES / "op.sp", netlist)
    extra = (f"iextra VDD 0 {{{factor}*10u}}\n"
             f"ishiftp VDD OUTP {{{factor}*0.5u}}\n"
             f"ishiftn VDD OUTN {{{factor}*0.5u}}\n")
    bench = changed_bench(tmp_path, "op", (LOAD, LOAD + extra))
    figures = benches.run(bench, netlist)
    assert figures["idd_ua"] == pytest.approx(base["idd_ua"] + 11, abs=0.2)
    assert figures["vcm_error_mv"] > base["vcm_error_mv"] + 1


# A linear operating point: op, noise and ac print figures only inside the bounds

def test_op_noise_and_ac_share_the_bounds_and_their_check():
    op = shared_lines("op")
    assert shared_lines("noise") == op
    assert shared_lines("ac") == op


def test_servo_benches_start_the_outputs_at_vocm():
    starts = {name: [line for line in (BENCHES / f"{name}.sp").read_text().splitlines() if line.startswith(".nodeset")]
              for name in ("op", "noise", "ac")}
    assert starts["op"] == [".nodeset v(outp)={vocm} v(outn)={vocm}"]
    assert starts["noise"] == starts["op"] and starts["ac"] == starts["op"]


def test_trim_range_bound_covers_the_sized_full_scale(sized_design):
    values = json.loads(sized_design.read_text())["values"]
    full_scale = max(corner["dac_full_scale_mv"] for corner in values.values()) * 1e-3
    ratio = bounds()["vin_max"] / full_scale
    assert 2.2 <= ratio <= 3.0, f"vin_max is {ratio:.2f} times the largest DAC full scale at the input"


@pytest.mark.parametrize("first, second, printed", [(0.98, 1.02, False), (-1.02, -0.98, False), (0.98, 0.9, True)])
def test_op_differential_output_at_its_bound(tmp_path, netlist, first, second, printed):
    limit = bounds()["vdiff_max"]
    op_verdict(tmp_path, netlist, output_offset(by_code(first * limit, second * limit)), printed, "differential output")


@pytest.fixture(scope="module")
def dac_shift(netlist, tmp_path_factory):
    """The servo's input (V) at codes 0111111 and 1111111 of the op bench, which the DAC alone sets."""
    check = "* a figure only from a linear operating point\n"
    printed = check + "".join(f'let shift{index} = vservo[{index}]\necho "shift{index} = $&shift{index}"\n' for index in (1, 2))
    figures = benches.run(changed_bench(tmp_path_factory.mktemp("shift"), "op", (check, printed)), netlist)
    return figures["shift1"], figures["shift2"]


def held(first, second, shift):
    """An input offset with which the servo holds first at codes 0000000 and 0111111 and second at 1111111."""
    return f"{first:.6g} - t5*(1 - t6)*({shift[0]:.6g}) + t6*({second - first - shift[1]:.6g})"


def test_dac_shift_is_the_full_scale_either_way(dac_shift):
    low, high = dac_shift
    assert low < 0 < high and low == pytest.approx(-high, rel=0.01)
    assert high < bounds()["vin_max"] / 2


@pytest.mark.parametrize("first, second, printed", [
    (0.98, 1.02, False), (-1.02, -0.98, False), (0.98, 0.95, True), (-0.95, -0.98, True)])
def test_op_servo_input_at_its_bound(tmp_path, netlist, dac_shift, first, second, printed):
    limit = bounds()["vin_max"]
    op_verdict(tmp_path, netlist, input_offset(held(first * limit, second * limit, dac_shift)), printed,
               "across the inputs")


@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_op_prints_the_signed_offset_of_code_zero(tmp_path, netlist, offset):
    # the full-scale codes see 2 mV more, which vos_mv must leave out
    figures = benches.run(changed_bench(tmp_path, "op", *input_offset(f"{offset:g} + 2m*t5")), netlist)
    assert figures["vos_mv"] == pytest.approx(offset * 1e3, abs=0.01)


@pytest.mark.parametrize("first, printed", [(1.02, False), (-1.02, False), (0.98, True)])
def test_op_code_zero_at_its_bound(tmp_path, netlist, dac_shift, first, printed):
    # code zero at first times the bound, both full-scale codes well inside it
    limit = bounds()["vin_max"]
    expression = (f"{first * limit:.6g} + {(0.5 - first) * limit:.6g}*t5"
                  f" - t5*((1 - t6)*({dac_shift[0]:.6g}) + t6*({dac_shift[1]:.6g}))")
    figures, refused = run_bench(changed_bench(tmp_path, "op", *input_offset(expression)), netlist, tmp_path / "run")
    assert ("vos_mv" in figures) == printed and ("idd_ua" in figures) == printed
    assert printed or (len(refused) == 1 and "across the inputs" in refused[0]), refused


@pytest.fixture(scope="module")
def vocm_edge(netlist, tmp_path_factory):
    """The shift of the dut's VOCM pin at which the op bench reads a common-mode error of exactly vcm_max."""
    limit = bounds()["vcm_max"]
    error = probe_op(netlist, tmp_path=tmp_path_factory.mktemp("probe"))["probe_cm"]
    shift = limit - error
    moved = probe_op(netlist, *vocm_offset(shift), tmp_path=tmp_path_factory.mktemp("probe"))["probe_cm"]
    return shift + limit - moved


@pytest.mark.parametrize("first, second, printed", [
    (-2e-3, 2e-3, False), (2e-3, -2e-3, False), (-2e-3, -4e-3, True)])
def test_op_common_mode_at_its_bound(tmp_path, netlist, vocm_edge, first, second, printed):
    op_verdict(tmp_path, netlist, vocm_offset(by_code(vocm_edge + first, vocm_edge + second)), printed, "common mode")


@pytest.fixture(scope="module")
def outputs(netlist, tmp_path_factory):
    figures = probe_op(netlist, tmp_path=tmp_path_factory.mktemp("probe"))
    return figures["probe_low"], figures["probe_high"]


@pytest.mark.parametrize("step, low, high, printed", [
    ("10m*t6", 1e-3, None, False), ("10m*(1 - t6)", 1e-3, None, False), ("10m*(1 - t6)", -1e-3, 9e-3, False),
    ("10m*t6", -1e-3, 11e-3, True)])
def test_op_outputs_at_the_swing_range(tmp_path, netlist, outputs, step, low, high, printed):
    # one code 10 mV above the other, and the range's ends just past or just inside the outputs
    top = "0.5" if high is None else f"{{vdd - {outputs[1] + high:.6g}}}"
    ends = ("vout_min = 0.6 vout_top = 0.5", f"vout_min = {outputs[0] + low:.6g} vout_top = {top}")
    op_verdict(tmp_path, netlist, (*vocm_offset(step), ends), printed, "outside")


@pytest.mark.parametrize("line", ["", ".param vdiff_max = 5m vin_max = 2x0m vcm_max = 0.1 vout_min = 0.6 vout_top = 0.5"])
def test_op_without_a_readable_bound_fails(tmp_path, netlist, line):
    bench = changed_bench(tmp_path, "op", (BOUNDS.search((BENCHES / "op.sp").read_text())[0], line))
    with pytest.raises(FlowError, match="ngspice failed on op"):
        benches.run(bench, netlist)


@pytest.fixture(scope="module")
def folding_current(tmp_path_factory, sized_design):
    """The sized design's netlists, written by a copy of the package with the folding-current bug planted.
    The bug's eight source units carry about 20 uA in the sized design; the hand sizes' units carry more."""
    need("patch")
    assert FOLDING_CURRENT.read_text().startswith("Deliberate test bug")
    copy = tmp_path_factory.mktemp("planted")
    for folder in ("src", "templates", "hdl", "layout"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    done = subprocess.run(["patch", "-p1", "-i", str(FOLDING_CURRENT)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    command = [sys.executable, "-m", "albsizer.cli", "netlist", "--backend", "jinja", "--sizes",
               str(sized_design.parent / "sizes.toml"), "--out", str(copy / "netlist")]
    done = subprocess.run(command, cwd=copy, env={**os.environ, "PYTHONPATH": str(copy / "src")},
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return copy / "netlist" / "fc_ota.spice"


@pytest.mark.parametrize("name, figure", [("op", "idd_ua"), ("noise", "vn_nv"), ("ac", "gbw_mhz")])
def test_current_into_a_folding_node_leaves_no_figure(tmp_path, folding_current, name, figure):
    figures, refused = run_bench(BENCHES / f"{name}.sp", folding_current, tmp_path / "run")
    assert figure not in figures
    assert len(refused) == 1 and "across the inputs" in refused[0], refused


@pytest.mark.parametrize("name, figure", [("op", "idd_ua"), ("noise", "vn_nv"), ("ac", "gbw_mhz")])
def test_current_just_inside_the_bound_prints(tmp_path, netlist, name, figure):
    # 95 % of the DAC's full magnitude, as a current taken from FOLDP into FOLDN
    current = 0.95 * predict.currents(SIZES, 10e-6).dac_full / 2
    line = f"itrim xdut.xcore.foldp xdut.xcore.foldn {current:.4g}\n"
    bench = changed_bench(tmp_path, name, (LOAD, LOAD + line))
    figures, refused = run_bench(bench, netlist, tmp_path / "run")
    assert figure in figures, refused


# noise

@pytest.mark.parametrize("factor", ["t6", "(1 - t6)"])
def test_noise_prints_the_larger_code_in_either_order(tmp_path, netlist, factor):
    base = benches.run(BENCHES / "noise.sp", netlist)
    # 20 kOhm in series with INP adds 18.2 nV/rtHz at 27 C at one of the two codes
    bench = changed_bench(tmp_path, "noise",
                          ("einp INP CMI", "einp INPX CMI"),
                          (LOAD, LOAD + f"rseries INPX INP {{1 + {factor}*20k}}\n"))
    figures = benches.run(bench, netlist)
    expected = (base["vn_nv"] ** 2 + 18.2 ** 2) ** 0.5
    assert figures["vn_nv"] == pytest.approx(expected, rel=0.03)


# ac and the hand GBW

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
    bench = changed_bench(tmp_path, "cm_sweep", (LOAD, LOAD + extra))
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
    bench = changed_bench(tmp_path, "op", (LOAD, LOAD + "xbroken OUTP nosuchcell\n"))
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

def test_zero_magnitude_sets_the_magnitude_bits_low():
    text = (BENCHES / "noise.sp").read_text()
    zero = review.zero_magnitude(text)
    assert all(f"vt{bit} TRIM{bit} 0 0" in zero.splitlines() for bit in range(6))
    assert "vt6 TRIM6 0 {t6*vdd}" in zero.splitlines()
    assert zero.count("\n") == text.count("\n")


def test_zero_magnitude_without_the_code_lines_fails():
    with pytest.raises(FlowError, match="vt1 TRIM1"):
        review.zero_magnitude("* noise\nvt0 TRIM0 0 {vdd}\n.end\n")


def test_dac_adds_noise_at_full_magnitude(netlist):
    zero, full = review.dac_noise(netlist, ROOT)
    assert full > zero
    assert (full ** 2 - zero ** 2) ** 0.5 < 0.6 * full


def test_unknown_corner_fails(spec):
    with pytest.raises(FlowError, match="no corner wet_hot"):
        review.corner(spec.limits, "wet_hot")


def test_unsplit_dac_moves_the_common_mode(netlist):
    zero, full, unsplit = review.unsplit_dac(netlist, ROOT)
    assert abs(full - zero) < 5
    assert unsplit > max(zero, full) + 10
