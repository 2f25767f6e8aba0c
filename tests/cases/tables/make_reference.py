"""Writes reference_tt_27.json, the coarse tt slice that test_tables.py rebuilds and compares.

usage: python tests/cases/tables/make_reference.py   (from the project's root)
"""

import json
import sys
from pathlib import Path

import numpy as np

from albsizer import tables

HERE = Path(__file__).resolve().parent
REFERENCE = HERE / "reference_tt_27.json"
GRID = tables.Grid(lengths=(1.0, 8.0), vgs=tables._steps(3.3, 0.3), vds=tables._steps(3.3, 0.55), vsb=(0.0, 1.0))
DIGITS = 7


def build_slice(out, workers=2):
    return tables.build(tables.jobs(processes=["tt"], temps=[27]), grid=GRID, out=out, workers=workers, progress=False)


def as_json(paths):
    found = {}
    for path in paths:
        table = tables.load(path)
        found[Path(path).stem] = {key: np.vectorize(lambda value: float(f"{value:.{DIGITS}g}"))(table[key]).tolist()
                                  for key in tables.DATA_KEYS}
    return {
        "generated_by": "tests/cases/tables/make_reference.py; do not edit by hand",
        "digits": DIGITS,
        "grid": {"L": GRID.lengths, "VGS": GRID.vgs, "VDS": GRID.vds, "VSB": GRID.vsb, "W": GRID.width},
        "tables": found,
    }


def main():
    out = Path("build/tables-reference")
    text = json.dumps(as_json(build_slice(out)), indent=None, separators=(",", ":"))
    REFERENCE.write_text(text + "\n")
    print(f"wrote {REFERENCE}")


if __name__ == "__main__":
    sys.exit(main())
