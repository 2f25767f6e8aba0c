import sys

import pytest

from conftest import ROOT
from test_layout_rule import CASES, build, failures, refused
from test_layout_rule_arrays import device, run_case

RULES = ROOT / "layout" / "rules"
ROW_CONFIG = CASES / "row.toml"
PITCH = 2.5


def sink_row(pattern="DNPPND", dummy_l=None, extra=None):
    """NMOS sinks at a 2.5 um pitch in a p+ ring on VSS, with dummy_l = (index, length) resizing one dummy."""
    devices = []
    for index, letter in enumerate(pattern):
        x = index * PITCH
        if letter == "D":
            length = dummy_l[1] if dummy_l and dummy_l[0] == index else 1.0
            devices.append(device("nmos", x, 0.0, "VSS", "VSS", "VSS", "VSS", l=length))
        elif letter == "V":
            devices.append(device("nmos", x, 0.0, "VBN", "VSS", "VBN", "VSS"))
        elif letter != ".":
            drain = {"N": "FOLDN", "P": "FOLDP"}[letter]
            devices.append(device("nmos", x, 0.0, "IBIAS", "VSS", drain, "VSS"))
    # A bias diode off the row keeps IBIAS and VBN in the extraction when a case drops units
    devices.append(device("nmos", 0.0, 6.0, "IBIAS", "VSS", "IBIAS", "VSS"))
    devices.append(device("nmos", 2.5, 6.0, "VBN", "VSS", "VBN", "VSS"))
    devices += extra or []
    right = len(pattern) * PITCH + 1.0
    return {
        "cell": "fc_ota_core",
        "devices": devices,
        "rings": [{"tap": "p", "net": "VSS", "box": [-2.0, -1.5, right, 9.5]}],
    }


def row_lines(lines):
    return [line for line in lines if "dummies  row" in line]


def write_config(tmp_path, old, new):
    config = tmp_path / "row.toml"
    text = ROW_CONFIG.read_text()
    assert old in text
    config.write_text(text.replace(old, new))
    return config


def test_row_with_dummies_at_both_ends_passes(tmp_path, python_exe):
    result, lines = run_case(sink_row(), tmp_path, python_exe, ROW_CONFIG)
    assert result.returncode == 0, result.stdout + result.stderr
    assert lines[-1] == "LAYOUT RULE PASS"
    assert row_lines(lines) == ["PASS  dummies  row sinks row 1 at y 1.000 um: DUUUUD, dummies at both ends"]


# Dummies at the ends

@pytest.mark.parametrize("pattern, shown, ends", [
    (".NPPND", "UUUUD", "left"),
    ("DNPPN", "DUUUU", "right"),
    (".NPPN", "UUUU", "left and right"),
])
def test_missing_end_dummy_fails(tmp_path, python_exe, pattern, shown, ends):
    result, lines = run_case(sink_row(pattern), tmp_path, python_exe, ROW_CONFIG)
    assert result.returncode == 1, result.stdout + result.stderr
    assert failures(lines) == [f"FAIL  dummies  row sinks row 1 at y 1.000 um: {shown}, no dummy at the {ends} end"]


@pytest.mark.parametrize("pattern, shown, side, x", [("VDNPPND", "xDUUUUD", "left", 0.5), ("DNPPNDV", "DUUUUDx", "right", 15.5)])
def test_foreign_transistor_at_the_end_fails(tmp_path, python_exe, pattern, shown, side, x):
    result, lines = run_case(sink_row(pattern), tmp_path, python_exe, ROW_CONFIG)
    assert result.returncode == 1, result.stdout + result.stderr
    (failed,) = failures(lines)
    assert f"{shown}, no dummy at the {side} end" in failed
    assert f"the {side}most transistor at ({x:.3f}, 1.000) has its gate on VBN" in failed


def test_dummy_between_units_is_shown(tmp_path, python_exe):
    result, lines = run_case(sink_row("DNPDPND"), tmp_path, python_exe, ROW_CONFIG)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "DUUDUUD, dummies at both ends" in row_lines(lines)[0]


