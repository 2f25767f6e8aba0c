"""Matched rows and columns must end in dummy units."""

from common import EPSILON, format_point
from extraction import net_names

AXES = {
    "row": {"across": ("ymin", "ymax"), "along": "x", "ends": ("left", "right"), "at": "y"},
    "column": {"across": ("xmin", "xmax"), "along": "y", "ends": ("bottom", "top"), "at": "x"},
}


def lines(members, axis):
    """Units grouped into rows (or columns) by overlapping gate spans across them."""
    low, high = AXES[axis]["across"]
    ordered = sorted(members, key=lambda item: item[0]["geometry"][low])
    found = []
    for device, kind in ordered:
        geometry = device["geometry"]
        if found and geometry[low] < found[-1]["high"] - EPSILON:
            found[-1]["units"].append((device, kind))
            found[-1]["high"] = max(found[-1]["high"], geometry[high])
        else:
            found.append({"low": geometry[low], "high": geometry[high], "units": [(device, kind)]})
    return found


def line_text(label, axis, number, line, pattern, ends, notes=()):
    spec = AXES[axis]
    middle = (line["low"] + line["high"]) / 2
    verdict = "dummies at both ends" if not ends else f"no dummy at the {' and '.join(ends)} end"
    if notes:
        verdict += f" ({'; '.join(notes)})"
    return f"dummies  {label} {axis} {number} at {spec['at']} {middle:.3f} um: {pattern}, {verdict}"


def check_ends(label, members, axes=("row",)):
    results = []
    for axis in axes:
        spec = AXES[axis]
        matched = [line for line in lines(members, axis) if any(kind != "D" for _, kind in line["units"])]
        for number, line in enumerate(matched, 1):
            units = sorted(line["units"], key=lambda item: item[0]["geometry"][spec["along"]])
            pattern = "".join(kind for _, kind in units)
            ends = []
            if units[0][1] != "D":
                ends.append(spec["ends"][0])
            if units[-1][1] != "D":
                ends.append(spec["ends"][1])
            results.append((not ends, line_text(label, axis, number, line, pattern, ends)))
    return results


# Rows of single units

def describe_selection(row):
    parts = []
    if row["gates"]:
        parts.append(f"with its gate on {','.join(row['gates'])}")
    if row["region"]:
        parts.append("inside ({:.3f}, {:.3f}, {:.3f}, {:.3f})".format(*row["region"]))
    return " ".join(parts)


def check_row(row, ext, devices):
    """Units picked by gate net and region, in rows by y, each row ending in dummies of the units' size.

    Every transistor in a row's band counts toward its ends, so a foreign
    device at the end fails as well. The letters are U for a unit, D for a
    dummy, d for a transistor on the dummy net of another size and x for any
    other transistor.
    """
    label = f"row {row['name']}"
    region = row["region"]

    def inside(device):
        if not region:
            return True
        x, y = device["geometry"]["x"], device["geometry"]["y"]
        return region[0] - EPSILON <= x <= region[2] + EPSILON and region[1] - EPSILON <= y <= region[3] + EPSILON

    placed = [device for device in devices if inside(device)]
    terminals = {id(device): [net_names(ext, terminal) for terminal in device["terminals"]] for device in placed}
    on_dummy = {id(device) for device in placed if all(row["dummy"] in names for names in terminals[id(device)])}
    gates = set(row["gates"] or [])
    units = [device for device in placed if id(device) not in on_dummy
             and (not gates or terminals[id(device)][0] & gates)]
    if not units:
        return [(False, f"dummies  {label}: no transistor other than a dummy on {row['dummy']} {describe_selection(row)}")]

    bands = lines([(device, "U") for device in units], "row")
    if row["drains"]:
        drains = set(row["drains"])
        bands = [band for band in bands
                 if any(names & drains for device, _ in band["units"] for names in terminals[id(device)][1:])]
        if not bands:
            return [(False, f"dummies  {label}: no unit {describe_selection(row)} has a diffusion on "
                            f"{','.join(row['drains'])}")]

    results = []
    if row["count"] is not None and len(bands) != row["count"]:
        results.append((False, f"dummies  {label}: {len(bands)} rows found, {row['count']} expected"))

    for number, band in enumerate(bands, 1):
        members = {id(device) for device, _ in band["units"]}
        areas = sorted(device["geometry"]["area"] for device, _ in band["units"])
        unit_area = areas[len(areas) // 2]
        found = sorted((device for device in placed
                        if device["geometry"]["ymin"] < band["high"] - EPSILON
                        and device["geometry"]["ymax"] > band["low"] + EPSILON),
                       key=lambda device: device["geometry"]["x"])
        kinds = []
        for device in found:
            if id(device) in members:
                kinds.append("U")
            elif id(device) in on_dummy:
                off = abs(device["geometry"]["area"] - unit_area) > 0.01 * unit_area + EPSILON
                kinds.append("d" if off else "D")
            else:
                kinds.append("x")

        ends, notes = [], []
        for side, index in (("left", 0), ("right", -1)):
            if kinds[index] == "D":
                continue
            ends.append(side)
            geometry = found[index]["geometry"]
            where = format_point(geometry["x"], geometry["y"])
            if kinds[index] == "d":
                error = abs(geometry["area"] - unit_area) / unit_area * 100
                notes.append(f"the {side} dummy at {where} has gate area {geometry['area']:.4f} um2, "
                             f"{error:.2f} % off the units' {unit_area:.4f} um2")
            elif kinds[index] == "x":
                notes.append(f"the {side}most transistor at {where} has its gate on {found[index]['terminals'][0]}")
        results.append((not ends, line_text(label, "row", number, band, "".join(kinds), ends, notes)))
    return results
