import math
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from albsizer import FlowError
from albsizer import benches
from albsizer import offset_check
from albsizer import tables
from albsizer.offset_check import Spread, Verdict, read_nominal, read_sample, read_samples, run_samples

from conftest import ROOT, need

CASES = ROOT / "tests" / "cases" / "offset"
HAND = ROOT / "tests" / "cases" / "sizes" / "fc_ota_hand.toml"


# The kit's mismatch terms

def test_kit_mismatch_terms():
    nfet, pfet = tables.device_mismatch("nfet_g5v0d10v5"), tables.device_mismatch("pfet_g5v0d10v5")
    assert (nfet.vth, nfet.beta) == (pytest.approx(8.2e-3), 0.0)
    assert (pfet.vth, pfet.beta) == (pytest.approx(12e-3), 0.0)
    assert [parameter for parameter, _ in nfet.terms + pfet.terms] == ["delvto", "delvto"]
    assert nfet.vth == tables.mismatch_coefficient("nfet_g5v0d10v5")


def test_current_factor_term_is_read():
    found = tables.device_mismatch("nfet_g5v0d10v5", model_file=CASES / "models_fet_current_factor.spice",
                                   parameter_file=CASES / "models_global.spice")
    assert (found.vth, found.beta) == (pytest.approx(8.2e-3), pytest.approx(1e-2))


@pytest.mark.parametrize("case, message", [
    ("models_fet_oxide.spice", "draws mismatch on deltox"),
    ("models_fet_width_only.spice", r"1/sqrt\(w\*mult\)"),
    ("models_fet_no_ends.spice", "has no .ends"),
])
def test_unreadable_mismatch_term_fails(case, message):
    with pytest.raises(FlowError, match=message):
        tables.device_mismatch("nfet_g5v0d10v5", model_file=CASES / case, parameter_file=CASES / "models_global.spice")


# One-device runs against the coefficients. Each instance draws its own sample, so one run holds
# all of them. In weak inversion ln(ID) moves by gm/ID times the threshold shift; in strong
# inversion a current-factor draw, uncorrelated with the threshold, adds what the weak bias can't
# explain. 200 samples know a sigma to 5 %, so +-15 % catches a factor of 2 in either term.
DEVICE_SAMPLES = 200
DEVICE_TOLERANCE = 0.15

# device, sign, W, L, mult, weak and strong |VGS|, |VDS|
DEVICES = [
    ("nfet_g5v0d10v5", 1, 2.0, 8.0, 2, 0.85, 2.0, 1.5),
    ("pfet_g5v0d10v5", -1, 4.0, 1.0, 2, 0.95, 2.2, 1.5),
]
STEP = 1e-3


def device_deck(device, sign, w, l, mult, weak, strong, vds):
    lines = ["* one device's mismatch samples", ".option num_threads=1", ".option seed=7",
             f".lib {tables.model_library()} tt_mm", ".temp 27", f"vg g 0 {sign * weak}", f"vd d 0 {sign * vds}"]
    for index in range(DEVICE_SAMPLES):
        lines += [f"vs{index} d d{index} 0",
                  f"x{index} d{index} g 0 0 sky130_fd_pr__{device} w={w} l={l} nf=1 mult={mult} m={mult}"]
    lines.append(".control")
    for point, vgs in enumerate((weak, weak + STEP, strong)):
        lines += [f"alter vg dc={sign * vgs}", "op"]
        for index in range(DEVICE_SAMPLES):
            lines += [f"let i{point}_{index} = abs(i(vs{index}))", f'echo "id{point}_{index} = $&i{point}_{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("device, sign, w, l, mult, weak, strong, vds", DEVICES)
def test_one_device_spread_matches_the_kit(tmp_path, device, sign, w, l, mult, weak, strong, vds):
    need("ngspice")
    figures = benches.run_text(device_deck(device, sign, w, l, mult, weak, strong, vds), tmp_path, name=device)
    current = np.array([[figures[f"id{point}_{index}"] for index in range(DEVICE_SAMPLES)] for point in range(3)])
    assert (current > 0).all()
    logs = np.log(current)
    gm_id = float(np.mean(logs[1] - logs[0]) / STEP)
    assert 10 < gm_id < 30, "the weak bias must sit in weak or moderate inversion"

    kit = tables.device_mismatch(device)
    area = math.sqrt(w * l * mult)
    vth = float(np.std(logs[0], ddof=1)) / gm_id
    slope, intercept = np.polyfit(logs[0], logs[2], 1)
    beta = float(np.std(logs[2] - slope * logs[0] - intercept, ddof=1))
    strong_spread = float(np.std(logs[2], ddof=1))

    assert vth == pytest.approx(kit.vth / area, rel=DEVICE_TOLERANCE)
    # With no current-factor term in the kit, what the threshold leaves unexplained must be small
    # against the whole strong-inversion spread
    assert abs(beta - kit.beta / area) <= DEVICE_TOLERANCE * max(kit.beta / area, strong_spread)


# Reading the samples

def sample_folder(tmp_path, logs):
    out = tmp_path / "run"
    for index, name in enumerate(logs, start=1):
        folder = out / "spec" / "op" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        if name:
            shutil.copy(CASES / name, folder / "run.log")
    return out


GOOD = ["sample_high.out", "sample_low.out", "sample_middle.out"]


def test_three_samples(tmp_path):
    spread = read_samples(sample_folder(tmp_path, GOOD), 3, (CASES / "signoff_output.txt").read_text())
    assert spread.values == (1.5, -0.5, 0.5)
    assert spread.sigma_mv == pytest.approx(1.0)
    assert spread.mean_mv == pytest.approx(0.5)


@pytest.mark.parametrize("logs, asked, output, message", [
    (GOOD[:2] + ["sample_no_figure.out"], 3, "signoff_output.txt", "no vos_mv printed .no figure: the servo holds"),
    (GOOD[:2] + ["sample_garbled.out"], 3, "signoff_output.txt", "cannot read 'vos_mv = 0.34.6737'"),
    (GOOD[:2] + ["sample_twice.out"], 3, "signoff_output.txt", "printed 2 times"),
    (GOOD[:2] + [None], 3, "signoff_output.txt", "no log"),
    (GOOD, 4, "signoff_output.txt", "3 sample runs where 4 were asked, missing tt_sample_4"),
    (GOOD, 3, "signoff_output_other_sigma.txt", r"signoff's summary -0.5..1.5 \(sigma 1.2\)"),
    (GOOD, 3, "signoff_output_no_summary.txt", "printed 0 lines starting 'op tt mismatch:'"),
])
def test_unreadable_samples_fail(tmp_path, logs, asked, output, message):
    with pytest.raises(FlowError, match=message):
        read_samples(sample_folder(tmp_path, logs), asked, (CASES / output).read_text())


def test_nominal_offset():
    assert read_nominal((CASES / "signoff_output.txt").read_text()) == pytest.approx(0.52017)
    with pytest.raises(FlowError, match="no vos_mv of the run without mismatch"):
        read_nominal((CASES / "signoff_output_nominal_none.txt").read_text())


def test_no_samples_folder_fails(tmp_path):
    with pytest.raises(FlowError, match="0 sample runs where 3 were asked"):
        read_samples(tmp_path / "none", 3, (CASES / "signoff_output.txt").read_text())


def test_missing_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FlowError, match="signoff is not on the PATH"):
        run_samples(ROOT / "signoff" / "fc_ota.toml", 4, tmp_path / "run")


