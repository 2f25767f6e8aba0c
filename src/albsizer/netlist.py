"""Netlists from the Hdl21 generators, checked against the Jinja2 templates.

Like signoff, the commands run from the project's root, where hdl/ and templates/ are found.
"""

import dataclasses
import os
import re
import subprocess
import tempfile
from pathlib import Path

import jinja2

from . import FlowError

CELLS = ("fc_ota_pair", "fc_ota_sense", "fc_ota_dac", "fc_ota_core", "fc_ota")
DIFFUSION_UM = 0.29

# Compared values and the kit's own parallel count that must equal m, by device kind
COMPARED = {"mos": ("w", "l", "nf", "m"), "resistor": ("w", "l", "m"), "capacitor": ("w", "l", "m")}
MULTIPLIER = {"mos": "mult", "resistor": "mult", "capacitor": "mf"}


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    nets: tuple
    model: str
    params: dict


@dataclasses.dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    devices: dict


def hdl21_python():
    return Path(os.environ.get("ALBSIZER_HDL21_PYTHON", ".venv-hdl21/bin/python"))


def write_atomic(path, content):
    """Write text or bytes under a temporary name and rename, so no reader sees a partial file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    mode = "wb" if isinstance(content, bytes) else "w"
    with tempfile.NamedTemporaryFile(mode, dir=path.parent, prefix=f".{path.name}.", delete=False) as out:
        out.write(content)
    os.chmod(out.name, 0o644)
    os.replace(out.name, path)


# Reading SPICE

def _number(text, where):
    text = text.strip("'\"{} ")
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", text, re.IGNORECASE)
    if not match:
        raise FlowError(f"{where}: {text!r} is not a number")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
    return float(match[1]) * scale.get((match[2] or "").lower(), 1.0)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise FlowError(f"continuation line before any statement: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subckts(text, where="netlist"):
    """{name: Subckt} of the instance lines in every .subckt."""
    found, current = {}, None
    for line in _logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current or len(words) < 2:
                raise FlowError(f"{where}: nested or nameless .subckt: {line!r}")
            ports = tuple(word for word in words[2:] if "=" not in word)
            current = Subckt(words[1], ports, {})
        elif head == ".ends":
            if not current:
                raise FlowError(f"{where}: .ends without .subckt")
            found[current.name] = current
            current = None
        elif head.startswith("x") and current:
            positional = [word for word in words[1:] if "=" not in word]
            assigned = re.findall(r"(\w+)\s*=\s*('[^']*'|\"[^\"]*\"|\{[^}]*\}|\S+)", line)
            if len(positional) < 2:
                raise FlowError(f"{where}: instance without nets and model: {line!r}")
            params = {key.lower(): _number(value, f"{where}: {words[0]} {key}") for key, value in assigned}
            name = words[0].lower()
            if name in current.devices:
                raise FlowError(f"{where}: {current.name} has two instances named {words[0]}")
            current.devices[name] = Device(name, tuple(positional[:-1]), positional[-1], params)
        elif current:
            raise FlowError(f"{where}: cannot read this line inside {current.name}: {line!r}")
    if current:
        raise FlowError(f"{where}: .subckt {current.name} has no .ends")
    return found


def _kind(device, cells):
    model = device.model.lower()
    if device.model in cells:
        return "subckt"
    if model.startswith("sky130_fd_pr__") and "fet_" in model:
        return "mos"
    if model.startswith("sky130_fd_pr__res_"):
        return "resistor"
    if model.startswith("sky130_fd_pr__cap_"):
        return "capacitor"
    return None


def _compare_devices(cell, a, b, kind, names):
    problems = []
    if kind == "subckt":
        keys = sorted(set(a.params) | set(b.params))
    elif kind is None:
        keys = [key for key in ("w", "l", "nf", "m") if key in a.params or key in b.params]
    else:
        keys = COMPARED[kind]
    for key in keys:
        x, y = a.params.get(key), b.params.get(key)
        if x is None or y is None:
            problems.append(f"{cell}.{a.name}: {key} missing in {names[0] if x is None else names[1]}")
        elif abs(x - y) > 1e-9 * max(abs(x), abs(y)):
            problems.append(f"{cell}.{a.name}: {key}={x:g} against {key}={y:g}")
    if kind in MULTIPLIER:
        multiplier = MULTIPLIER[kind]
        if a.params.get(multiplier) != a.params.get("m") or b.params.get(multiplier) != b.params.get("m"):
            problems.append(f"{cell}.{a.name}: m and {multiplier} differ")
    return problems


def compare(first, second, names=("hdl21", "jinja")):
    """Differences of two netlists in ports, devices, models, nets and sizes, as lines."""
    left, right = read_subckts(first, names[0]), read_subckts(second, names[1])
    cells = set(left) | set(right)
    problems = []
    for cell in sorted(cells):
        if cell not in left or cell not in right:
            problems.append(f"{cell}: only in {names[0] if cell in left else names[1]}")
            continue
        one, two = left[cell], right[cell]
        if one.ports != two.ports:
            problems.append(f"{cell}: ports {' '.join(one.ports)} against {' '.join(two.ports)}")
        for device in sorted(set(one.devices) | set(two.devices)):
            if device not in one.devices or device not in two.devices:
                problems.append(f"{cell}.{device}: only in {names[0] if device in one.devices else names[1]}")
                continue
            a, b = one.devices[device], two.devices[device]
            if a.model != b.model:
                problems.append(f"{cell}.{device}: model {a.model} against {b.model}")
            if a.nets != b.nets:
                problems.append(f"{cell}.{device}: nets {' '.join(a.nets)} against {' '.join(b.nets)}")
            kind = _kind(a, cells)
            if kind != _kind(b, cells):
                continue
            problems += _compare_devices(cell, a, b, kind, names)
    if not left:
        problems.append(f"{names[0]}: no .subckt")
    return problems


# Writing

def _num(value):
    return f"{value:g}"


def diffusion(w, nf):
    finger = w / nf
    drains, sources = (nf + 1) // 2, (nf + 2) // 2
    return (f"ad={_num(drains * finger * DIFFUSION_UM)} as={_num(sources * finger * DIFFUSION_UM)} "
            f"pd={_num(2 * drains * (finger + DIFFUSION_UM))} ps={_num(2 * sources * (finger + DIFFUSION_UM))} "
            f"nrd={_num(DIFFUSION_UM / w)} nrs={_num(DIFFUSION_UM / w)}")


def render_jinja(cell, sizes):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader("templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    environment.filters["num"] = _num
    return environment.get_template(f"{cell}.spice.j2").render(sizes=sizes, pair=sizes.pair, diffusion=diffusion)


def run_hdl21(cells, sizes_path):
    """{cell: netlist} from the cells' generators, run side by side."""
    python = hdl21_python()
    if not python.exists():
        raise FlowError(f"no Hdl21 environment at {python}: run 'make venv' or set ALBSIZER_HDL21_PYTHON")
    with tempfile.TemporaryDirectory() as folder:
        runs = {}
        for cell in cells:
            out = Path(folder) / f"{cell}.spice"
            command = [str(python), str(Path("hdl") / f"{cell}.py"), str(sizes_path), str(out)]
            runs[cell] = (out, subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True))
        failures, written = [], {}
        for cell, (out, process) in runs.items():
            stdout, stderr = process.communicate()
            if process.returncode or not out.is_file():
                tail = (stderr or stdout).strip().splitlines()[-5:]
                failures.append(f"Hdl21 generator of {cell} failed (exit {process.returncode}): " + " | ".join(tail))
            else:
                written[cell] = out.read_text()
        if failures:
            raise FlowError("\n".join(failures))
        return written


