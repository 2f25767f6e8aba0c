"""Matched rows and columns must end in dummy units."""

from common import EPSILON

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
            middle = (line["low"] + line["high"]) / 2
            verdict = "dummies at both ends" if not ends else f"no dummy at the {' and '.join(ends)} end"
            results.append((not ends, f"dummies  {label} {axis} {number} at {spec['at']} {middle:.3f} um: "
                                      f"{pattern}, {verdict}"))
    return results
