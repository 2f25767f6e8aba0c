"""gm/ID tables of the thick-oxide devices from batch ngspice sweeps, in pygmid's format.

Each table covers one device at one process corner and temperature. A single ngspice run
holds one device for every length and drain voltage, sweeps the gate in a DC analysis for
the operating-point values, and runs one noise analysis for each gate voltage.
"""

import concurrent.futures
import dataclasses
import os
import pickle
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

import jinja2
import numpy as np

from . import FlowError
from .netlist import diffusion, write_atomic

DEVICES = {"nfet_g5v0d10v5": 1, "pfet_g5v0d10v5": -1}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
KIT = "sky130A"

# Operating-point values that ngspice gives for each device
PARAMETERS = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "cgbo", "capbd")

# Keys of a table file; pygmid splits names at underscores, so none has one
GRID_KEYS = ("L", "VGS", "VDS", "VSB")
DATA_KEYS = ("ID", "GM", "GMB", "GDS", "VT", "VDSAT", "CGG", "CGS", "CGD", "CDD", "SID", "STH")
META_KEYS = ("INFO", "KIT", "DEVICE", "CORNER", "TEMP", "TEMPC", "W", "NFING", "FNOISE", "AVT")

KELVIN = 273.15


@dataclasses.dataclass(frozen=True)
class Grid:
    lengths: tuple
    vgs: tuple
    vds: tuple
    vsb: tuple
    width: float = 10.0
    noise_hz: float = 1e5


def _steps(stop, step):
    return tuple(round(step * index, 6) for index in range(int(round(stop / step)) + 1))


GRID = Grid(lengths=(0.5, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0), vgs=_steps(3.3, 0.05), vds=_steps(3.3, 0.1),
            vsb=(0.0, 0.25, 0.5, 0.75, 1.0))


@dataclasses.dataclass(frozen=True)
class Job:
    device: str
    process: str
    temp: int

    @property
    def name(self):
        return table_name(self.device, self.process, self.temp)

    def __str__(self):
        return f"{self.device} at {self.process}, {self.temp} C"


def table_name(device, process, temp):
    return f"{device}-{process}-{'m' if temp < 0 else ''}{abs(int(temp))}"


# The kit

def kit_root(kit=KIT):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise FlowError("PDK_ROOT is not set; it must name the folder that holds the kit")
    root = Path(pdk_root) / kit
    if not root.is_dir():
        raise FlowError(f"no kit {kit} under PDK_ROOT ({pdk_root})")
    return root


def model_library(kit=KIT):
    library = kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise FlowError(f"kit {kit} has no combined ngspice library at {library}")
    return library


def _continuous(kit, name):
    return kit_root(kit) / "libs.tech" / "combined" / "continuous" / name