def _tcl(value):
    if isinstance(value, tuple):
        return "{" + " ".join(_num(item) for item in value) + "}"
    return _num(value)


def design_tcl(sizes, source):
    """Tcl for the layout scripts: the subcells' groups as arrays of their own, and every MOS group
    of the core as size(group,key), which keeps group names such as source clear of Tcl variables."""
    from .spec import Mos

    lines = [f"# Written by albsizer from {source}"]
    for group, keys in (("pair", ("w", "l", "nf", "units", "dummies")), ("sense_res", ("w", "l", "segments")),
                        ("sense_cap", ("w", "l", "m")),
                        ("dac", ("bits", "units", "unit_w", "unit_l", "bias_units", "bias_w", "bias_l", "switch_w", "switch_l"))):
        values = getattr(sizes, group)
        lines += [f"set {group}({key}) {_tcl(getattr(values, key))}" for key in keys]
    for field in dataclasses.fields(sizes):
        values = getattr(sizes, field.name)
        if isinstance(values, Mos):
            lines += [f"set size({field.name},{key}) {_num(getattr(values, key))}" for key in ("w", "l", "nf", "m")]
    return "\n".join(lines) + "\n"


def write_netlists(sizes_path, out, backend="hdl21"):
    """Write every cell's netlist into out, once the two backends agree on every cell."""
    from .spec import read_sizes

    sizes = read_sizes(sizes_path)
    out = Path(out)
    jinja_texts = {}
    for cell in CELLS:
        jinja_texts[cell] = render_jinja(cell, sizes)
        read_subckts(jinja_texts[cell], f"jinja {cell}")
    if backend == "jinja":
        written = jinja_texts
    else:
        written = run_hdl21(CELLS, sizes_path)
        for cell in CELLS:
            problems = compare(written[cell], jinja_texts[cell])
            if problems:
                raise FlowError(f"the Hdl21 and Jinja2 netlists of {cell} differ:\n  " + "\n  ".join(problems))
        for cell, text in jinja_texts.items():
            write_atomic(out / "jinja" / f"{cell}.spice", text)
    for cell, text in written.items():
        write_atomic(out / f"{cell}.spice", text)
    write_atomic(out / "design.tcl", design_tcl(sizes, sizes_path))
    return written
