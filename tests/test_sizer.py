import json
import math
import re
import subprocess

import pytest

from albsizer import FlowError
from albsizer import benches
from albsizer import crosscheck
from albsizer import kit
from albsizer import lookup
from albsizer import predict
from albsizer import review
from albsizer import search
from albsizer import sizer
from albsizer.cli import main
from albsizer.netlist import write_netlists
from albsizer.spec import read_sizes
from albsizer.tables import Table
from albsizer.target import Row, read_target

from conftest import ROOT, build_lock, need

CASES = ROOT / "tests" / "cases" / "sizer"
TARGET = ROOT / "specs" / "fc_ota.toml"

# Tests of one sized design run in one worker, which sizes it once
SIZED = pytest.mark.xdist_group("sized")


def row(name="gbw", quantity="gbw", low=None, high=None, corners=()):
    return Row(name, quantity, low, high, False, "", corners)


# Rows and their worst corners

def test_worst_corner_of_a_min_row_in_either_order():
    bound = row(low=10)
    assert bound.worst({"tt": 12.0, "ss_hot": 11.0}) == "ss_hot"
    assert bound.worst({"ss_hot": 11.0, "tt": 12.0}) == "ss_hot"


def test_worst_corner_of_a_max_row_in_either_order():
    bound = row(low=None, high=25)
    assert bound.worst({"tt": 16.0, "sf_hot": 20.0}) == "sf_hot"
    assert bound.worst({"sf_hot": 20.0, "tt": 16.0}) == "sf_hot"


def test_a_row_judged_at_tt_alone_ignores_the_other_corners():
    bound = row(high=0.5, corners=("tt",))
    assert bound.worst({"tt": 0.2, "ss_hot": 0.4}) == "tt"
    with pytest.raises(FlowError, match="judged at none"):
        bound.worst({"ss_hot": 0.4})


def test_guard_band_edges():
    low, high = row(low=10), row(high=25)
    assert low.margin(11.0, 0.1) == pytest.approx(0.0)
    assert low.margin(10.99, 0.1) < 0
    assert high.margin(22.5, 0.1) == pytest.approx(0.0)
    assert high.margin(22.51, 0.1) < 0
    assert low.margin(math.nan) == -math.inf



def test_guard_band_of_a_gain_row_is_taken_on_the_linear_gain():
    gain = Row("dc_gain", "dc_gain", 60, None, False, "dB")
    edge = 20 * math.log10(1000 * 1.1)
    assert gain.guarded(0.1) == pytest.approx(edge)
    assert gain.margin(edge + 0.01, 0.1) > 0
    assert gain.margin(edge - 0.01, 0.1) < 0
    # 10 % of the figure in dB would ask for 66 dB
    assert gain.margin(61.0, 0.1) > 0
    loss = Row("loss", "dc_gain", None, -20, False, "dB")
    assert loss.guarded(0.1) == pytest.approx(-20 + 20 * math.log10(0.9))
    assert loss.margin(-20.9, 0.1) < 0 < loss.margin(-21.0, 0.1)

def _found(supply, swing, area):
    figures = {"supply_current": supply, "output_swing": swing, "area": area}
    return search.Result(None, None, {"tt": {"figures": figures}}, [], 0.1)


AREA_ROW = [Row("area", "area", None, 25000, True, "um2")]


@pytest.mark.parametrize("kept, other", [
    # within the supply band the wider swing wins
    ((190.0, 2.6, 21000), (170.0, 2.2, 20000)),
    # past the band the wider swing is left out
    ((170.0, 2.2, 20000), (200.0, 3.0, 20000)),
    # a design inside the area row comes first
    ((175.0, 2.2, 24000), (170.0, 2.6, 30000)),
    # past the area row, the nearer one in steps of 10 % of its limit
    ((175.0, 2.2, 26000), (170.0, 2.6, 30000)),
    ((175.0, 2.2, 27500), (170.0, 2.6, 27600)),
    # within one step the wider swing wins
    ((175.0, 2.6, 27000), (170.0, 2.2, 26000)),
    # the swing that cm_tracking needs comes before the area row, just at it and just under
    ((175.0, 3.0, 27600), (170.0, 2.99, 25100)),
    ((175.0, 3.0, 27600), (170.0, 2.94, 24000)),
])
def test_choice_in_either_order(kept, other):
    kept, other = _found(*kept), _found(*other)
    assert search.choose([kept, other], AREA_ROW) is kept
    assert search.choose([other, kept], AREA_ROW) is kept


