#!/usr/bin/env python3
"""Project layout rule: tap rings, common centroids, unit counts and row-end dummies of one cell."""

import argparse
import os
import sys
import tempfile

from centroids import array_units, check_array, check_pair, pair_units
from common import InputError
from dummies import check_ends, check_row
from extraction import check_config_nets, load_ext
from geometry import Layout
from netlist import check_units, read_subckt
from rings import check_other_devices, check_resistor_rings, check_transistor_rings
from settings import config_nets, load_config

PASS_LINE = "LAYOUT RULE PASS"
FAIL_LINE = "LAYOUT RULE FAIL"


def run(arguments):
    config = load_config(arguments.config)
    ext = load_ext(arguments.ext)
    check_config_nets(ext, config_nets(config), arguments.config)
    netlists = {}
    for index, array in enumerate(config["arrays"]):
        cell = array["netlist_cell"]
        if cell is None:
            continue
        if arguments.netlist is None:
            raise InputError(arguments.config, f"array[{index}] names netlist_cell {cell}, but no --netlist was given")
        if cell not in netlists:
            netlists[cell] = read_subckt(arguments.netlist, cell)
    layout = Layout(arguments.gds, config["cell"])

    # Devices by kind, each placed on the GDS
    transistors, resistors, others = [], [], []
    for device in ext["devices"]:
        if device["polarity"]:
            if len(device["terminals"]) < 2:
                raise InputError(arguments.ext, f"line {device['line']}: a transistor needs a gate and a diffusion terminal")
            device["geometry"] = layout.locate(ext, device)
            transistors.append(device)
        elif device["resistor"]:
            device["geometry"] = layout.locate_resistor(ext, device)
            resistors.append(device)
        else:
            others.append(device)

    # Every resistor body in the GDS must be exactly one device of the extraction
    for kind, bodies in layout.bodies.items():
        placed = [device["geometry"]["body"] for device in resistors if device["resistor"] == kind]
        for body in bodies:
            count = placed.count(body)
            if count != 1:
                box = body.bbox()
                where = f"({box.center().x * layout.dbu:.3f}, {box.center().y * layout.dbu:.3f})"
                found = "not a device" if not count else f"{count} devices"
                raise InputError(arguments.gds, f"the {kind} resistor body at {where} is {found} of the "
                                 f"extraction {arguments.ext}, so the two do not describe the same layout")

    results = []
    if config["groups"] and not transistors:
        results.append((False, "ring     the extraction has no transistors to judge"))
    transistors.sort(key=lambda device: (device["geometry"]["y"], device["geometry"]["x"]))
    resistors.sort(key=lambda device: (device["geometry"]["y"], device["geometry"]["x"]))
    results += check_transistor_rings(config, ext, layout, transistors)
    if resistors or config["resistors"]:
        results += check_resistor_rings(config, layout, resistors)
    results += check_other_devices(config, ext, others)

    for pair in config["pairs"]:
        sides, members = pair_units(pair, ext, transistors)
        results += check_pair(pair, sides)
        results += check_ends(f"pair {pair['name']}", members)
    for array in config["arrays"]:
        units = array_units(array, ext, transistors)
        results += check_array(array, units)
        if array["netlist_cell"]:
            results += check_units(array, units, netlists[array["netlist_cell"]])
        results += check_ends(f"array {array['name']}", units["members"], axes=("row", "column"))
    for row in config["rows"]:
        results += check_row(row, ext, transistors)
    return results


def write_report(path, lines):
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".check_layout.")
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write("\n".join(lines) + "\n")
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def main():
    parser = argparse.ArgumentParser(
        description="Check tap rings, common centroids, unit counts and row-end dummies of one cell.",
        epilog="Exit status: 0 pass, 1 rule failure, 2 unreadable or inconsistent input, 3 internal error.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--ext", required=True)
    parser.add_argument("--config", required=True)
    parser.add_argument("--report", required=True)
    parser.add_argument("--netlist", help="SPICE netlist with the subcircuit that an [[array]]'s netlist_cell names")
    arguments = parser.parse_args()

    try:
        results = run(arguments)
    except InputError as error:
        # A stale report must not outlive a run that could not judge
        if os.path.exists(arguments.report):
            os.unlink(arguments.report)
        print(f"error: {error}", file=sys.stderr)
        print(FAIL_LINE)
        return 2
    except Exception as error:
        if os.path.exists(arguments.report):
            os.unlink(arguments.report)
        print(f"internal error: {type(error).__name__}: {error}", file=sys.stderr)
        print(FAIL_LINE)
        return 3

    passed = all(ok for ok, _ in results) and bool(results)
    lines = [f"{'PASS' if ok else 'FAIL'}  {text}" for ok, text in results]
    lines.append(PASS_LINE if passed else FAIL_LINE)
    write_report(arguments.report, lines)
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
