import tomllib
from pathlib import Path

import pytest

from albsizer import FlowError
from albsizer.cli import main
from albsizer.spec import SIZE_GROUPS, read_sizes, read_spec

CASES = Path(__file__).parent / "cases" / "netlist"
DEFAULT = Path("tests/cases/sizes/fc_ota_hand.toml")

BAD_SIZES = [
    ("sizes_unknown_key.toml", "unknown key tail.fingers"),
    ("sizes_unknown_group.toml", "unknown group [buffer]"),
    ("sizes_missing_group.toml", "missing group [cascode_p]"),
    ("sizes_missing_key.toml", "missing value source.m"),
    ("sizes_not_positive.toml", "sink_cmfb.w must be positive, not 0.0"),
    ("sizes_wrong_type.toml", "cascode_n.nf must be a whole number, not 2.0"),
    ("sizes_garbled.toml", "not valid TOML"),
    ("absent.toml", "no such file"),
    ("sizes_short_finger.toml", "bias_casn has a finger of 0.375/8 um, under the device's minimum of 0.42/0.5 um"),
    ("short_finger.toml", "pair has a finger of 0.4/1 um, under the device's minimum"),
    ("sizes_wide_resistor.toml", "sense_res.w must be 0.35 um"),
    ("sizes_resistor_copies.toml", "sense_res.m must be 1"),
    ("sizes_dac_bits.toml", "dac.bits must be 6, one for each of the pins TRIM5 to TRIM0, not 9"),
    ("sizes_dac_units_short.toml", "dac.units must have one entry for each of the 6 bits, LSB first, not 5"),
    ("sizes_dac_units_long.toml", "dac.units must have one entry for each of the 6 bits, LSB first, not 7"),
    ("sizes_dac_units_not_list.toml", "dac.units must be a list, not 63"),
    ("sizes_dac_units_zero.toml", "dac.units[3] must be a positive whole number of unit halves, not 0"),
    ("sizes_dac_units_fraction.toml", "dac.units[5] must be a positive whole number of unit halves, not 32.5"),
    ("sizes_short_switch.toml", "dac switch has a finger of 0.4/0.5 um, under the device's minimum of 0.42/0.5 um"),
    ("sizes_odd_segments.toml", "sense_res.segments must be even"),
    ("sizes_short_segment.toml", "sense_res.l over sense_res.segments is 4.98575 um, under the shortest segment of 5 um"),
    ("wrong_device.toml", "pair.device 'nokit_pfet' is none of"),
]


def netlist_error(tmp_path, sizes, capsys):
    out = tmp_path / "out"
    code = main(["netlist", "--sizes", str(sizes), "--out", str(out)])
    error = capsys.readouterr().err
    assert code == 1
    assert not out.exists()
    return error


# Good sizes

def test_hand_sizes_are_read():
    sizes = read_sizes(DEFAULT)
    assert (sizes.pair.w, sizes.pair.units, sizes.pair.dummies) == (40.0, 2, 4)
    assert (sizes.sink.w, sizes.sink.l) == (32.0, 8.0)
    assert (sizes.sense_res.w, sizes.sense_res.l) == (0.35, 3500.0)
    assert sizes.dac.bits == 6
    assert sizes.dac.units == (1, 2, 4, 8, 16, 32)


def test_dac_units_need_not_be_binary(tmp_path):
    text = (CASES / "sizes_dac_units_zero.toml").read_text().replace("units = [1, 2, 4, 0,", "units = [1, 3, 4, 1,")
    (tmp_path / "sizes.toml").write_text(text)
    assert read_sizes(tmp_path / "sizes.toml").dac.units == (1, 3, 4, 1, 16, 32)


def test_default_target_names_its_limits():
    spec = read_spec("specs/fc_ota.toml")
    assert spec.limits_path == Path("signoff/fc_ota.limits.toml")
    assert [row["name"] for row in spec.limits["spec"]][:2] == ["dc_gain", "gbw"]
    assert spec.guard_band == 0.10


def test_fingers_at_the_minimum_pass(tmp_path):
    text = (CASES / "sizes_short_finger.toml").read_text()
    text = text.replace("bias_casn = {w = 3.0, l = 8.0, nf = 8", "bias_casn = {w = 3.36, l = 0.5, nf = 8")
    (tmp_path / "sizes.toml").write_text(text)
    assert read_sizes(tmp_path / "sizes.toml").bias_casn.w == 3.36
    text = (CASES / "short_finger.toml").read_text().replace("w = 1.6,", "w = 1.68,")
    (tmp_path / "pair.toml").write_text(text)
    assert read_sizes(tmp_path / "pair.toml").pair.w == 1.68


# Bad sizes stop the flow before any netlist is written

@pytest.mark.parametrize("name, message", BAD_SIZES)
def test_bad_sizes_fail_without_a_netlist(name, message, tmp_path, capsys):
    error = netlist_error(tmp_path, CASES / name, capsys)
    assert f"{CASES / name}: " in error
    assert message in error


def test_each_bad_sizes_file_has_its_own_message():
    errors = set()
    for name, _ in BAD_SIZES:
        try:
            read_sizes(CASES / name)
        except FlowError as error:
            errors.add(str(error).split(": ", 1)[1])
    assert len(errors) == len(BAD_SIZES)


def _without(data, group, key=None):
    lines = []
    for name, values in data.items():
        if name == group and key is None:
            continue
        kept = {k: v for k, v in values.items() if (name, k) != (group, key)}
        inner = ", ".join(f"{k} = {v!r}".replace("'", '"') for k, v in kept.items())
        lines.append(f"{name} = {{{inner}}}")
    return "\n".join(lines) + "\n"


def test_every_group_and_key_is_required(tmp_path):
    data = tomllib.loads(DEFAULT.read_text())
    assert list(data) == list(SIZE_GROUPS)
    path = tmp_path / "sizes.toml"
    for group, keys in SIZE_GROUPS.items():
        path.write_text(_without(data, group))
        with pytest.raises(FlowError, match=rf"missing group \[{group}\]"):
            read_sizes(path)
        for key in keys:
            path.write_text(_without(data, group, key))
            with pytest.raises(FlowError, match=rf"missing value {group}\.{key}$"):
                read_sizes(path)


def test_group_must_be_a_table(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text(_without(tomllib.loads(DEFAULT.read_text()), "tail") + "tail = 10.0\n")
    with pytest.raises(FlowError, match=r"\[tail\] must be a table, not 10.0"):
        read_sizes(path)
