"""Netlists from the Hdl21 generators, checked against the Jinja2 templates.

Like signoff, the commands run from the project's root, where hdl/ and templates/ are found.
"""

import dataclasses
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import jinja2

from . import FlowError

CELLS = ("fc_ota_pair",)
DIFFUSION_UM = 0.29
COMPARED = ("w", "l", "nf", "m")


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


def compare(first, second, names=("hdl21", "jinja")):
    """Differences of two netlists in devices, nets, w, l, nf and m, as lines."""
    left, right = read_subckts(first, names[0]), read_subckts(second, names[1])
    problems = []
    for cell in sorted(set(left) | set(right)):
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
            for key in COMPARED:
                x, y = a.params.get(key), b.params.get(key)
                if x is None or y is None:
                    problems.append(f"{cell}.{device}: {key} missing in {names[0] if x is None else names[1]}")
                elif abs(x - y) > 1e-9 * max(abs(x), abs(y)):
                    problems.append(f"{cell}.{device}: {key}={x:g} against {key}={y:g}")
            if a.params.get("mult") != a.params.get("m") or b.params.get("mult") != b.params.get("m"):
                problems.append(f"{cell}.{device}: m and mult differ")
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


def render_jinja(cell, pair):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader("templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    environment.filters["num"] = _num
    return environment.get_template(f"{cell}.spice.j2").render(pair=pair, diffusion=diffusion)


def run_hdl21(cell, sizes_path):
    python = hdl21_python()
    if not python.exists():
        raise FlowError(f"no Hdl21 environment at {python}: run 'make venv' or set ALBSIZER_HDL21_PYTHON")
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / f"{cell}.spice"
        done = subprocess.run([str(python), str(Path("hdl") / f"{cell}.py"), str(sizes_path), str(out)],
                              capture_output=True, text=True)
        if done.returncode or not out.is_file():
            tail = (done.stderr or done.stdout).strip().splitlines()[-5:]
            raise FlowError(f"Hdl21 generator of {cell} failed (exit {done.returncode}): " + " | ".join(tail))
        return out.read_text()


def design_tcl(spec):
    pair = spec.pair
    lines = [f"# Written by albsizer netlist from {spec.path}"]
    lines += [f"set pair({key}) {_num(getattr(pair, key))}" for key in ("w", "l", "nf", "units", "dummies")]
    return "\n".join(lines) + "\n"


def write_netlists(spec, out, backend="hdl21"):
    """Write every cell's netlist into out; with both backends the two must agree."""
    out = Path(out)
    written = {}
    for cell in CELLS:
        jinja_text = render_jinja(cell, spec.pair)
        read_subckts(jinja_text, f"jinja {cell}")
        if backend == "jinja":
            written[cell] = jinja_text
            continue
        hdl21_text = run_hdl21(cell, spec.pair_path)
        problems = compare(hdl21_text, jinja_text)
        if problems:
            raise FlowError(f"the Hdl21 and Jinja2 netlists of {cell} differ:\n  " + "\n  ".join(problems))
        written[cell] = hdl21_text
        write_atomic(out / "jinja" / f"{cell}.spice", jinja_text)
    for cell, text in written.items():
        write_atomic(out / f"{cell}.spice", text)
    write_atomic(out / "design.tcl", design_tcl(spec))
    return written