def test_missing_configuration_fails(tmp_path):
    need("signoff")
    with pytest.raises(FlowError, match="no signoff configuration"):
        run_samples(tmp_path / "none.toml", 4, tmp_path / "run")


# The verdict, with the prediction high and low

@pytest.mark.parametrize("simulated, passed", [(1.19, True), (1.21, False), (0.81, True), (0.79, False)])
def test_tolerance_both_ways(simulated, passed):
    assert offset_check.TOLERANCE == 0.20
    verdict = Verdict(predicted_mv=2.5, simulated_mv=2.5 * simulated)
    assert verdict.passed() is passed


# Real runs of the hand sizes' schematic under signoff, with few samples

REAL_SAMPLES = 8


@pytest.fixture(scope="module")
def hand_config(tmp_path_factory):
    """signoff's configuration with the schematics of the hand sizes, written into a folder of our own."""
    folder = tmp_path_factory.mktemp("hand")
    done = subprocess.run([sys.executable, "-m", "albsizer.cli", "netlist", "--backend", "jinja", "--sizes", str(HAND),
                           "--out", str(folder / "netlist")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    text = (ROOT / "signoff" / "fc_ota.toml").read_text()
    usual = 'schematic = "build/fc_ota/{cell}.spice"'
    assert usual in text
    config = folder / "fc_ota.toml"
    config.write_text(text.replace(usual, f'schematic = "{folder / "netlist"}/{{cell}}.spice"'))
    return config


def offset_run(config, sizes, table_folder, samples, out):
    command = [sys.executable, "-m", "albsizer.cli", "offset-check", "--sizes", str(sizes), "--tables", str(table_folder),
               "--config", str(config), "--samples", str(samples), "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def test_real_run(tmp_path, spec_tables, hand_config):
    need("signoff")
    need("ngspice")
    code, printed = offset_run(hand_config, HAND, spec_tables, REAL_SAMPLES, tmp_path / "run")
    ratio = re.search(r"ratio simulated/predicted (\S+), allowed 1 \+/- 0.2: (PASS|FAIL)", printed)
    assert ratio, printed
    assert (code == 0) == (ratio[2] == "PASS") == (abs(float(ratio[1]) - 1) <= 0.2)
    for group in ("pair", "sink", "sink_cmfb", "source", "dac_units", "cascode_n", "cascode_p"):
        assert f"| {group} |" in printed

    # the printed sigma is the samples' own
    values = [read_sample(tmp_path / "run" / "spec" / "op" / f"tt_sample_{index}" / "run.log")
              for index in range(1, REAL_SAMPLES + 1)]
    assert f"simulated sigma {Spread(tuple(values)).sigma_mv:.3f} mV" in printed


def test_netlist_of_other_sizes_fails(tmp_path, spec_tables, hand_config):
    need("signoff")
    need("ngspice")
    sizes = tmp_path / "sizes.toml"
    text, count = re.subn(r"(\n\[source\][^\n]*\nw = )(\S+)", lambda match: f"{match[1]}{float(match[2]) * 1.5:g}",
                          HAND.read_text())
    assert count == 1
    sizes.write_text(text)
    code, printed = offset_run(hand_config, sizes, spec_tables, 2, tmp_path / "run")
    assert code == 1
    assert "the simulated schematic does not belong to" in printed and "xm11: w=" in printed