# Units are 1 um long and 2 um wide, so a dummy 1.011 um long is 1.1 % off and one 1.009 um long 0.9 %
@pytest.mark.parametrize("index, length, passes", [
    (0, 1.011, False), (0, 1.009, True), (0, 0.989, False), (0, 0.991, True),
    (5, 1.011, False), (5, 1.009, True),
])
def test_dummy_size(tmp_path, python_exe, index, length, passes):
    result, lines = run_case(sink_row(dummy_l=(index, length)), tmp_path, python_exe, ROW_CONFIG)
    assert result.returncode == (0 if passes else 1), result.stdout + result.stderr
    if passes:
        assert "DUUUUD, dummies at both ends" in row_lines(lines)[0]
    else:
        side = "left" if index == 0 else "right"
        (failed,) = failures(lines)
        shown = "dUUUUD" if index == 0 else "DUUUUd"
        error = abs(length - 1.0) * 100
        assert f"{shown}, no dummy at the {side} end (the {side} dummy at" in failed
        assert f"{error:.2f} % off the units' 2.0000 um2" in failed


# Picking rows

def test_each_row_is_judged_on_its_own(tmp_path, python_exe):
    spec = sink_row()
    spec["devices"] += [device("nmos", index * PITCH, 12.0, "VSS" if letter == "D" else "IBIAS", "VSS",
                               {"D": "VSS", "N": "FOLDN", "P": "FOLDP"}[letter], "VSS")
                        for index, letter in enumerate("NPPND")]
    spec["rings"][0]["box"][3] = 15.5
    config = write_config(tmp_path, "count = 1", "count = 2")
    result, lines = run_case(spec, tmp_path, python_exe, config)
    assert result.returncode == 1, result.stdout + result.stderr
    assert failures(lines) == ["FAIL  dummies  row sinks row 2 at y 13.000 um: UUUUD, no dummy at the left end"]
    assert "PASS  dummies  row sinks row 1 at y 1.000 um: DUUUUD, dummies at both ends" in lines


@pytest.mark.parametrize("count, found", [(2, 1), (1, 2)])
def test_row_count_must_match(tmp_path, python_exe, count, found):
    spec = sink_row()
    if found == 2:
        spec["devices"] += [device("nmos", index * PITCH, 12.0, "VSS" if letter == "D" else "IBIAS", "VSS",
                                   {"D": "VSS", "N": "FOLDN"}[letter], "VSS") for index, letter in enumerate("DNND")]
        spec["rings"][0]["box"][3] = 15.5
    config = write_config(tmp_path, "count = 1", f"count = {count}")
    result, lines = run_case(spec, tmp_path, python_exe, config)
    assert result.returncode == 1, result.stdout + result.stderr
    assert failures(lines) == [f"FAIL  dummies  row sinks: {found} rows found, {count} expected"]


def test_region_picks_a_row(tmp_path, python_exe):
    config = write_config(tmp_path, 'gates = ["IBIAS"]\ndrains = ["FOLDN", "FOLDP"]', "region = [-1.0, -1.0, 14.0, 3.0]")
    result, lines = run_case(sink_row(), tmp_path, python_exe, config)
    assert result.returncode == 0, result.stdout + result.stderr
    assert row_lines(lines) == ["PASS  dummies  row sinks row 1 at y 1.000 um: DUUUUD, dummies at both ends"]


