import json
import os
import pickle
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from albsizer import FlowError
from albsizer import tables
from albsizer.netlist import diffusion
from albsizer.spec import read_spec

from conftest import need

CASES = Path(__file__).parent / "cases" / "tables"
sys.path.insert(0, str(CASES))
import make_reference  # noqa: E402


@pytest.fixture(scope="module")
def slice_tables(tmp_path_factory):
    need("ngspice")
    if not (Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A").is_dir():
        pytest.fail("PDK_ROOT is not set to a folder holding sky130A")
    out = tmp_path_factory.mktemp("tables")
    paths = make_reference.build_slice(out)
    return {Path(path).stem: path for path in paths}


# The committed reference slice

def test_rebuilt_slice_matches_the_reference(slice_tables):
    reference = json.loads(make_reference.REFERENCE.read_text())
    assert sorted(reference["tables"]) == sorted(slice_tables) == ["nfet_g5v0d10v5-tt-27", "pfet_g5v0d10v5-tt-27"]
    for name, path in slice_tables.items():
        table = tables.load(path)
        for key in ("L", "VGS", "VDS", "VSB"):
            assert np.allclose(table[key], reference["grid"][key])
        for key in tables.DATA_KEYS:
            expected = np.array(reference["tables"][name][key])
            scale = np.max(np.abs(expected))
            assert np.allclose(table[key], expected, rtol=1e-5, atol=1e-6 * scale), f"{name} {key}"


def test_table_holds_pygmid_keys_and_kit_values(slice_tables):
    table = tables.load(slice_tables["pfet_g5v0d10v5-tt-27"])
    assert table["TEMP"] == pytest.approx(300.15)
    assert table["W"] == 10.0 and table["NFING"] == 1
    assert table["AVT"] == pytest.approx(0.012)
    on = table["ID"][:, -1, -1, 0]
    assert np.all(on > 1e-5), "a PMOS that is fully on carries a positive ID"
    assert np.all(table["VT"][:, :, :, 1] > table["VT"][:, :, :, 0]), "body bias raises the threshold"


# One entry of each kind against a direct run of one device

DIRECT = """direct check of {device}
.lib {library} tt
.option num_threads=1
.temp 27
vga ga 0 dc {vg} ac 1
vda da 0 {vd}
xa da ga 0 b sky130_fd_pr__{device} w=10 l={length} nf=1 {diffusion}
vgb gb 0 {vg}
vdb db 0 dc {vd} ac 1
xb db gb 0 b sky130_fd_pr__{device} w=10 l={length} nf=1 {diffusion}
vgc gc 0 {vg}
xc dc gc 0 b sky130_fd_pr__{device} w=10 l={length} nf=1 {diffusion}
rf dc oc 1k noisy=0
eamp oc 0 vref dc 1e6
vref vref 0 {vd}
vb b 0 {vb}
vin in 0 dc 0 ac 1
rin in 0 1
.control
op
let drain = abs(i(vda))
print drain
ac lin 1 1e6 1e6
let gm = abs(real(i(vda)))
let cgg = abs(imag(i(vga)))/(2*pi*1e6)
let gds = abs(real(i(vdb)))
print gm cgg gds
noise v(oc) vin lin 1 1e5 1e5
setplot noise1
let sid = (onoise_spectrum/1e3)^2
print sid
noise v(oc) vin dec 1 1e7 1e9
setplot noise2
let high = (onoise_spectrum/1e3)^2
print high[0] high[1] high[2]
.endc
.end
"""


def direct_run(device, length, vgs, vds, vsb, folder):
    sign = tables.DEVICES[device]
    deck = Path(folder) / f"direct_{device}.sp"
    deck.write_text(DIRECT.format(device=device, library=tables.model_library(), length=length, vg=sign * vgs,
                                  vd=sign * vds, vb=-sign * vsb, diffusion=diffusion(10.0, 1)))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    values = dict(re.findall(r"^(drain|gm|cgg|gds|sid|high\[\d\]) = (\S+)$", done.stdout, re.MULTILINE))
    assert len(values) == 8, done.stdout[-2000:]
    value = {key: float(number) for key, number in values.items()}
    # Thermal floor by hand: the flicker part falls by the same factor in each decade from
    # 10 MHz to 1 GHz, so its share at 1 GHz is the last step over that factor less one.
    first, second, third = value["high[0]"], value["high[1]"], value["high[2]"]
    factor = (first - second) / (second - third)
    assert factor > 1.5, f"the noise does not fall as flicker noise from 10 MHz to 1 GHz: {first:.4g}, {second:.4g}, {third:.4g}"
    floor = third - (second - third) / (factor - 1)
    return {"gm_id": value["gm"] / value["drain"], "gm_gds": value["gm"] / value["gds"],
            "ft": value["gm"] / (2 * np.pi * value["cgg"]), "sid": value["sid"], "sth": floor}


@pytest.mark.parametrize("device, vgs", [("nfet_g5v0d10v5", 1.2), ("pfet_g5v0d10v5", 1.5)])
def test_table_entries_against_a_direct_run(slice_tables, tmp_path, device, vgs):
    table = tables.load(slice_tables[f"{device}-tt-27"])
    length, vds, vsb = 1.0, 1.65, 0.0
    at = (list(table["L"]).index(length), int(np.argmin(abs(table["VGS"] - vgs))),
          int(np.argmin(abs(table["VDS"] - vds))), 0)
    assert table["VGS"][at[1]] == pytest.approx(vgs) and table["VDS"][at[2]] == pytest.approx(vds)
    entry = {
        "gm_id": table["GM"][at] / table["ID"][at],
        "gm_gds": table["GM"][at] / table["GDS"][at],
        "ft": table["GM"][at] / (2 * np.pi * table["CGG"][at]),
        "sid": table["SID"][at],
        "sth": table["STH"][at],
    }
    direct = direct_run(device, length, vgs, vds, vsb, tmp_path)
    for key in entry:
        assert entry[key] == pytest.approx(direct[key], rel=0.02, abs=0), f"{device} {key}: table {entry[key]:.4g}, direct {direct[key]:.4g}"
    # Flicker noise is the larger part at 100 kHz here, so the floor is not the total
    assert entry["sth"] < 0.5 * entry["sid"]


def test_direct_comparison_catches_a_factor_of_two(slice_tables, tmp_path):
    table = tables.load(slice_tables["nfet_g5v0d10v5-tt-27"])
    at = (0, 4, 3, 0)
    direct = direct_run("nfet_g5v0d10v5", 1.0, 1.2, 1.65, 0.0, tmp_path)
    halved = table["CGG"][at] / 2
    assert table["GM"][at] / (2 * np.pi * halved) != pytest.approx(direct["ft"], rel=0.02, abs=0)
    assert 2 * table["SID"][at] != pytest.approx(direct["sid"], rel=0.02, abs=0)


def test_input_referred_noise_at_a_grid_point(slice_tables):
    table = tables.Table(slice_tables["pfet_g5v0d10v5-tt-27"])
    at = (0, 4, 3, 0)
    flicker, white = table.input_noise(L=1.0, VGS=1.2, VDS=1.65, VSB=0.0)
    gm = table["GM"][at]
    assert float(white) == pytest.approx(table["STH"][at] / gm ** 2, rel=1e-9, abs=0)
    assert float(flicker + white) == pytest.approx(table["SID"][at] / gm ** 2, rel=1e-9, abs=0)


def test_input_referred_noise_needs_a_positive_gm(tmp_path):
    table = synthetic_table(tmp_path / "synthetic.pkl", 0.0, 1.0)
    with pytest.raises(FlowError, match="gm is not positive"):
        table.input_noise(L=1.0, VGS=0.5, VDS=0.0, VSB=0.0)


# Look-ups between grid values

def synthetic_table(path, low, high):
    shape = (2, 3, 2, 2)
    gm = np.ones(shape)
    gm[:, 1, :, :] = low
    gm[:, 2, :, :] = high
    table = {key: np.ones(shape) for key in tables.DATA_KEYS}
    table.update(GM=gm, L=np.array([1.0, 2.0]), VGS=np.array([0.0, 0.5, 1.0]), VDS=np.array([0.0, 1.0]),
                 VSB=np.array([0.0, 1.0]), INFO="synthetic", KIT="sky130A", DEVICE="nfet_g5v0d10v5", CORNER="tt",
                 TEMP=300.15, TEMPC=27, W=10.0, NFING=1, FNOISE=1e5, AVT=0.0082)
    table["GM"][1] *= 3
    path.write_bytes(pickle.dumps(table))
    return tables.Table(path)


@pytest.mark.parametrize("low, high", [(2.0, 6.0), (6.0, 2.0)])
def test_lookup_between_grid_values(tmp_path, low, high):
    table = synthetic_table(tmp_path / "synthetic.pkl", low, high)
    assert float(table.look_up("GM", VGS=0.75, L=1.0, VDS=0.5, VSB=0.5)) == pytest.approx(4.0)
    assert float(table.look_up("GM", VGS=0.6, L=1.0, VDS=0.0, VSB=0.0)) == pytest.approx(low + 0.2 * (high - low))
    assert float(table.look_up("GM", VGS=1.0, L=1.5, VDS=1.0, VSB=1.0)) == pytest.approx(2 * high)


# The kit's mismatch coefficients

def test_mismatch_coefficients_come_from_the_kit():
    assert tables.mismatch_coefficient("nfet_g5v0d10v5") == pytest.approx(8.2e-3)
    assert tables.mismatch_coefficient("pfet_g5v0d10v5") == pytest.approx(12e-3)


@pytest.mark.parametrize("text, message", [
    ("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03\n", "no entry sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5"),
    ("+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.2e-O3\n", "is not a number"),
    ("+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.2\n", "out of any plausible range"),
    ("+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.2e-3\n+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 9e-3\n", "2 times"),
])
def test_garbled_mismatch_entry_fails(tmp_path, text, message):
    models = tmp_path / "models_global.spice"
    models.write_text(".param\n" + text)
    with pytest.raises(FlowError, match=message):
        tables.mismatch_coefficient("nfet_g5v0d10v5", models=models)


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(FlowError, match="no model parameter file"):
        tables.mismatch_coefficient("nfet_g5v0d10v5", models=tmp_path / "none.spice")


# Selections

def test_specification_corners_select_ten_tables():
    selected = tables.spec_jobs(read_spec("specs/fc_ota.toml").limits)
    assert len(selected) == 10
    assert {(job.process, job.temp) for job in selected} == {("tt", 27), ("ss", 125), ("ff", -40), ("sf", 125), ("fs", -40)}
    assert tables.table_name("pfet_g5v0d10v5", "ff", -40) == "pfet_g5v0d10v5-ff-m40"


def test_full_set_has_thirty_tables():
    assert len(tables.jobs()) == 30


@pytest.mark.parametrize("arguments, message", [
    ({"devices": ["nfet_01v8"]}, "unknown device nfet_01v8"),
    ({"processes": ["xx"]}, "unknown process corner xx"),
    ({"temps": [85]}, "no tables at 85 C"),
])
def test_bad_selection_fails(arguments, message):
    with pytest.raises(FlowError, match=message):
        tables.jobs(**arguments)


def test_corner_without_temperature_fails():
    with pytest.raises(FlowError, match="no process or temperature"):
        tables.spec_jobs({"corner": [{"name": "odd", "process": "tt"}]})


# Bad input leaves nothing behind

def leftovers(folder):
    return sorted(str(path.relative_to(folder)) for path in Path(folder).rglob("*.pkl*")) if Path(folder).exists() else []


def test_wrong_kit_name_fails(tmp_path):
    with pytest.raises(FlowError, match="no kit nokit under PDK_ROOT"):
        tables.build(tables.jobs(processes=["tt"], temps=[27]), grid=make_reference.GRID, out=tmp_path / "out", kit="nokit")
    assert not (tmp_path / "out").exists()


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FlowError, match="PDK_ROOT is not set"):
        tables.build(tables.jobs(processes=["tt"], temps=[27]), grid=make_reference.GRID, out=tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FlowError, match="ngspice is not on the PATH"):
        tables.build(tables.jobs(processes=["tt"], temps=[27]), grid=make_reference.GRID, out=tmp_path / "out")


