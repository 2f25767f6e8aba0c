"""Our own runs of the benches in benches/ on a schematic netlist, at tt unless a corner is given.

signoff runs the benches for the sign-off. These runs serve the cross-checks and the tests,
which need device values (@m...[gm]) that only a schematic run can give.
"""

import math
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import FlowError
from .tables import model_library

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
ERROR = re.compile(r"^\s*(Error|error:|.*could not find|.*no such vector)", re.IGNORECASE)

TT = {"process": "tt", "vdd": 3.3, "temp": 27}


def header(netlist, corner=TT, library=None):
    library = library or model_library()
    return "\n".join([
        f"* own run at {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C",
        ".option num_threads=1",
        f".lib {library} {corner['process']}",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
        f".include {Path(netlist).resolve()}",
        "",
    ])


def deck(bench_text, netlist, corner=TT, library=None):
    """The bench with its title line replaced by our header and the corner's params before its .end."""
    lines = bench_text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise FlowError("a bench must begin with its title line")
    body = lines[1:]

    # The last .param of a name wins, so the corner's params go after the bench's own, as signoff puts them
    params = [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    at = ends[-1] if ends else len(body)
    return header(netlist, corner, library) + "\n".join(body[:at] + params + body[at:]) + "\n"


def parse_figures(text, where="ngspice"):
    """{name: value} of every 'name = number' line; a value that is not a number is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match[1], match[2]
        if not NUMBER.fullmatch(value):
            raise FlowError(f"{where}: {name} = {value!r} is not a number")
        number = float(value)
        if not math.isfinite(number):
            raise FlowError(f"{where}: {name} = {value} is not finite")
        figures[name] = number
    return figures


def run_text(text, folder=None, name="bench"):
    """Run one deck with ngspice in a folder of its own and return its figures."""
    if not shutil.which("ngspice"):
        raise FlowError("ngspice is not on the PATH")
    own = folder is None
    folder = Path(folder or tempfile.mkdtemp(prefix=f"albsizer-{name}-"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        (folder / "run.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        output = done.stdout + done.stderr
        (folder / "run.out").write_text(output)
        errors = [line.strip() for line in output.splitlines() if ERROR.match(line)]
        if done.returncode or errors:
            last = output.strip().splitlines()[-1:] or ["no output"]
            detail = "; ".join(errors[:3]) or last[0]
            raise FlowError(f"ngspice failed on {name} (exit {done.returncode}): {detail}")
        return parse_figures(output, name)
    finally:
        if own:
            shutil.rmtree(folder, ignore_errors=True)


def run(bench, netlist, corner=TT, folder=None, extra=None):
    """Figures of benches/BENCH.sp on a netlist; extra lines go in after the first op."""
    bench = Path(bench)
    if not bench.is_file():
        raise FlowError(f"{bench}: no such bench")
    if not Path(netlist).is_file():
        raise FlowError(f"{netlist}: no such netlist")
    text = deck(bench.read_text(), netlist, corner)
    if extra:
        text = insert_after_first_op(text, extra)
    return run_text(text, folder, name=bench.stem)


# One device of each group of fc_ota_core, on the OUTN side where the group has two, by the
# sizer's group names
CORE_DEVICES = {
    "pair": ("xpair.xm1", "pfet"),
    "tail": ("xmt", "pfet"),
    "sink": ("xm5a", "nfet"),
    "sink_cmfb": ("xm5b", "nfet"),
    "cascode_n": ("xm7", "nfet"),
    "cascode_p": ("xm9", "pfet"),
    "source": ("xm11", "pfet"),
    "mirror_vbp": ("xmb1", "nfet"),
    "mirror_casn": ("xmb5", "pfet"),
    "mirror_casp": ("xmb7", "nfet"),
    "cmfb_tail": ("xmc0", "pfet"),
    "cmfb_pair": ("xmc2", "pfet"),
    "cmfb_sense": ("xmc1", "pfet"),
    "cmfb_load": ("xmc4", "nfet"),
    "dac_units": ("xdac.xmn5", "pfet"),
    "dac_feed": ("xdac.xmbn", "nfet"),
}


def core_device(path, kind, within="xdut.xcore"):
    """The ngspice name of a g5v0d10v5 device inside fc_ota_core, for @...[param].

    The benches place fc_ota as xdut; loop_cm places fc_ota_core itself, within="xdut".
    """
    return f"@m.{within}.{path}.msky130_fd_pr__{kind}_g5v0d10v5"


def group_device(group, within="xdut.xcore"):
    """core_device of a group's device in CORE_DEVICES."""
    return core_device(*CORE_DEVICES[group], within=within)


def echo(name, expression):
    """Control lines that print an expression as a figure."""
    return [f"let {name} = {expression}", f'echo "{name} = $&{name}"']


def insert_after_first_op(text, lines):
    out, done = [], False
    for line in text.splitlines():
        out.append(line)
        if not done and line.strip() == "op":
            out.extend(lines)
            done = True
    if not done:
        raise FlowError("the bench has no op line to probe after")
    return "\n".join(out) + "\n"