def test_choice_from_nothing_fails():
    with pytest.raises(FlowError, match="no sized design"):
        search.choose([], [])


# Targets

def test_default_target_reads_the_limits_file():
    target = read_target(TARGET, root=ROOT)
    assert [corner.name for corner in target.corners] == ["tt", "ss_hot", "ff_cold", "sf_hot", "fs_cold"]
    assert [row.name for row in target.rows if row.stretch] == ["output_swing", "cm_error", "area"]
    assert next(row for row in target.rows if row.name == "trimmed_offset").corners == ("tt",)
    assert target.bench.cload == pytest.approx(2e-12)
    assert (target.bench.cs, target.bench.cp) == (pytest.approx(100e-15), pytest.approx(50e-15))


def test_target_with_its_own_rows_and_corners():
    target = read_target(CASES / "own_rows.toml", root=ROOT)
    assert [corner.name for corner in target.corners] == ["tt", "ss_hot"]
    assert [row.quantity for row in target.rows] == ["gbw", "input_noise", "supply_current"]
    assert target.corners[1].res == "high"


@pytest.mark.parametrize("name, message", [
    ("unknown_key.toml", "unknown key load_pf"),
    ("missing_value.toml", "missing value sensor.cp_ff"),
    ("garbled.toml", "not valid TOML"),
    ("absent.toml", "no such file"),
    ("limits_and_rows.toml", "either limits or own"),
    ("unknown_figure.toml", "no prediction for row 'input_noise'"),
    ("no_supply_row.toml", "needs a supply_current row"),
    ("vocm_fixed.toml", "bench.vocm must be"),
    ("corner_without_vdd.toml", "corner 'ss_hot' needs name, process, vdd and temp"),
])
def test_bad_target_fails(name, message):
    with pytest.raises(FlowError, match=message):
        read_target(CASES / name, root=ROOT)


def test_bad_target_writes_nothing(tmp_path, capsys):
    out = tmp_path / "out"
    code = main(["size", str(CASES / "garbled.toml"), "--out", str(out)])
    assert code == 1
    assert "not valid TOML" in capsys.readouterr().err
    assert not out.exists()


def test_missing_tables_are_named(tmp_path):
    target = read_target(CASES / "own_rows.toml", root=ROOT)
    with pytest.raises(FlowError, match="no table .*nfet_g5v0d10v5-tt-27.pkl for corner tt"):
        lookup.Kit(target.corners, tmp_path)


def _supply_quoted(error):
    return float(re.search(r"and ([0-9.]+) uA from the supply", error)[1])


def test_target_past_the_tables_names_the_row(spec_tables, tmp_path, capsys):
    out = tmp_path / "out"
    code = main(["size", str(CASES / "gbw_past_reach.toml"), "--tables", str(spec_tables), "--out", str(out)])
    error = capsys.readouterr().err
    assert code == 1
    assert "within 360 uA" in error and "\n  gbw " in error
    assert error.count("closest design") == 1
    assert "supply_current stops the search" in error
    assert _supply_quoted(error) <= 360
    assert not out.exists()


def test_target_just_inside_the_tables_is_sized(spec_tables, tmp_path):
    sizer.size(CASES / "gbw_within_reach.toml", out=tmp_path, tables=spec_tables, root=ROOT)
    design = json.loads((tmp_path / "design.json").read_text())
    assert design["rows"]["gbw"]["predicted"]["tt"] >= 35 * 1.1
    assert design["rows"]["supply_current"]["predicted"]["tt"] <= 400 * 0.9


def test_a_current_that_the_scaled_step_skips_is_tried(spec_tables):
    target = read_target(CASES / "skipped_current.toml", root=ROOT)
    search_ = search.Sizer(target, lookup.Kit(target.corners, spec_tables))
    choice = search.Choice(5.0, 8.0, 6.0)
    start = search_.start_current()
    first = search_.attempt(choice, start)
    step = search_.next_current(first, start)
    assert not first.holds()
    assert search_.attempt(choice, step).supply() > 88 * 0.9
    result = search_.fit(choice, start)
    assert isinstance(result, search.Result)
    assert start < result.pair_current() < step


def test_target_with_a_skipped_current_is_sized(spec_tables, tmp_path):
    sizer.size(CASES / "skipped_current.toml", out=tmp_path, tables=spec_tables, root=ROOT)
    design = json.loads((tmp_path / "design.json").read_text())
    assert max(design["rows"]["supply_current"]["predicted"].values()) <= 88 * 0.9


