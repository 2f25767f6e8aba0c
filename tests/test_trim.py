import re
import shutil
import subprocess

import pytest

from albsizer import FlowError
from albsizer import benches
from albsizer import offset_check
from albsizer import trim
from albsizer.trim import Sample

from conftest import ROOT, need

BENCH = ROOT / "benches" / "trim.sp"
CASES = ROOT / "tests" / "cases" / "trim"
LOAD = "cloadp OUTP 0 {cload}\n"


def with_offset(tmp_path, offset):
    """The trim bench with a source in series with INP, an input offset of the given value."""
    text = BENCH.read_text()
    assert "xdut VDD 0 INP INN" in text and LOAD in text
    text = text.replace("xdut VDD 0 INP INN", "xdut VDD 0 INPD INN").replace(LOAD, LOAD + f"voffset INP INPD {offset}\n")
    path = tmp_path / "trim.sp"
    path.write_text(text)
    return path


# The search on the sized design, with offsets set by a source

@pytest.mark.parametrize("offset, sign", [(-3.3e-3, 1), (2.0e-3, 0), (0.4e-3, 0)])
def test_search_finds_the_code_within_one_lsb(default_netlist, tmp_path, offset, sign):
    figures = benches.run(with_offset(tmp_path, offset), default_netlist, folder=tmp_path / "run")
    assert figures["vos_untrimmed_mv"] == pytest.approx(offset * 1e3, abs=0.01)
    lsb = (figures["vos_above_mv"] - figures["vos_below_mv"]) / 2
    assert 0.18 < lsb < 0.25
    assert figures["vos_trimmed_mv"] <= lsb
    assert figures["vos_below_mv"] < 0 < figures["vos_above_mv"]
    code = int(figures["trim_code"])
    assert code >> 6 == sign
    assert code & 63 == pytest.approx(abs(offset) * 1e3 / lsb, abs=1)


def test_offset_past_full_scale_stops_at_the_last_code(default_netlist, tmp_path):
    figures = benches.run(with_offset(tmp_path, 15e-3), default_netlist, folder=tmp_path / "run")
    assert figures["trim_code"] == 63
    assert figures["vos_trimmed_mv"] > 0.5
    assert "vos_below_mv" not in figures and "vos_above_mv" in figures


def test_supply_current_is_the_same_at_every_code(default_netlist, tmp_path):
    text = (ROOT / "benches" / "op.sp").read_text()
    printed = '        echo "vos_mv = $&vos_mv"\n'
    assert printed in text
    for index in range(3):
        printed += f'        let idd{index} = 1e6*idd[{index}]\n        echo "idd{index} = $&idd{index}"\n'
    path = tmp_path / "op.sp"
    path.write_text(text.replace('        echo "vos_mv = $&vos_mv"\n', printed))
    figures = benches.run(path, default_netlist)
    currents = [figures[f"idd{index}"] for index in range(3)]
    assert max(currents) - min(currents) < 0.05, currents


def test_bench_sets_no_seed():
    assert not re.search(r"^\s*\.option.*\bseed\b", BENCH.read_text(), re.MULTILINE | re.IGNORECASE)


# Two resets at the same code under signoff's mismatch samples

# The bench leaves the code one LSB above the found one set, so these repeat vos_above_mv
AGAIN = """
* the same code twice more
reset
op
let offset[1] = v(inp) - v(inn)
reset
op
let offset[3] = v(inp) - v(inn)
let vos_again_mv = 1e3*offset[1]
let vos_twice_mv = 1e3*offset[3]
echo "vos_again_mv = $&vos_again_mv"
echo "vos_twice_mv = $&vos_twice_mv"
.endc
"""


def test_resets_at_the_same_code_keep_the_sample(default_netlist, tmp_path):
    need("signoff")
    text = BENCH.read_text()
    assert text.count("\n.endc\n") == 1
    (tmp_path / "trim.sp").write_text(text.replace("\n.endc\n", "\n" + AGAIN.lstrip("\n"), 1))
    config = (ROOT / "signoff" / "fc_ota.toml").read_text()
    config = config.replace('include = "signoff/', f'include = "{ROOT}/signoff/')
    config = config.replace('schematic = "build/', f'schematic = "{ROOT}/build/')
    config = config.replace('layout = "build/', f'layout = "{ROOT}/build/')
    config = config.replace('deck = "benches/trim.sp"', f'deck = "{tmp_path}/trim.sp"')
    (tmp_path / "config.toml").write_text(config)
    output = offset_check.run_samples(tmp_path / "config.toml", 2, tmp_path / "run", 2, "trim", "tt")
    for log in offset_check.sample_logs(tmp_path / "run", 2, "trim", "tt"):
        above = offset_check.read_sample(log, "vos_above_mv")
        assert offset_check.read_sample(log, "vos_again_mv") == pytest.approx(above, abs=1e-6)
        assert offset_check.read_sample(log, "vos_twice_mv") == pytest.approx(above, abs=1e-6)
        assert abs(offset_check.read_sample(log, "vos_untrimmed_mv")) > 0.01
    assert "trim tt mismatch:" in output


# The study on 40 samples: the sizer's sigma, the trimmed offsets and the codes either side