def test_failing_ngspice_run_names_the_corner_and_device(tmp_path):
    need("ngspice")
    # No model bin of the kit covers a 0.2 um thick-oxide gate, so ngspice stops
    grid = tables.Grid(lengths=(0.2,), vgs=(0.0, 1.0), vds=(1.0,), vsb=(0.0,))
    with pytest.raises(FlowError, match=r"ngspice failed for nfet_g5v0d10v5 at ss, 125 C .*could not find a valid modelname"):
        tables.build(tables.jobs(devices=["nfet_g5v0d10v5"], processes=["ss"], temps=[125]), grid=grid,
                     out=tmp_path / "out", progress=False)
    assert leftovers(tmp_path / "out") == []


def test_bad_grid_fails(tmp_path):
    grid = tables.Grid(lengths=(1.0,), vgs=(0.1, 0.2), vds=(1.0,), vsb=(0.0,))
    with pytest.raises(FlowError, match="VGS grid must start at 0 V"):
        tables.build(tables.jobs(processes=["tt"], temps=[27]), grid=grid, out=tmp_path / "out")


@pytest.mark.parametrize("content, message", [
    (b"\x80\x05garbage", "not a table"),
    (pickle.dumps([1, 2, 3]), "not a dict"),
    (pickle.dumps({"L": [1.0]}), "it lacks"),
])
def test_garbled_table_fails(tmp_path, content, message):
    path = tmp_path / "nfet_g5v0d10v5-tt-27.pkl"
    path.write_bytes(content)
    with pytest.raises(FlowError, match=message):
        tables.load(path)


