"""Common centroids: the input pair's A and B units, and each group of a unit array about the array's centre."""

from common import EPSILON, format_point
from extraction import net_names


def weighted_centre(units):
    """Mean of the gate centroids, weighted by gate area."""
    area = sum(unit["geometry"]["area"] for unit in units)
    x = sum(unit["geometry"]["x"] * unit["geometry"]["area"] for unit in units) / area
    y = sum(unit["geometry"]["y"] * unit["geometry"]["area"] for unit in units) / area
    return x, y


def offset(first, second, tolerance):
    """Whether two points agree within tolerance on each axis, and the worse axis's error."""
    dx, dy = abs(first[0] - second[0]), abs(first[1] - second[1])
    axis, error = ("x", dx) if dx >= dy else ("y", dy)
    ok = error <= tolerance + EPSILON
    return ok, f"error {error:.3f} um on {axis} (x {dx:.3f}, y {dy:.3f}, tolerance {tolerance:.3f} um)"


# Input pair

def pair_units(pair, ext, devices):
    """The A and B units by gate net, and every unit with its kind (A, B or D for a dummy) for the row check."""
    gate_a, gate_b = pair["gates"]
    dummy = pair["dummy"]
    sides = {gate_a: [], gate_b: []}
    members = []
    for device in devices:
        names = [net_names(ext, terminal) for terminal in device["terminals"]]
        if all(dummy in name for name in names):
            members.append((device, "D"))
            continue
        for side, label in ((gate_a, "A"), (gate_b, "B")):
            if side in names[0]:
                sides[side].append(device)
                members.append((device, label))
    return sides, members


def check_pair(pair, sides):
    label = f"pair {pair['name']}"
    results = []
    centres = {}
    for side, units in sides.items():
        if not units:
            results.append((False, f"centroid {label}: no device has its gate on {side}"))
            continue
        centres[side] = weighted_centre(units)
    if len(centres) == 2:
        gate_a, gate_b = pair["gates"]
        ok, error = offset(centres[gate_a], centres[gate_b], pair["tolerance"])
        results.append((ok, f"centroid {label}: {gate_a} at {format_point(*centres[gate_a])}, "
                            f"{gate_b} at {format_point(*centres[gate_b])}, {error}"))
    return results


# Unit arrays

def array_units(array, ext, devices):
    """Units of the array by group, its dummies, and lines for units that fit no group.

    A unit has its gate on the array's gate net and belongs to the group whose
    nets hold one of its diffusion terminals. A unit in no group fails, but it
    still counts toward the centre and the rows, being part of the array all
    the same. A dummy has every terminal on the dummy net, the units' gate area
    within 1 % and its gate centre within reach of the box of the units. The
    area keeps out the switches' own dummies.
    """
    label = f"array {array['name']}"
    group_of = {net: group["name"] for group in array["groups"] for net in group["nets"]}
    groups = {group["name"]: [] for group in array["groups"]}
    problems = []
    active = []
    for device in devices:
        names = [net_names(ext, terminal) for terminal in device["terminals"]]
        if array["gate"] not in names[0]:
            continue
        active.append(device)
        found = sorted({group_of[net] for terminal in names[1:] for net in terminal if net in group_of})
        where = format_point(device["geometry"]["x"], device["geometry"]["y"])
        if not found:
            diffusions = ", ".join(device["terminals"][1:])
            problems.append((False, f"centroid {label}: unit at {where} has its diffusions on {diffusions}, "
                                    f"which no group of the array names"))
        elif len(found) > 1:
            problems.append((False, f"centroid {label}: unit at {where} has terminals in groups {' and '.join(found)}"))
        else:
            groups[found[0]].append(device)

    dummies = []
    if active:
        areas = sorted(device["geometry"]["area"] for device in active)
        unit_area = areas[len(areas) // 2]
        reach = array["reach"]
        x0 = min(device["geometry"]["x"] for device in active) - reach - EPSILON
        x1 = max(device["geometry"]["x"] for device in active) + reach + EPSILON
        y0 = min(device["geometry"]["y"] for device in active) - reach - EPSILON
        y1 = max(device["geometry"]["y"] for device in active) + reach + EPSILON
        for device in devices:
            geometry = device["geometry"]
            names = [net_names(ext, terminal) for terminal in device["terminals"]]
            if not all(array["dummy"] in name for name in names):
                continue
            inside = x0 <= geometry["x"] <= x1 and y0 <= geometry["y"] <= y1
            if inside and abs(geometry["area"] - unit_area) <= 0.01 * unit_area:
                dummies.append(device)
    members = [(device, "U") for device in active] + [(device, "D") for device in dummies]
    return {"groups": groups, "active": active, "dummies": dummies, "members": members, "problems": problems}


def check_array(array, units):
    label = f"array {array['name']}"
    results = list(units["problems"])
    groups, dummies = units["groups"], units["dummies"]
    everything = units["active"] + dummies
    if not units["active"]:
        results.append((False, f"centroid {label}: no transistor has its gate on {array['gate']}"))
        return results

    centre = weighted_centre(everything)
    if dummies:
        results.append((True, f"centroid {label}: centre {format_point(*centre)} of {len(everything)} units, "
                              f"{len(dummies)} of them dummies"))
    else:
        results.append((False, f"centroid {label}: no dummy of the units' size with every terminal on "
                               f"{array['dummy']} within {array['reach']:.3f} um of the units"))

    for group in array["groups"]:
        members = groups[group["name"]]
        nets = ",".join(group["nets"])
        if not members:
            results.append((False, f"centroid {label} group {group['name']}: no unit has a diffusion on {nets}"))
            continue
        position = weighted_centre(members)
        ok, error = offset(position, centre, array["tolerance"])
        results.append((ok, f"centroid {label} group {group['name']} ({nets}): {len(members)} units at "
                            f"{format_point(*position)}, {error}"))
    return results