def test_refusal_names_one_design_inside_the_bound_and_supply_current(spec_tables, tmp_path, capsys):
    out = tmp_path / "out"
    code = main(["size", str(CASES / "refused_by_supply.toml"), "--tables", str(spec_tables), "--out", str(out)])
    error = capsys.readouterr().err
    assert code == 1
    assert error.count("closest design") == 1
    assert _supply_quoted(error) <= 90 * 0.9
    assert "\n  gbw " in error and "short by" in error
    assert "supply_current stops the search" in error
    assert not out.exists()


def test_refusal_that_current_cannot_help_leaves_supply_current_out(spec_tables, tmp_path, capsys):
    out = tmp_path / "out"
    code = main(["size", str(CASES / "refused_by_offset.toml"), "--tables", str(spec_tables), "--out", str(out)])
    error = capsys.readouterr().err
    assert code == 1
    assert "\n  trimmed_offset " in error
    assert "supply_current stops" not in error
    assert not out.exists()


# Interpolation and the kit

def test_interpolation_agrees_with_pygmid(spec_tables):
    path = spec_tables / "pfet_g5v0d10v5-ss-125.pkl"
    curves, table = lookup.Curves(path), Table(path)
    for l, vgs, vds, vsb in [(1.0, 0.93, 1.27, 0.0), (8.0, 1.234, 0.45, 0.31), (0.5, 2.01, 3.05, 0.9)]:
        ours = curves.at(l, vgs, vds, vsb)
        for key in ("ID", "GM", "GDS", "CGG", "SID"):
            theirs = float(table.look_up(key, L=l, VGS=vgs, VDS=vds, VSB=vsb))
            assert ours[key] == pytest.approx(theirs, rel=1e-9), key


def test_length_off_the_grid_fails(spec_tables):
    curves = lookup.Curves(spec_tables / "nfet_g5v0d10v5-tt-27.pkl")
    with pytest.raises(FlowError, match="no length 1.2 um"):
        curves.at(1.2, 1.0, 1.0)