def test_study_of_forty_samples(sized_design, default_netlist, tmp_path):
    need("signoff")
    predicted = offset_check.predict_offset(ROOT / "specs" / "fc_ota.toml", sized_design.parent / "sizes.toml",
                                            ROOT / "build" / "tables").sigma_mv
    text, rows = trim.study(ROOT / "signoff" / "fc_ota.toml", 40, out=tmp_path, cores=2, predicted_sigma_mv=predicted)
    assert "PASS" in text, text
    assert all(row.trimmed_mv <= trim.LIMIT_MV for row in rows), text
    assert all(row.brackets_zero for row in rows if row.code & 63 != 63), text
    assert (tmp_path / "histograms.png").stat().st_size > 10000
    assert (tmp_path / "offsets.csv").read_text().startswith("sample,vos_untrimmed_mv,trim_code,vos_trimmed_mv\n1,")


# Reading a study

def sample(number, untrimmed, code, found, below=None, above=None):
    return Sample(number, untrimmed, code, found, abs(found), below, above)


@pytest.mark.parametrize("below, above, result", [
    (-0.1, 0.1, True), (0.1, -0.1, True), (-0.3, -0.1, False), (0.1, 0.3, False), (None, 0.1, None), (-0.1, None, None),
])
def test_codes_either_side_bracket_zero(below, above, result):
    assert sample(1, 1.0, 5, 0.05, below, above).brackets_zero is result


@pytest.mark.parametrize("samples, tolerance", [(40, 0.3397), (100, 0.2132), (400, 0.2)])
def test_sigma_tolerance(samples, tolerance):
    assert trim.sigma_tolerance(samples) == pytest.approx(tolerance, abs=1e-4)


@pytest.mark.parametrize("trimmed, over", [(0.5, 0), (0.5001, 1)])
def test_summary_counts_samples_past_the_limit(trimmed, over):
    rows = [sample(1, -2.0, 70, -0.1, -0.3, 0.1), Sample(2, 3.0, 14, trimmed, trimmed, 0.2, 0.6)]
    lines = trim.summary(rows)
    assert f"| above 0.5 mV | {over}" in "\n".join(lines)


@pytest.mark.parametrize("first, second", [(0.1, 0.4), (0.4, 0.1)])
def test_summary_names_the_worst_sample_in_either_order(first, second):
    rows = [sample(1, -2.0, 70, first, -0.3, 0.1), sample(2, 3.0, 14, second, -0.1, 0.2)]
    worst = 1 if first > second else 2
    assert f"(sample {worst}," in "\n".join(trim.summary(rows))


@pytest.mark.parametrize("ratio, verdict", [(1.33, "PASS"), (1.35, "FAIL"), (0.67, "PASS"), (0.65, "FAIL")])
def test_summary_holds_the_sigma_to_the_prediction(ratio, verdict):
    rows = [sample(number, value, 0, 0.1, -0.1, 0.1) for number, value in enumerate([-1.0, 1.0] * 20, start=1)]
    sigma = trim.statistics.stdev([row.untrimmed_mv for row in rows])
    assert verdict in trim.summary(rows, predicted_sigma_mv=sigma / ratio)[-1]


def write_logs(folder, logs):
    for number, text in enumerate(logs, start=1):
        run = folder / "spec" / "trim" / f"tt_sample_{number}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(text)


def test_read_run_of_good_logs(tmp_path):
    write_logs(tmp_path, [(CASES / name).read_text() for name in ("sample_1.log.txt", "sample_2.log.txt")])
    rows = trim.read_run(tmp_path, 2, (CASES / "signoff_output.txt").read_text())
    assert [row.code for row in rows] == [78, 10]
    assert rows[0].below_mv == pytest.approx(-0.432) and rows[1].above_mv == pytest.approx(0.429)


@pytest.mark.parametrize("edit, message", [
    (("trim_code = 10", "trim_code = 10.5"), "not a code"),
    (("trim_code = 10", "trim_code = 200"), "not a code"),
    (("vos_trimmed_mv = 0.228", "vos_trimmed_mv = 0.2x"), "cannot read"),
    (("vos_found_mv = 0.228\n", ""), "no vos_found_mv"),
])
def test_read_run_of_bad_logs(tmp_path, edit, message):
    second = (CASES / "sample_2.log.txt").read_text()
    assert edit[0] in second
    write_logs(tmp_path, [(CASES / "sample_1.log.txt").read_text(), second.replace(*edit)])
    with pytest.raises(FlowError, match=message):
        trim.read_run(tmp_path, 2, (CASES / "signoff_output.txt").read_text())


def test_read_run_without_a_code_beyond_full_scale(tmp_path):
    second = (CASES / "sample_2.log.txt").read_text().replace("vos_below_mv = -0.018\n", "")
    write_logs(tmp_path, [(CASES / "sample_1.log.txt").read_text(), second])
    rows = trim.read_run(tmp_path, 2, (CASES / "signoff_output.txt").read_text())
    assert rows[1].below_mv is None and rows[1].brackets_zero is None


def test_read_run_against_another_summary_fails(tmp_path):
    write_logs(tmp_path, [(CASES / name).read_text() for name in ("sample_1.log.txt", "sample_2.log.txt")])
    output = (CASES / "signoff_output.txt").read_text().replace("trim_code=10..78", "trim_code=10..79")
    with pytest.raises(FlowError, match="trim_code"):
        trim.read_run(tmp_path, 2, output)


def test_read_run_with_a_sample_missing_fails(tmp_path):
    write_logs(tmp_path, [(CASES / "sample_1.log.txt").read_text()])
    with pytest.raises(FlowError, match="1 sample runs where 2"):
        trim.read_run(tmp_path, 2, (CASES / "signoff_output.txt").read_text())
