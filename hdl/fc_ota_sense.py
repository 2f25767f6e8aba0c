"""Hdl21 generator of fc_ota_sense, run in .venv-hdl21."""

import sys

import hdl21 as h
from vlsirtools import SpiceType

from fc_ota_pair import main


@h.paramclass
class ResistorParams:
    w = h.Param(dtype=h.Scalar, desc="Width in um")
    l = h.Param(dtype=h.Scalar, desc="Length in um")
    mult = h.Param(dtype=h.Scalar, desc="Parallel count seen by the mismatch model")
    m = h.Param(dtype=h.Scalar, desc="Parallel count")


@h.paramclass
class CapacitorParams:
    w = h.Param(dtype=h.Scalar, desc="Width in um")
    l = h.Param(dtype=h.Scalar, desc="Length in um")
    mf = h.Param(dtype=h.Scalar, desc="Parallel count seen by the mismatch model")
    m = h.Param(dtype=h.Scalar, desc="Parallel count")


# sky130-hdl21's PM_PREC_0p35 takes no w and its MIM_M3 no m, so both kit subcircuits are declared here
RESISTOR = h.ExternalModule(
    domain="sky130", name="sky130_fd_pr__res_xhigh_po_0p35",
    port_list=[h.Port(name="r0"), h.Port(name="r1"), h.Port(name="b")],
    paramtype=ResistorParams, spicetype=SpiceType.SUBCKT,
)
CAPACITOR = h.ExternalModule(
    domain="sky130", name="sky130_fd_pr__cap_mim_m3_1",
    port_list=[h.Port(name="c0"), h.Port(name="c1")],
    paramtype=CapacitorParams, spicetype=SpiceType.SUBCKT,
)


def fc_ota_sense(sizes):
    @h.module
    class fc_ota_sense:
        OUTP, OUTN = h.Inputs(2)
        VCMS = h.Output()
        VSS = h.Port()

    res, cap = sizes["sense_res"], sizes["sense_cap"]
    resistor = RESISTOR(ResistorParams(w=res["w"], l=res["l"], mult=res["m"], m=res["m"]))
    capacitor = CAPACITOR(CapacitorParams(w=cap["w"], l=cap["l"], mf=cap["m"], m=cap["m"]))
    cell = fc_ota_sense

    # The top plate (c0) is on VCMS, so the bottom plate's own capacitance loads the outputs
    cell.rsp = resistor(r0=cell.OUTP, r1=cell.VCMS, b=cell.VSS)
    cell.rsn = resistor(r0=cell.OUTN, r1=cell.VCMS, b=cell.VSS)
    cell.csp = capacitor(c0=cell.VCMS, c1=cell.OUTP)
    cell.csn = capacitor(c0=cell.VCMS, c1=cell.OUTN)
    return cell


if __name__ == "__main__":
    main(sys.argv, fc_ota_sense)
