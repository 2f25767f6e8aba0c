import json
import shutil
import subprocess
import tomllib

import pytest

from albsizer import benches
from albsizer import crosscheck
from albsizer import signoff_files
from albsizer.cli import main
from albsizer.datasheet import read_values
from albsizer.lookup import Kit
from albsizer.netlist import _number as spice_number
from albsizer.netlist import write_netlists
from albsizer.predict import currents, predict
from albsizer.spec import read_sizes
from albsizer.target import read_target

from conftest import ROOT, SECOND_TARGET, need

BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "targets"
CONDITIONS = ".param cload = 2p iref = 10u vcmi = 1.2 vocm = {vdd/2}"
SECOND = pytest.mark.xdist_group("second_target")


def signoff(*arguments):
    need("signoff")
    return subprocess.run(["signoff", *arguments], cwd=ROOT, capture_output=True, text=True)


def simulate(config, bench, name):
    """signoff sim of one bench at tt on the schematic; {row: value} from the run's values.csv."""
    run = ROOT / "build" / "signoff" / f"{name}.sim.{bench}"
    shutil.rmtree(run, ignore_errors=True)
    done = signoff("sim", str(config), bench, "--corner", "tt", "--schematic")
    assert done.returncode == 0, done.stdout + done.stderr
    values = {row: value for row, where, value, _, _ in read_values(run / "spec" / "values.csv") if where == "tt"}
    return values, (run / "spec" / bench / "tt" / "run.sp").read_text()


# Bench conditions

@pytest.mark.parametrize("name", ["op", "ac", "noise", "cm_sweep"])
def test_bench_conditions_are_parameters(name):
    lines = (BENCHES / f"{name}.sp").read_text().splitlines()
    assert lines.count(CONDITIONS) == 1
    for line in ("vocm VOCM 0 {vocm}", "iref VDD IBIAS {iref}", "vcmi CMI 0 {vcmi}", "cloadp OUTP 0 {cload}",
                 "cloadn OUTN 0 {cload}"):
        assert line in lines, line


# The loop, swing and start-up benches place their loads and references on nets of their own
@pytest.mark.parametrize("name", ["loop_dm", "loop_cm", "swing", "startup", "checks/loop_dm_open"])
def test_other_benches_take_the_same_conditions(name):
    text = (BENCHES / f"{name}.sp").read_text()
    assert text.splitlines().count(CONDITIONS) == 1
    for value in ("{vocm}", "{iref}", "{vcmi}", "{cload}"):
        assert value in text, value


def test_bench_defaults_are_the_default_target():
    bench = read_target(ROOT / "specs" / "fc_ota.toml", root=ROOT).bench
    values = dict(part.split("=") for part in CONDITIONS.removeprefix(".param ").replace(" = ", "=").split())
    assert spice_number(values["cload"], "cload") == pytest.approx(bench.cload)
    assert spice_number(values["iref"], "iref") == pytest.approx(bench.iref)
    assert float(values["vcmi"]) == bench.vcmi
    assert values["vocm"] == "{vdd/2}" and bench.vocm_ratio == 0.5


def test_own_runs_put_the_corner_params_after_the_bench_own(tmp_path):
    text = benches.deck((BENCHES / "op.sp").read_text(), tmp_path / "fc_ota.spice", {**benches.TT, "params": {"iref": "20u"}})
    lines = text.splitlines()
    assert lines.index(".param iref=20u") > lines.index(CONDITIONS)
    assert lines[-2:] == [".param iref=20u", ".end"]


@pytest.fixture(scope="module")
def iref_configs(sized_design, tmp_path_factory):
    """Configurations of the default design that differ in the reference current of their corners alone."""
    need("ngspice")
    target = read_target(ROOT / "specs" / "fc_ota.toml", root=ROOT)
    values = json.loads(sized_design.read_text())["values"]
    configs = {}
    for iref in ("10u", "20u"):
        folder = tmp_path_factory.mktemp(f"iref_{iref}")
        write_netlists(sized_design.parent / "sizes.toml", folder, backend="jinja")
        files = signoff_files.texts(target, values, folder, ROOT, name=f"targets_iref_{iref}")
        limits = f"targets_iref_{iref}.limits.toml"
        assert files[limits].count('iref = "10u"') == 5
        files[limits] = files[limits].replace('iref = "10u"', f'iref = "{iref}"')
        signoff_files.write(files, folder)
        configs[iref] = folder / f"targets_iref_{iref}.toml"
    return configs


def test_corner_iref_reaches_the_op_bench(iref_configs, sized_design):
    low, _ = simulate(iref_configs["10u"], "op", "targets_iref_10u")
    high, deck = simulate(iref_configs["20u"], "op", "targets_iref_20u")
    assert ".param iref=20u" in deck.splitlines()

    # Every branch is mirrored from IBIAS, so the supply follows the reference
    sizes = read_sizes(sized_design.parent / "sizes.toml")
    hand = (currents(sizes, 20e-6).supply - currents(sizes, 10e-6).supply) * 1e6
    change = high["supply_current"] - low["supply_current"]
    assert change == pytest.approx(hand, rel=0.15), f"{change:.1f} uA against {hand:.1f} uA by hand"


# The files written for the second target

