"""Hdl21 generator of fc_ota, run in .venv-hdl21."""

import sys

import hdl21 as h

from fc_ota_core import fc_ota_core
from fc_ota_pair import main


def fc_ota(sizes):
    @h.module
    class fc_ota:
        VDD, VSS = h.Ports(2)
        INP, INN = h.Inputs(2)
        OUTP, OUTN = h.Outputs(2)
        VOCM, IBIAS = h.Inputs(2)
        TRIM6, TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0 = h.Inputs(7)
        CMFB = h.Signal()

    cell = fc_ota
    ports = {name: getattr(cell, name) for name in ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VOCM", "IBIAS")}
    ports.update({f"TRIM{bit}": getattr(cell, f"TRIM{bit}") for bit in range(7)})

    # CMFB_OUT strapped to CMFB_IN
    cell.core = fc_ota_core(sizes)(**ports, CMFB_OUT=cell.CMFB, CMFB_IN=cell.CMFB)
    return cell


if __name__ == "__main__":
    main(sys.argv, fc_ota)