@pytest.mark.parametrize("old, new, message", [
    ('gates = ["IBIAS"]', 'gates = ["FOLDN"]', "no transistor other than a dummy on VSS with its gate on FOLDN"),
    ('drains = ["FOLDN", "FOLDP"]', 'drains = ["VBN"]', "no unit with its gate on IBIAS has a diffusion on VBN"),
    ('gates = ["IBIAS"]\ndrains = ["FOLDN", "FOLDP"]', "region = [20.0, -1.0, 30.0, 3.0]",
     "no transistor other than a dummy on VSS inside (20.000, -1.000, 30.000, 3.000)"),
])
def test_row_without_units_fails(tmp_path, python_exe, old, new, message):
    config = write_config(tmp_path, old, new)
    result, lines = run_case(sink_row(), tmp_path, python_exe, config)
    assert result.returncode == 1, result.stdout + result.stderr
    assert failures(lines) == [f"FAIL  dummies  row sinks: {message}"]


# Bad settings

@pytest.mark.parametrize("old, new, message", [
    ('gates = ["IBIAS"]', 'gates = ["IBIAX"]', "row[0].gates names net 'IBIAX', which the extraction"),
    ('drains = ["FOLDN", "FOLDP"]', 'drains = ["FOLDN", "FOLDQ"]', "row[0].drains names net 'FOLDQ'"),
    ('dummy = "VSS"', 'dummy = "VSX"', "row[0].dummy names net 'VSX'"),
    ("count = 1", "count = 1 row", "cannot read config"),
    ('gates = ["IBIAS"]', 'gates = "IBIAS"', "row[0].gates must be a list of net names"),
    ('gates = ["IBIAS"]\ndrains = ["FOLDN", "FOLDP"]', 'drains = ["FOLDN", "FOLDP"]', "row[0] needs gates or a region"),
    ('gates = ["IBIAS"]', 'gates = ["IBIAS", "VSS"]', "row[0].dummy VSS is also one of its gates"),
    ('dummy = "VSS"', "", "row[0].dummy must be a non-empty string"),
    ("count = 1", "count = 0", "row[0].count must be a positive whole number"),
    ("count = 1", "count = 1.5", "row[0].count must be a positive whole number"),
    ("count = 1", "region = [0.0, 0.0, 10.0]", "row[0].region must be [x0, y0, x1, y1] in um"),
    ("count = 1", 'region = [0.0, 0.0, 10.0, "3"]', "row[0].region must be [x0, y0, x1, y1] in um"),
    ("count = 1", "region = [10.0, 0.0, 0.0, 3.0]", "row[0].region must have x0 < x1 and y0 < y1"),
    ("count = 1", "rows = 1", "unknown key 'rows' in row[0]"),
    ("[[row]]", "[row]", "row must be written as [[row]] tables"),
])
def test_bad_row_config_is_refused(tmp_path, python_exe, old, new, message):
    gds, ext = build(sink_row(), tmp_path / "case", python_exe)
    config = write_config(tmp_path, old, new)
    result = refused(python_exe, gds, ext, config, tmp_path, config, message)
    assert result.stdout.splitlines() == ["LAYOUT RULE FAIL"]


# The cells' own settings

def test_core_configs_name_the_rows():
    sys.path.insert(0, str(RULES))
    try:
        from settings import load_config
    finally:
        sys.path.remove(str(RULES))
    # The rows follow the sizes, so they are named by their nets alone, with no count or region
    expected = ["vbp", "sinks", "controlled_sinks", "bias_mirrors", "cmfb_loads"]
    for cell, prefix in (("fc_ota_core", ""), ("fc_ota", "core.")):
        rows = load_config(RULES / f"{cell}.toml")["rows"]
        assert [row["name"] for row in rows] == expected
        assert all(row["count"] is None and not row["region"] for row in rows)
        by_name = {row["name"]: row for row in rows}
        assert by_name["sinks"]["drains"] == [f"{prefix}pair.FOLDN", f"{prefix}pair.FOLDP"]
        assert by_name["controlled_sinks"]["gates"] == [f"{prefix}CMFB_IN"]
        assert by_name["vbp"]["gates"] == [f"{prefix}VBP"] and by_name["vbp"]["dummy"] == "VDD"
        assert by_name["cmfb_loads"]["gates"] == [f"{prefix}CMFB_OUT", f"{prefix}CDUMP"]
