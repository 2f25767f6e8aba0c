"""Design charts of the device tables."""

import io
import os
from pathlib import Path

import numpy as np

from . import FlowError
from .netlist import write_atomic
from .tables import DEVICES, load, table_name

# tt and the two extremes of the specification's corners
PLOTTED = (("tt", 27), ("ss", 125), ("ff", -40))
CHART_VDS = 1.6
MIN_ID_W = 1e-9


def _curves(table, vds=CHART_VDS, vsb=0.0):
    column = int(np.argmin(np.abs(table["VDS"] - vds)))
    body = int(np.argmin(np.abs(table["VSB"] - vsb)))
    for row, length in enumerate(table["L"]):
        current = table["ID"][row, :, column, body]
        # From the peak of gm/ID upwards, as a gm/ID design reads the charts
        on = current / table["W"] > MIN_ID_W
        ratio = np.where(on, table["GM"][row, :, column, body] / np.where(on, current, 1), 0)
        on &= np.arange(len(current)) >= int(np.argmax(ratio))
        pick = lambda key: table[key][row, on, column, body]
        gm, drain = pick("GM"), current[on]
        yield length, {
            "gm_id": gm / drain,
            "id_w": drain / table["W"],
            "gm_gds": gm / pick("GDS"),
            "ft_ghz": gm / (2 * np.pi * pick("CGG")) / 1e9,
            "vn_nv": np.sqrt(np.maximum(pick("SID"), 0)) / gm * 1e9,
            "vth_nv": np.sqrt(np.maximum(pick("STH"), 0)) / gm * 1e9,
        }


def chart(table, path):
    os.environ.setdefault("MPLBACKEND", "Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(11, 8.5))
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(table["L"])))
    for colour, (length, curve) in zip(colours, _curves(table)):
        label = f"L = {length:g} um"
        axes[0, 0].semilogx(curve["id_w"], curve["gm_id"], color=colour, label=label)
        axes[0, 1].semilogy(curve["gm_id"], curve["gm_gds"], color=colour, label=label)
        axes[1, 0].semilogy(curve["gm_id"], curve["ft_ghz"], color=colour, label=label)
        axes[1, 1].semilogy(curve["gm_id"], curve["vn_nv"], color=colour, label=label)
        axes[1, 1].semilogy(curve["gm_id"], curve["vth_nv"], color=colour, linestyle=":")
    titles = (("ID/W (A/um)", "gm/ID (1/V)"), ("gm/ID (1/V)", "gm/gds"), ("gm/ID (1/V)", "fT (GHz)"),
              ("gm/ID (1/V)", f"input noise at {table['FNOISE'] / 1e3:g} kHz (nV/rtHz), dotted: thermal floor"))
    for axis, (x, y) in zip(axes.flat, titles):
        axis.set_xlabel(x)
        axis.set_ylabel(y)
        axis.grid(True, which="both", alpha=0.3)
    axes[0, 0].legend(fontsize=8)
    figure.suptitle(f"{table['DEVICE']}, {table['CORNER']} corner, {table['TEMPC']} C, "
                    f"W = {table['W']:g} um, VDS = {CHART_VDS:g} V, VSB = 0 (albsizer tables --plot)")
    figure.tight_layout()
    image = io.BytesIO()
    figure.savefig(image, format="png", dpi=80)
    plt.close(figure)
    write_atomic(path, image.getvalue())
    return Path(path)


def table_plots(paths, out):
    """Charts of those tables that are at tt or at an extreme corner."""
    by_name = {Path(path).stem: Path(path) for path in paths}
    written = []
    for device in DEVICES:
        for process, temp in PLOTTED:
            name = table_name(device, process, temp)
            if name in by_name:
                written.append(chart(load(by_name[name]), Path(out) / "plots" / f"{name}.png"))
    if not written:
        raise FlowError("none of the tables is at tt or at an extreme corner, so nothing was plotted")
    return written
