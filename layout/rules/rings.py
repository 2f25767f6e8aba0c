"""Tap rings: every transistor and resistor inside a closed ring of the right type and net."""

from common import format_point, label_text
from extraction import net_names


def describe(device):
    gate = device["terminals"][0]
    where = format_point(device["geometry"]["x"], device["geometry"]["y"])
    return f"{device['polarity']} {device['model']} gate {gate} at {where}"


def ring_requirement(layout, shape, tap, net, names):
    tap_name = "n+" if tap == "n" else "p+"
    closed, open_rings, crossing = layout.enclosing(shape, tap)
    good = [ring for ring in closed if ring["labels"] and ring["labels"] <= names]
    if good and not crossing:
        return True, f"{tap_name} ring on {net} closed"
    if crossing:
        found = ", ".join(label_text(ring["labels"]) for ring in crossing)
        return False, f"it overlaps the {tap_name} ring on {found}"
    if closed:
        found = ", ".join(label_text(ring["labels"]) for ring in closed)
        return False, f"{tap_name} ring around it is on {found}, not {net}"
    if any(ring["labels"] & names for ring in open_rings):
        return False, f"{tap_name} ring on {net} is open (a gap in the tap)"
    if open_rings:
        return False, f"no closed {tap_name} ring, only an open one"
    return False, f"no {tap_name} ring on {net} around it"


def check_transistor_rings(config, ext, layout, devices):
    results = []
    for device in devices:
        terminals = device["terminals"]
        gate_names = net_names(ext, terminals[0])
        bulk = device["substrate"] or ""
        bulk_names = net_names(ext, bulk)
        group = None
        for candidate in config["groups"]:
            if candidate["type"] != device["polarity"]:
                continue
            if candidate["gates"] and not gate_names & set(candidate["gates"]):
                continue
            if candidate["bulk"] and not bulk_names & set(candidate["bulk"]):
                continue
            group = candidate
            break
        if group is None:
            results.append((False, f"ring     {describe(device)}: no ring group in the config matches it"))
            continue

        geometry = device["geometry"]
        verdicts = []
        for ring in group["rings"]:
            if ring["net"] == "bulk":
                if not bulk:
                    verdicts.append((False, "the extraction gives no bulk net"))
                    continue
                net, names = bulk, bulk_names
            else:
                net, names = ring["net"], {ring["net"]}
            verdicts.append(ring_requirement(layout, geometry["diffusion"], ring["tap"], net, names))

        # An n-well away from the supplies needs a substrate ring around it
        if device["polarity"] == "pmos" and bulk and not bulk_names & set(config["supplies"]):
            substrate = config["substrate"]
            if geometry["well"] is None:
                verdicts.append((False, "no n-well under it"))
            else:
                ok, text = ring_requirement(layout, geometry["well"], "p", substrate, {substrate})
                verdicts.append((ok, f"{text} around its {bulk} well" if ok else f"its {bulk} well: {text}"))

        ok = all(verdict for verdict, _ in verdicts)
        notes = "; ".join(text for _, text in verdicts)
        results.append((ok, f"ring     {describe(device)}: {notes}"))
    return results


def check_resistor_rings(config, layout, resistors):
    """Each resistor's whole poly segment, heads included, must sit inside its rings."""
    results = []
    rules = {}
    for rule in config["resistors"]:
        rules.setdefault(rule["kind"], rule)
    for device in resistors:
        geometry = device["geometry"]
        where = format_point(geometry["x"], geometry["y"])
        _, end_a, end_b = device["terminals"]
        text = f"ring     resistor {device['model']} {end_a} to {end_b} at {where}"
        rule = rules.get(device["resistor"])
        if rule is None:
            results.append((False, f"{text}: no [[resistor]] table of kind {device['resistor']} in the config"))
            continue
        verdicts = [ring_requirement(layout, geometry["segment"], ring["tap"], ring["net"], {ring["net"]})
                    for ring in rule["rings"]]
        ok = all(verdict for verdict, _ in verdicts)
        results.append((ok, f"{text}: " + "; ".join(note for _, note in verdicts)))

    found = {device["resistor"] for device in resistors}
    for rule in config["resistors"]:
        if rule["kind"] not in found:
            results.append((False, f"ring     resistor {rule['name']}: the layout has no {rule['kind']} resistor to judge"))
    return results


def check_other_devices(config, ext, devices):
    """Devices that are neither transistors nor resistors pass only when the config exempts their model."""
    results = []
    for device in devices:
        x0, y0, x1, y1 = device["box"]
        scale = ext["um_per_unit"]
        where = format_point((x0 + x1) / 2 * scale, (y0 + y1) / 2 * scale)
        text = f"ring     {device['class']} {device['model']} at {where}"
        if device["model"] in config["no_ring"]:
            results.append((True, f"{text}: needs no ring (no_ring in the config)"))
        else:
            results.append((False, f"{text}: no ring rule in the config covers this model"))
    return results