def _ngspice(tmp_path, pdk_root, body, name, models="combined"):
    deck = tmp_path / f"{name}.sp"
    deck.write_text(f"* {name}\n.lib {pdk_root}/sky130A/libs.tech/{models}/sky130.lib.spice tt\n"
                    f".option num_threads=1\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    values = {}
    for line in done.stdout.splitlines():
        if "=" in line and line.split("=")[0].strip() in ("resistance", "end_cap"):
            key, value = line.split("=")
            values[key.strip()] = float(value)
    return values


# An ac current into one end, the other end grounded: 1/R plus j w C/2 of the kit's model
SENSE_LINE_DECK = """xr a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=3500
va a 0 dc 0.01 ac 1
.control
op
let resistance = -0.01/i(va)
echo "resistance = $&resistance"
ac lin 1 1e6 1e6
let end_cap = -imag(i(va))/(2*pi*1e6)
echo "end_cap = $&end_cap"
.endc"""


def test_sense_line_against_ngspice(tmp_path, pdk_root):
    need("ngspice")
    values = _ngspice(tmp_path, pdk_root, SENSE_LINE_DECK, "line")
    assert kit.xhigh_po_resistance(3500, 0.35, temp=27) == pytest.approx(values["resistance"], rel=0.01)
    assert kit.xhigh_po_capacitance(3500, 0.35) / 2 == pytest.approx(values["end_cap"], rel=0.02)


def test_sense_line_sidewall_against_the_reference_models(tmp_path, pdk_root):
    need("ngspice")
    values = _ngspice(tmp_path, pdk_root, SENSE_LINE_DECK, "line", models="ngspice")
    assert kit.xhigh_po_capacitance_sidewall(3500, 0.35) / 2 == pytest.approx(values["end_cap"], rel=0.02)
    assert kit.xhigh_po_capacitance_sidewall(3500, 0.35) > 3 * kit.xhigh_po_capacitance(3500, 0.35)


def test_resistance_falls_with_temperature_at_the_high_corner():
    cold = kit.xhigh_po_resistance(3500, 0.35, "high", "ss", -40)
    hot = kit.xhigh_po_resistance(3500, 0.35, "high", "ss", 125)
    assert hot < cold


def test_unknown_resistor_corner_fails():
    with pytest.raises(FlowError, match="corner 'wet' is none of"):
        kit.xhigh_po_resistance(3500, 0.35, "wet")


# The sized design against the schematic benches

@pytest.fixture(scope="module")
def sized(spec_tables, tmp_path_factory):
    out = tmp_path_factory.mktemp("sized")
    text = sizer.size(TARGET, out=out, tables=spec_tables, root=ROOT)
    return out, text


@SIZED
def test_size_writes_sizes_and_predictions(sized):
    out, text = sized
    sizes = read_sizes(out / "sizes.toml")
    design = json.loads((out / "design.json").read_text())
    assert design["binding_row"] in ("gbw", "input_noise")
    assert set(design["rows"]) == {"dc_gain", "gbw", "pm_differential", "pm_common_mode", "input_noise",
                                   "supply_current", "trimmed_offset", "output_swing", "cm_error", "area"}
    assert set(design["rows"]["gbw"]["predicted"]) == {"tt", "ss_hot", "ff_cold", "sf_hot", "fs_cold"}
    assert set(design["rows"]["trimmed_offset"]["predicted"]) == {"tt"}
    assert set(design["halved_pair"]) == {"gbw", "input_noise"}
    assert design["sizes"]["pair"]["w"] == sizes.pair.w
    assert sizes.pair.nf % 2 == 0
    assert "Binding row" in text and "Halved input pair" in text


@SIZED
def test_every_saturated_device_keeps_its_margin_at_every_corner(sized):
    design = json.loads((sized[0] / "design.json").read_text())
    margins = design["saturation_v"]
    assert set(margins) == {"tt", "ss_hot", "ff_cold", "sf_hot", "fs_cold"}
    for corner, groups in margins.items():
        assert set(groups) == set(predict.SATURATED)
        assert min(groups.values()) >= 0.1, corner


def test_least_saturation_margin_in_either_order():
    def result(first, second):
        predictions = {"tt": {"saturation_v": {"sink": first, "sink_cmfb": 0.3}},
                       "fs_cold": {"saturation_v": {"sink": 0.3, "sink_cmfb": second}}}
        return search.Result(None, None, predictions, [], 0.1)
    assert result(0.12, 0.091).saturation() == (0.091, "sink_cmfb", "fs_cold")
    assert result(0.091, 0.12).saturation() == (0.091, "sink", "tt")
    assert not search.Result(None, None, {"tt": {"figures": {}, "saturation_v": {"sink": 0.099}}}, [], 0.1).holds()
    assert search.Result(None, None, {"tt": {"figures": {}, "saturation_v": {"sink": 0.1}}}, [], 0.1).holds()


@SIZED
def test_sizes_file_reads_back_as_written(sized):
    out, _ = sized
    sizes = read_sizes(out / "sizes.toml")
    assert sizer.sizes_text(sizes, TARGET).splitlines()[1:] == (out / "sizes.toml").read_text().splitlines()[1:]


@SIZED
def test_halved_pair_keeps_everything_else(sized):
    sizes = read_sizes(sized[0] / "sizes.toml")
    halved = sizer.halved(sizes)
    assert halved.pair.w == pytest.approx(sizes.pair.w / 2, abs=0.05 * sizes.pair.nf)
    assert halved.pair.nf == sizes.pair.nf and halved.sink == sizes.sink


def test_halved_pair_patch_applies(root, tmp_path):
    need("patch")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(root / "tests" / "faults" / "pair_halved.patch")],
                          cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout
    assert (root / "tests" / "faults" / "pair_halved.patch").read_text().startswith("Deliberate test bug")


def test_dac_swapped_patch_applies_to_the_weight_source(root):
    need("patch")
    patch = root / "tests" / "faults" / "dac_swapped.patch"
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=root, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout
    text = patch.read_text()
    assert text.startswith("Deliberate test bug")
    assert "+++ b/src/albsizer/search.py" in text and "+        units = (8, 2, 4, 1, 16, 32)" in text


@pytest.fixture(scope="module")
def simulated(sized, tmp_path_factory):
    need("ngspice")
    out = tmp_path_factory.mktemp("netlist")
    sizes_path = sized[0] / "sizes.toml"
    write_netlists(sizes_path, out / "clean", backend="jinja")
    halved_path = out / "halved.toml"
    halved_path.write_text(sizer.sizes_text(sizer.halved(read_sizes(sizes_path)), "a halved pair"))
    write_netlists(halved_path, out / "halved", backend="jinja")
    return {name: crosscheck.simulated_figures(out / name / "fc_ota.spice", root=ROOT) for name in ("clean", "halved")}