@SECOND
@pytest.mark.parametrize("name", ["target_second_target.toml", "target_second_target.limits.toml"])
def test_written_files_validate(second_design, name):
    done = signoff("validate", str(second_design / name))
    assert done.returncode == 0 and "valid" in done.stdout, done.stdout + done.stderr


@SECOND
def test_validate_refuses_a_limits_file_without_its_kit(second_design, tmp_path):
    text = (second_design / "target_second_target.limits.toml").read_text()
    assert 'kit = "sky130"\n' in text
    broken = tmp_path / "target_second_target.limits.toml"
    broken.write_text(text.replace('kit = "sky130"\n', ""))
    assert signoff("validate", str(broken)).returncode != 0


@SECOND
def test_limits_file_carries_the_target(second_design):
    written = tomllib.loads((second_design / "target_second_target.limits.toml").read_text())
    given = tomllib.loads(SECOND_TARGET.read_text())
    values = json.loads((second_design / "design.json").read_text())["values"]
    full_scale = max(corner["dac_full_scale_mv"] for corner in values.values())
    assert (written["kind"], written["kit"]) == ("analog", "sky130")
    assert written["spec"] == given["spec"]
    assert len(written["corner"]) == 5
    for corner, own in zip(written["corner"], given["corner"], strict=True):
        params = corner.pop("params")
        assert corner == own
        assert {key: params[key] for key in ("cload", "iref", "vcmi", "vocm")} == \
            {"cload": "3p", "iref": "20u", "vcmi": 1.0, "vocm": "{0.5*vdd}"}
        assert spice_number(params["vin_max"], "vin_max") == pytest.approx(2.4 * full_scale * 1e-3, rel=1e-3)


@SECOND
def test_config_takes_the_cells_and_benches_of_the_project(second_design):
    written = tomllib.loads((second_design / "target_second_target.toml").read_text())
    project = tomllib.loads((ROOT / "signoff" / "fc_ota.toml").read_text())
    ports = {cell["name"]: cell["ports"] for cell in project["cell"]}
    assert written["include"] == "build/second/target_second_target.limits.toml"
    assert "name" not in written
    assert written["library"] == {"cells": ["fc_ota_pair", "fc_ota_sense", "fc_ota_dac", "fc_ota_core", "fc_ota"],
                                  "layout": "build/second/gds/{cell}.gds", "schematic": "build/second/{cell}.spice"}
    assert written["cell"] == [{"name": name, "ports": ports[name]} for name in written["library"]["cells"]]
    assert written["bench"] == project["bench"]
    assert "fault" not in written


# The second target simulated

@SECOND
@pytest.mark.parametrize("bench", ["op", "ac", "noise", "cm_sweep"])
def test_second_target_meets_its_rows_at_tt(second_design, bench):
    config = second_design / "target_second_target.toml"
    values, deck = simulate(config.relative_to(ROOT), bench, "target_second_target")
    assert {".param cload=3p", ".param iref=20u", ".param vcmi=1.0"} <= set(deck.splitlines())
    limits = tomllib.loads((second_design / "target_second_target.limits.toml").read_text())["spec"]
    rows = [row for row in limits + tomllib.loads(config.read_text()).get("spec", [])
            if row["figure"].split(".")[0] == bench]
    assert rows
    for row in rows:
        assert row["name"] in values, f"{bench} gave no {row['name']}"
        value = values[row["name"]]
        assert row.get("min", value) <= value <= row.get("max", value), f"{row['name']} = {value:g} {row['unit']}"


@SECOND
def test_second_target_predictions_agree_at_tt(second_design, spec_tables, capsys):
    code = main(["size-check", str(SECOND_TARGET), "--sizes", str(second_design / "sizes.toml"), "--tables",
                 str(spec_tables), "--netlist", str(second_design / "fc_ota.spice")])
    captured = capsys.readouterr()
    assert code == 0, captured.out + captured.err
    assert "| supply_current (uA) |" in captured.out and "(outside)" not in captured.out


@SECOND
def test_second_target_under_the_default_conditions_disagrees(second_design, spec_tables):
    target = read_target(SECOND_TARGET, root=ROOT)
    tt = target.corners[0]
    prediction = predict(read_sizes(second_design / "sizes.toml"), target.bench, Kit([tt], spec_tables), tt)
    simulated = crosscheck.simulated_figures(second_design / "fc_ota.spice", root=ROOT)
    outside = [item.name for item in crosscheck.sizer_agreement(prediction, simulated) if not item.passed()]
    assert {"gbw", "supply_current"} <= set(outside)


# Targets that can't be read

@pytest.mark.parametrize("command, name, message", [
    ("size", "garbled.toml", "not valid TOML"),
    ("size", "absent.toml", "no such file"),
    ("size", "nokit.toml", "kit must be 'sky130'"),
    ("size-check", "garbled.toml", "not valid TOML"),
    ("size-check", "absent.toml", "no such file"),
])
def test_bad_target_is_named_and_nothing_is_written(tmp_path, capsys, command, name, message):
    out = tmp_path / "out"
    target = CASES / name
    arguments = ["--out", str(out)] if command == "size" else ["--sizes", str(out / "sizes.toml")]
    code = main([command, str(target), *arguments])
    error = capsys.readouterr().err
    assert code == 1
    assert str(target) in error and message in error, error
    assert not out.exists()
