"""Hdl21 generator of fc_ota_core, run in .venv-hdl21."""

import sys

import hdl21 as h
from vlsirtools import SpiceType

from fc_ota_dac import fc_ota_dac
from fc_ota_pair import fc_ota_pair, main, mos

NMOS, PMOS = "nfet_g5v0d10v5", "pfet_g5v0d10v5"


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


def fc_ota_core(sizes):
    @h.module
    class fc_ota_core:
        VDD, VSS = h.Ports(2)
        INP, INN = h.Inputs(2)
        OUTP, OUTN = h.Outputs(2)
        VOCM, IBIAS = h.Inputs(2)
        TRIM6, TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0 = h.Inputs(7)
        CMFB_OUT = h.Output()
        CMFB_IN = h.Input()
        FOLDN, FOLDP, TAIL, SRCN, SRCP = h.Signals(5)
        VBP, VCASN, VCASP, VCMS, CTAIL, CDUMP = h.Signals(6)

    cell = fc_ota_core
    VDD, VSS, IBIAS = cell.VDD, cell.VSS, cell.IBIAS

    # Input pair and tail
    cell.pair = fc_ota_pair(sizes)(INP=cell.INP, INN=cell.INN, FOLDN=cell.FOLDN, FOLDP=cell.FOLDP,
                                   TAIL=cell.TAIL, VSS=VSS)
    cell.mt = mos(PMOS, sizes["tail"], cell.TAIL, cell.VBP, VDD, VDD)

    # Folding-node sinks
    cell.m5a = mos(NMOS, sizes["sink"], cell.FOLDN, IBIAS, VSS, VSS)
    cell.m6a = mos(NMOS, sizes["sink"], cell.FOLDP, IBIAS, VSS, VSS)
    cell.m5b = mos(NMOS, sizes["sink_cmfb"], cell.FOLDN, cell.CMFB_IN, VSS, VSS)
    cell.m6b = mos(NMOS, sizes["sink_cmfb"], cell.FOLDP, cell.CMFB_IN, VSS, VSS)

    # Cascodes and sources
    cell.m7 = mos(NMOS, sizes["cascode_n"], cell.OUTN, cell.VCASN, cell.FOLDN, VSS)
    cell.m8 = mos(NMOS, sizes["cascode_n"], cell.OUTP, cell.VCASN, cell.FOLDP, VSS)
    cell.m9 = mos(PMOS, sizes["cascode_p"], cell.OUTN, cell.VCASP, cell.SRCN, VDD)
    cell.m10 = mos(PMOS, sizes["cascode_p"], cell.OUTP, cell.VCASP, cell.SRCP, VDD)
    cell.m11 = mos(PMOS, sizes["source"], cell.SRCN, cell.VBP, VDD, VDD)
    cell.m12 = mos(PMOS, sizes["source"], cell.SRCP, cell.VBP, VDD, VDD)

    # Bias
    cell.mb0 = mos(NMOS, sizes["bias_ref"], IBIAS, IBIAS, VSS, VSS)
    cell.mb1 = mos(NMOS, sizes["bias_mirror_n"], cell.VBP, IBIAS, VSS, VSS)
    cell.mb2 = mos(PMOS, sizes["bias_diode_p"], cell.VBP, cell.VBP, VDD, VDD)
    cell.mb5 = mos(PMOS, sizes["bias_mirror_p"], cell.VCASN, cell.VBP, VDD, VDD)
    cell.mb4 = mos(NMOS, sizes["bias_casn"], cell.VCASN, cell.VCASN, VSS, VSS)
    cell.mb7 = mos(NMOS, sizes["bias_mirror_n"], cell.VCASP, IBIAS, VSS, VSS)
    cell.mb6 = mos(PMOS, sizes["bias_casp"], cell.VCASP, cell.VCASP, VDD, VDD)

    # Common-mode sense
    res, cap = sizes["sense_res"], sizes["sense_cap"]
    resistor = RESISTOR(ResistorParams(w=res["w"], l=res["l"], mult=res["m"], m=res["m"]))
    capacitor = CAPACITOR(CapacitorParams(w=cap["w"], l=cap["l"], mf=cap["m"], m=cap["m"]))
    cell.rsp = resistor(r0=cell.OUTP, r1=cell.VCMS, b=VSS)
    cell.rsn = resistor(r0=cell.OUTN, r1=cell.VCMS, b=VSS)
    cell.csp = capacitor(c0=cell.VCMS, c1=cell.OUTP)
    cell.csn = capacitor(c0=cell.VCMS, c1=cell.OUTN)

    # Error amplifier
    cell.mc0 = mos(PMOS, sizes["cmfb_tail"], cell.CTAIL, cell.VBP, VDD, VDD)
    cell.mc1 = mos(PMOS, sizes["cmfb_pair"], cell.CDUMP, cell.VCMS, cell.CTAIL, cell.CTAIL)
    cell.mc2 = mos(PMOS, sizes["cmfb_pair"], cell.CMFB_OUT, cell.VOCM, cell.CTAIL, cell.CTAIL)
    cell.mc3 = mos(NMOS, sizes["cmfb_load"], cell.CDUMP, cell.CDUMP, VSS, VSS)
    cell.mc4 = mos(NMOS, sizes["cmfb_load"], cell.CMFB_OUT, cell.CMFB_OUT, VSS, VSS)

    # Trim DAC
    trims = {f"TRIM{bit}": getattr(cell, f"TRIM{bit}") for bit in range(7)}
    cell.dac = fc_ota_dac(sizes)(VDD=VDD, VSS=VSS, VBN=IBIAS, FOLDN=cell.FOLDN, FOLDP=cell.FOLDP, **trims)
    return cell


if __name__ == "__main__":
    main(sys.argv, fc_ota_core)
