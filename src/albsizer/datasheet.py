"""Figures of a signoff run, one column for each corner, for the design documents."""

import csv
from pathlib import Path

from . import FlowError

COLUMNS = ("row", "where", "value", "unit", "netlist")


def read_values(path):
    """Rows of signoff's spec/values.csv as (row, where, value, unit, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file; run signoff first")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise FlowError(f"{path}: the header must be {','.join(COLUMNS)}, not {header}")
        values = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise FlowError(f"{path}:{number}: {len(fields)} fields, not {len(COLUMNS)}")
            row, where, value, unit, netlist = fields
            try:
                number_value = float(value)
            except ValueError:
                raise FlowError(f"{path}:{number}: {value!r} is not a number") from None
            values.append((row, where, number_value, unit, netlist))
    if not values:
        raise FlowError(f"{path}: no figures")
    return values


def corner_table(values, corners, source):
    """A Markdown table of every row at every corner; a figure missing at a corner is shown as such."""
    rows, units, netlists, cells = [], {}, {}, {}
    for row, where, value, unit, netlist in values:
        if row not in rows:
            rows.append(row)
        units[row] = unit
        netlists.setdefault(row, set()).add(netlist)
        # a mismatch sample counts at its corner ("tt sample 5")
        corner = where.split(" sample ", 1)[0]
        cells.setdefault(row, {}).setdefault(corner, []).append(value)
    lines = [f"Figures of {source}.", "",
             "| Row | Unit | " + " | ".join(corners) + " | Netlist |",
             "|---|---|" + "---|" * len(corners) + "---|"]
    for row in rows:
        entries = []
        for corner in corners:
            found = cells[row].get(corner)
            if not found:
                entries.append("not run")
            elif len(found) == 1:
                entries.append(f"{found[0]:.4g}")
            else:
                entries.append(f"{min(found):.4g} to {max(found):.4g} ({len(found)} runs)")
        lines.append(f"| {row} | {units[row]} | " + " | ".join(entries) + f" | {', '.join(sorted(netlists[row]))} |")
    return "\n".join(lines) + "\n"