def _global_parameter(models, name):
    if not models.is_file():
        raise FlowError(f"no model parameter file {models}")
    found = re.findall(rf"^\+?\s*{name}\s*=\s*(\S+)", models.read_text(errors="replace"), re.MULTILINE)
    if not found:
        raise FlowError(f"{models}: no entry {name}")
    if len(found) > 1:
        raise FlowError(f"{models}: {name} is given {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise FlowError(f"{models}: {name} = {found[0]!r} is not a number") from None


def mismatch_coefficient(device, kit=KIT, models=None):
    """sw_mm_vth0 of the device from the kit's global model parameters, in V um.

    The models draw each device's threshold shift with a sigma of this value over
    sqrt(l w mult), with l and w in um.
    """
    _check_device(device)
    models = Path(models) if models else _continuous(kit, "models_global.spice")
    name = f"sw_mm_vth0_sky130_fd_pr__{device}"
    value = _global_parameter(models, name)
    if not 0 < value < 0.1:
        raise FlowError(f"{models}: {name} = {value:g} V um is out of any plausible range")
    return value


@dataclasses.dataclass(frozen=True)
class Mismatch:
    """Sigmas of one device's mismatch, each over sqrt(l w mult) with l and w in um."""
    vth: float          # threshold, V um
    beta: float         # current factor, relative, um
    terms: tuple        # (instance parameter, kit parameter) of every term found


# Instance parameters that a mismatch term may move, and what each moves
MISMATCH_PARAMETERS = {"delvto": "vth", "mulu0": "beta"}

_MISMATCH_TERM = re.compile(r"(\w+)\s*\*\s*mismatch_factor\s*\*\s*MC_MM_SWITCH\s*\*\s*AGAUSS\(\s*0\s*,\s*1(?:\.0*)?\s*,"
                            r"\s*1\s*\)\s*/\s*sqrt\(([^()]*)\)", re.IGNORECASE)


def _subckt_text(path, cell):
    """The live lines of one .subckt in a model file, continuation lines joined."""
    if not path.is_file():
        raise FlowError(f"no model file {path}")
    lines, inside = [], False
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.strip()
        words = line.lower().split()
        if not inside:
            inside = len(words) > 1 and words[0] == ".subckt" and words[1] == cell.lower()
            continue
        if words[:1] == [".ends"]:
            return lines
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    raise FlowError(f"{path}: no .subckt {cell}" if not inside else f"{path}: .subckt {cell} has no .ends")


def device_mismatch(device, kit=KIT, model_file=None, parameter_file=None):
    """Every mismatch term of the device's model in the kit, by what it moves.

    A term must scale with 1/sqrt(l w mult) and move a parameter of MISMATCH_PARAMETERS; any
    other draw under MC_MM_SWITCH is an error, because its effect on the drain current is not counted.
    """
    _check_device(device)
    models = Path(model_file) if model_file else _continuous(kit, "models_fet.spice")
    parameters = Path(parameter_file) if parameter_file else _continuous(kit, "models_global.spice")
    cell = f"sky130_fd_pr__{device}"
    sigmas, terms = {"vth": 0.0, "beta": 0.0}, []
    for line in _subckt_text(models, cell):
        draws = len(re.findall(r"MC_MM_SWITCH", line, re.IGNORECASE))
        found = list(_MISMATCH_TERM.finditer(line))
        if draws != len(found):
            raise FlowError(f"{models}: {cell} has a mismatch draw of a form the sizer cannot read: {line[:160]}")
        for match in found:
            assigned = re.findall(r"(\w+)\s*=", line[:match.start()])
            parameter = assigned[-1].lower() if assigned else "?"
            if parameter not in MISMATCH_PARAMETERS:
                raise FlowError(f"{models}: {cell} draws mismatch on {parameter}, which the offset model does not count")
            if match[2].replace(" ", "").lower() not in ("l*w*mult", "w*l*mult"):
                raise FlowError(f"{models}: {cell} scales its {parameter} mismatch with 1/sqrt({match[2]}), not 1/sqrt(l*w*mult)")
            kind = MISMATCH_PARAMETERS[parameter]
            if sigmas[kind]:
                raise FlowError(f"{models}: {cell} draws {kind} mismatch twice")
            value = _global_parameter(parameters, match[1])
            if not 0 < value < 0.1:
                raise FlowError(f"{parameters}: {match[1]} = {value:g} is out of any plausible range")
            sigmas[kind] = value
            terms.append((parameter, match[1]))
    if not sigmas["vth"]:
        raise FlowError(f"{models}: {cell} draws no threshold mismatch")
    return Mismatch(sigmas["vth"], sigmas["beta"], tuple(terms))


def _check_device(device):
    if device not in DEVICES:
        raise FlowError(f"unknown device {device}: the tables cover {', '.join(DEVICES)}")


# Jobs

def jobs(devices=None, processes=None, temps=None):
    devices = tuple(devices or DEVICES)
    processes = tuple(processes or PROCESSES)
    temps = tuple(TEMPERATURES if temps is None else temps)
    for device in devices:
        _check_device(device)
    for process in processes:
        if process not in PROCESSES:
            raise FlowError(f"unknown process corner {process}: the kit's corners are {', '.join(PROCESSES)}")
    for temp in temps:
        if temp not in TEMPERATURES:
            raise FlowError(f"no tables at {temp} C: they are built at {', '.join(map(str, TEMPERATURES))} C")
    return [Job(device, process, temp) for device in devices for process in processes for temp in temps]


def spec_jobs(limits):
    """One job for each device at each process and temperature of the specification's corners."""
    pairs = []
    for corner in limits.get("corner", []):
        try:
            pair = (corner["process"], int(corner["temp"]))
        except (KeyError, TypeError, ValueError):
            raise FlowError(f"corner {corner.get('name', corner)!r} has no process or temperature") from None
        if pair not in pairs:
            pairs.append(pair)
    if not pairs:
        raise FlowError("the specification names no corners")
    found = []
    for process, temp in pairs:
        found += jobs(processes=[process], temps=[temp])
    return sorted(found, key=lambda job: (job.device, PROCESSES.index(job.process), job.temp))


# The deck

def _num(value):
    return f"{value:.6g}"


def device_names(grid):
    return [f"x{row}_{column}" for row in range(len(grid.lengths)) for column in range(len(grid.vds))]


def render_deck(job, grid, library, templates="templates"):
    _check_grid(grid)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(templates)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    environment.filters["num"] = _num
    return environment.get_template("device_sweep.sp.j2").render(
        device=job.device, process=job.process, temp=job.temp, library=library, grid=grid,
        sign=DEVICES[job.device], vgs_step=grid.vgs[1] - grid.vgs[0], diffusion=diffusion(grid.width, 1),
        devices=device_names(grid), parameters=PARAMETERS)


def _check_grid(grid):
    steps = np.diff(grid.vgs)
    if grid.vgs[0] != 0 or len(grid.vgs) < 2 or not np.allclose(steps, steps[0], atol=1e-9) or steps[0] <= 0:
        raise FlowError("the VGS grid must start at 0 V with an even rising step")
    for name in ("lengths", "vds", "vsb"):
        values = getattr(grid, name)
        if not values or any(b <= a for a, b in zip(values, values[1:])):
            raise FlowError(f"the {name} grid must be rising")
    if min(grid.lengths) <= 0 or grid.width <= 0:
        raise FlowError("lengths and width must be positive")


# ngspice binary raw files

@dataclasses.dataclass
class Plot:
    name: str
    variables: list
    data: np.ndarray

    def column(self, variable):
        try:
            return self.data[:, self.index[variable]]
        except KeyError:
            raise FlowError(f"plot {self.name!r} has no vector {variable}") from None

    def __post_init__(self):
        # ngspice writes a device's current as i(@m...[id]) and its voltages as v(@m...[vth])
        self.index = {}
        for position, name in enumerate(self.variables):
            self.index[name] = position
            wrapped = re.fullmatch(r"[iv]\((@.*)\)", name)
            if wrapped:
                self.index[wrapped[1]] = position


def read_raw(path):
    """Every plot of a binary ngspice raw file, in the order written."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no raw file {path}")
    blob = path.read_bytes()
    plots, offset = [], 0
    while offset < len(blob):
        marker = blob.find(b"Binary:\n", offset)
        if marker < 0:
            raise FlowError(f"{path}: no binary section after byte {offset}")
        header = blob[offset:marker].decode("ascii", errors="replace").splitlines()
        fields, variables, in_variables = {}, [], False
        for line in header:
            if in_variables and line.startswith(("\t", " ")):
                parts = line.split()
                if len(parts) < 3:
                    raise FlowError(f"{path}: cannot read variable line {line!r}")
                variables.append(parts[1])
                continue
            in_variables = False
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
            if key.strip() == "Variables":
                in_variables = True
        try:
            count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        except (KeyError, ValueError):
            raise FlowError(f"{path}: plot header without variable or point count") from None
        if "complex" in fields.get("Flags", "") or len(variables) != count:
            raise FlowError(f"{path}: plot {fields.get('Plotname')!r} is complex or lists {len(variables)} of {count} variables")
        start = marker + len(b"Binary:\n")
        end = start + 8 * count * points
        if end > len(blob):
            raise FlowError(f"{path}: plot {fields.get('Plotname')!r} is cut short")
        data = np.frombuffer(blob[start:end], dtype="<f8").reshape(points, count)
        plots.append(Plot(fields.get("Plotname", ""), variables, data))
        offset = end
    return plots


# One table

def _assemble(job, grid, dc_plots, noise_plots):
    shape = (len(grid.lengths), len(grid.vgs), len(grid.vds), len(grid.vsb))
    raw = {parameter: np.full(shape, np.nan) for parameter in PARAMETERS}
    total = np.full(shape, np.nan)
    flicker = np.full(shape, np.nan)
    model = f"msky130_fd_pr__{job.device}"
    sign = DEVICES[job.device]

    if len(dc_plots) != len(grid.vsb):
        raise FlowError(f"{job}: {len(dc_plots)} DC plots for {len(grid.vsb)} body voltages")
    for body, plot in enumerate(dc_plots):
        sweep = sign * plot.data[:, 0]
        if len(sweep) != len(grid.vgs) or not np.allclose(sweep, grid.vgs, atol=1e-6):
            raise FlowError(f"{job}: the DC sweep ran {len(sweep)} gate voltages, not the {len(grid.vgs)} of the grid")
        for row in range(len(grid.lengths)):
            for column in range(len(grid.vds)):
                for parameter in PARAMETERS:
                    raw[parameter][row, :, column, body] = plot.column(f"@m.x{row}_{column}.{model}[{parameter}]")

    expected = len(grid.vsb) * len(grid.vgs)
    if len(noise_plots) != expected:
        raise FlowError(f"{job}: {len(noise_plots)} noise plots, {expected} expected")
    for index, plot in enumerate(noise_plots):
        body, gate = divmod(index, len(grid.vgs))
        if plot.data.shape[0] != 1 or abs(plot.data[0, 0] - grid.noise_hz) > 1e-6 * grid.noise_hz:
            raise FlowError(f"{job}: a noise plot is not at {grid.noise_hz:g} Hz alone")
        for row in range(len(grid.lengths)):
            for column in range(len(grid.vds)):
                name = f"onoise.m.x{row}_{column}.{model}"
                total[row, gate, column, body] = plot.column(name)[0]
                flicker[row, gate, column, body] = plot.column(f"{name}.1overf")[0]

    table = {
        # ngspice gives id, vth and vdsat of both kinds of device as magnitudes
        "ID": raw["id"],
        "GM": raw["gm"],
        "GMB": raw["gmbs"],
        "GDS": raw["gds"],
        "VT": raw["vth"],
        "VDSAT": raw["vdsat"],
        # ngspice gives the intrinsic capacitances alone; the overlaps and the drain junction are added
        "CGG": raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"],
        "CGS": -raw["cgs"] + raw["cgso"],
        "CGD": -raw["cgd"] + raw["cgdo"],
        "CDD": raw["cdd"] + raw["cgdo"] + raw["capbd"],
        "SID": total,
        "STH": total - flicker,
    }
    for key, values in table.items():
        if not np.all(np.isfinite(values)):
            raise FlowError(f"{job}: {key} has {np.count_nonzero(~np.isfinite(values))} values that are not numbers")
    return table


def _metadata(job, grid, kit, avt):
    return {
        "INFO": f"{kit} {job.device}, {job.process} corner, {job.temp} C, W = {grid.width:g} um, written by albsizer tables",
        "KIT": kit,
        "DEVICE": job.device,
        "CORNER": job.process,
        "TEMP": job.temp + KELVIN,
        "TEMPC": job.temp,
        "W": grid.width,
        "NFING": 1,
        "FNOISE": grid.noise_hz,
        "AVT": avt,
        "L": np.array(grid.lengths, dtype=float),
        "VGS": np.array(grid.vgs, dtype=float),
        "VDS": np.array(grid.vds, dtype=float),
        "VSB": np.array(grid.vsb, dtype=float),
    }


class Runner:
    """Runs ngspice jobs and stops every one of them when one fails."""

    def __init__(self):
        self.lock = threading.Lock()
        self.processes = set()
        self.stopped = False

    def run(self, command, cwd, log):
        with self.lock:
            if self.stopped:
                raise FlowError("stopped after another run failed")
            with open(log, "w") as out:
                process = subprocess.Popen(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
            self.processes.add(process)
        try:
            return process.wait()
        finally:
            with self.lock:
                self.processes.discard(process)

    def stop(self):
        with self.lock:
            self.stopped = True
            for process in self.processes:
                process.terminate()


def _log_errors(log):
    lines = Path(log).read_text(errors="replace").splitlines() if Path(log).is_file() else []
    errors = [line.strip() for line in lines if re.match(r"\s*(Error|error:|.*could not find)", line)]
    return errors, lines


def build_one(job, grid, out, run_root, library, avt, kit=KIT, runner=None, templates="templates"):
    """Sweep one device at one corner and write out/NAME.pkl; return its path."""
    folder = Path(run_root) / job.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "sweep.sp").write_text(render_deck(job, grid, library, templates))
    log = folder / "ngspice.log"
    status = (runner or Runner()).run(["ngspice", "-b", "sweep.sp"], folder, log)
    errors, lines = _log_errors(log)
    if status or errors or not any("sweep done" in line for line in lines):
        detail = "; ".join(errors[:3]) or (lines[-1].strip() if lines else "no output")
        raise FlowError(f"ngspice failed for {job} (exit {status}, log {log}): {detail}")
    table = _assemble(job, grid, read_raw(folder / "dc.raw"), read_raw(folder / "noise.raw"))
    table.update(_metadata(job, grid, kit, avt))
    path = Path(out) / f"{job.name}.pkl"
    write_atomic(path, pickle.dumps(table, protocol=pickle.HIGHEST_PROTOCOL))
    for raw in folder.glob("*.raw"):
        raw.unlink()
    return path


def default_workers():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


class Progress:
    def __init__(self, total, stream=sys.stderr, width=30):
        self.total, self.done, self.stream, self.width = total, 0, stream, width
        self.start = time.monotonic()

    def step(self, label):
        self.done += 1
        filled = self.width * self.done // self.total
        line = (f"tables [{'#' * filled}{'.' * (self.width - filled)}] {self.done}/{self.total} "
                f"{label} ({time.monotonic() - self.start:.0f} s)")
        end = "\n" if self.done == self.total or not self.stream.isatty() else ""
        self.stream.write(("\r" if self.stream.isatty() else "") + line + end)
        self.stream.flush()


def build(selected, grid=GRID, out="build/tables", workers=None, kit=KIT, templates="templates", progress=True):
    """Build every selected table, one ngspice process a worker; stop at the first failure."""
    if not selected:
        raise FlowError("no tables selected")
    if not shutil.which("ngspice"):
        raise FlowError("ngspice is not on the PATH")
    _check_grid(grid)
    library = model_library(kit)
    avt = {device: mismatch_coefficient(device, kit) for device in {job.device for job in selected}}
    workers = max(1, min(workers or default_workers(), len(selected)))
    out = Path(out)
    run_root = out / "run"
    runner = Runner()
    bar = Progress(len(selected)) if progress else None
    written = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(build_one, job, grid, out, run_root, library, avt[job.device], kit, runner, templates): job
                   for job in selected}
        try:
            for future in concurrent.futures.as_completed(futures):
                written.append(future.result())
                if bar:
                    bar.step(str(futures[future]))
        except BaseException:
            runner.stop()
            for future in futures:
                future.cancel()
            raise
    return sorted(written)


# Reading tables

def load(path):
    """The table at path as a dict, checked for every key and shape."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no table {path}")
    try:
        with open(path, "rb") as source:
            table = pickle.load(source)
    except Exception as error:
        raise FlowError(f"{path}: not a table ({type(error).__name__}: {error})") from None
    if not isinstance(table, dict):
        raise FlowError(f"{path}: not a table (a {type(table).__name__}, not a dict)")
    missing = [key for key in GRID_KEYS + DATA_KEYS + META_KEYS if key not in table]
    if missing:
        raise FlowError(f"{path}: not a table, it lacks {', '.join(missing)}")
    try:
        shape = tuple(len(np.atleast_1d(table[key])) for key in GRID_KEYS)
        for key in DATA_KEYS:
            if np.shape(table[key]) != shape:
                raise FlowError(f"{path}: {key} has shape {np.shape(table[key])}, the grid {shape}")
            if not np.all(np.isfinite(table[key])):
                raise FlowError(f"{path}: {key} holds values that are not numbers")
    except TypeError as error:
        raise FlowError(f"{path}: not a table ({error})") from None
    return table


class Table:
    """A table file read through pygmid's Lookup, which interpolates on the grid."""

    def __init__(self, path):
        from pygmid import Lookup

        self.path = Path(path)
        self.data = load(self.path)
        self.lookup = Lookup(str(self.path))

    def __getitem__(self, key):
        return self.data[key]

    def look_up(self, out, **where):
        return self.lookup.look_up(out, **where)

    def input_noise(self, **where):
        """Input-referred flicker and thermal noise at FNOISE, in V^2/Hz, from SID, STH and GM."""
        gm = np.asarray(self.look_up("GM", **where))
        if np.any(gm <= 0):
            raise FlowError(f"{self.path}: gm is not positive at {where}, so no noise can be referred to the gate")
        white = np.asarray(self.look_up("STH", **where)) / gm ** 2
        return np.asarray(self.look_up("SID", **where)) / gm ** 2 - white, white