def test_table_with_a_wrong_shape_fails(tmp_path):
    table = synthetic_table(tmp_path / "good.pkl", 1.0, 2.0).data
    table["SID"] = table["SID"][:, :2]
    (tmp_path / "bad.pkl").write_bytes(pickle.dumps(table))
    with pytest.raises(FlowError, match="SID has shape"):
        tables.load(tmp_path / "bad.pkl")


def test_missing_table_fails(tmp_path):
    with pytest.raises(FlowError, match="no table"):
        tables.load(tmp_path / "none.pkl")


# Raw files

def test_cut_raw_file_fails(tmp_path):
    raw = tmp_path / "cut.raw"
    raw.write_bytes(b"Title: x\nPlotname: DC\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n"
                    b"\t0\tv(a)\tvoltage\n\t1\tv(b)\tvoltage\nBinary:\n" + b"\0" * 40)
    with pytest.raises(FlowError, match="cut short"):
        tables.read_raw(raw)


# The command line

@pytest.mark.parametrize("arguments, message", [
    (["--spec", "specs/fc_ota.toml", "--device", "nfet_g5v0d10v5"], "give no --device"),
    (["--workers", "0"], "at least 1"),
    (["--device", "nfet_01v8"], "unknown device nfet_01v8"),
])
def test_command_line_refuses_bad_options(arguments, message, tmp_path):
    done = subprocess.run([sys.executable, "-m", "albsizer.cli", "tables", "--out", str(tmp_path / "out"), *arguments],
                          capture_output=True, text=True, env=dict(os.environ, PYTHONPATH="src"))
    assert done.returncode == 1
    assert message in done.stderr
    assert not (tmp_path / "out").exists()


# Charts

def test_charts_of_the_slice(slice_tables, tmp_path):
    from albsizer import plots

    written = plots.table_plots(list(slice_tables.values()), tmp_path)
    assert sorted(path.name for path in written) == ["nfet_g5v0d10v5-tt-27.png", "pfet_g5v0d10v5-tt-27.png"]
    assert all(path.stat().st_size > 10000 for path in written)


def test_no_chart_without_a_plotted_corner(tmp_path):
    from albsizer import plots

    with pytest.raises(FlowError, match="nothing was plotted"):
        plots.table_plots([tmp_path / "nfet_g5v0d10v5-sf-125.pkl"], tmp_path)