@pytest.fixture(scope="module")
def predicted(sized, spec_tables):
    target = read_target(TARGET, root=ROOT)
    tt = target.corners[0]
    tables = lookup.Kit([tt], spec_tables)
    sizes = read_sizes(sized[0] / "sizes.toml")
    return {name: predict.predict(value, target.bench, tables, tt)
            for name, value in (("clean", sizes), ("halved", sizer.halved(sizes)))}


@SIZED
def test_predictions_agree_with_the_benches_at_tt(predicted, simulated):
    agreements = crosscheck.sizer_agreement(predicted["clean"], simulated["clean"])
    assert [item.name for item in agreements] == ["gm1", "gbw", "input_noise", "supply_current"]
    assert all(item.passed() for item in agreements), crosscheck.agreement_report(agreements)
    assert abs(predicted["clean"]["figures"]["dc_gain"] - simulated["clean"]["dc_gain"]) < 3


@SIZED
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_fails_the_agreement(predicted, simulated, factor):
    prediction = {"figures": {key: value * factor for key, value in predicted["clean"]["figures"].items()},
                  "values": {key: value * factor for key, value in predicted["clean"]["values"].items()}}
    assert not any(item.passed() for item in crosscheck.sizer_agreement(prediction, simulated["clean"]))


@SIZED
def test_halved_pair_prediction_moves_as_the_benches_do(predicted, simulated):
    for figure in ("gbw", "input_noise"):
        clean, halved = predicted["clean"]["figures"][figure], predicted["halved"]["figures"][figure]
        moved = crosscheck.same_sense(clean, halved, simulated["clean"][figure], simulated["halved"][figure])
        assert moved, figure
        # the same change read the wrong way round
        assert not crosscheck.same_sense(halved, clean, simulated["clean"][figure], simulated["halved"][figure])
    agreements = crosscheck.sizer_agreement(predicted["halved"], simulated["halved"])
    assert all(item.passed() for item in agreements), crosscheck.agreement_report(agreements)


def test_agreement_with_a_zero_simulated_value_fails():
    assert not crosscheck.Agreement("gbw", "MHz", 10.0, 0.0).passed()


# Sense-line sidewall capacitance

def test_sidewall_deck_needs_the_instance():
    with pytest.raises(FlowError, match="no xdut line"):
        review.sidewall_deck("* ac\ncloadp OUTP 0 2p\n.end\n", 1e-13)
    text = review.sidewall_deck("* ac\nxdut VDD 0 fc_ota\n.end\n", 1.5e-13)
    assert "csidewallp OUTP 0 1.5e-13" in text and "csidewallcm xdut.xcore.vcms 0 3e-13" in text


@SIZED
def test_sidewall_review_moves_gbw_as_the_sizer_predicts(default_netlist, tmp_path):
    need("signoff")
    text = review.sidewall(TARGET, default_netlist.parent / "sizes.toml", tables=ROOT / "build" / "tables", out=tmp_path)
    rows = [line.split("|") for line in text.splitlines() if line.startswith("| signoff") or line.startswith("| with")]
    (_, _, simulated_model, predicted_model, _, _), (_, _, simulated_wall, predicted_wall, _, _) = rows
    simulated = float(simulated_wall) / float(simulated_model)
    predicted = float(predicted_wall) / float(predicted_model)
    assert simulated < 0.99
    assert simulated == pytest.approx(predicted, abs=0.02)


# Saturation margins against the schematic

# The devices nearest the rule, whose margins the sizer must predict within 20 mV
NEAR_THE_RULE = ("sink", "sink_cmfb", "source", "cmfb_tail", "tail")


@SIZED
def test_saturation_margins_agree_with_the_op_bench_at_tt(default_netlist, spec_tables):
    need("ngspice")
    figures = benches.run(ROOT / "benches" / "op.sp", default_netlist, extra=review.margin_probes())
    sizes = read_sizes(default_netlist.parent / "sizes.toml")
    target = read_target(TARGET, root=ROOT)
    tt = target.corners[0]
    predicted = predict.predict(sizes, target.bench, lookup.Kit([tt], spec_tables), tt, with_swing=False)["saturation_v"]
    assert set(review.MARGIN_DEVICES) == set(predict.SATURATED)
    for group in NEAR_THE_RULE:
        assert predicted[group] == pytest.approx(figures[f"margin_{group}"], abs=0.02), group
        assert figures[f"margin_{group}"] >= 0.1, group


def test_signoff_ac_without_a_figure_fails(tmp_path):
    need("signoff")
    with pytest.raises(FlowError, match="printed no gbw_mhz"):
        review.signoff_ac(tmp_path / "missing.toml", "tt")
