"""albsizer command line."""

import argparse
import sys
from pathlib import Path

from . import FlowError
from . import benchmark
from . import crosscheck
from . import datasheet
from . import review
from . import schematic
from . import signoff_files
from . import tables
from .netlist import write_netlists
from .spec import read_sizes, read_spec

SIZES = "build/fc_ota/sizes.toml"


def _netlist(args):
    written = write_netlists(args.sizes, args.out, backend=args.backend)
    how = "checked against the Jinja2 templates" if args.backend == "hdl21" else "from the Jinja2 templates alone, not cross-checked"
    print(f"netlists of {', '.join(written)} in {args.out}, {how}")


def _tables(args):
    if args.spec and (args.device or args.process or args.temp):
        raise FlowError("--spec takes the corners from the specification; give no --device, --process or --temp with it")
    if args.workers is not None and args.workers < 1:
        raise FlowError("--workers must be at least 1")
    if args.spec:
        selected = tables.spec_jobs(read_spec(args.spec).limits)
    else:
        selected = tables.jobs(args.device, args.process, args.temp)
    workers = args.workers or tables.default_workers()
    print(f"building {len(selected)} tables in {args.out} with {min(workers, len(selected))} workers")
    written = tables.build(selected, out=args.out, workers=workers, kit=args.kit)
    for device in sorted({job.device for job in selected}):
        print(f"{device}: sw_mm_vth0 = {tables.mismatch_coefficient(device, args.kit) * 1e3:g} mV um")
    if args.plot:
        from . import plots

        for path in plots.table_plots(written, args.out):
            print(f"plot {path}")
    print(f"{len(written)} tables written")


def _size(args):
    from . import sizer

    print(sizer.size(args.target, out=args.out, tables=args.tables), end="")


def _size_check(args):
    from .lookup import Kit
    from .predict import predict
    from .target import read_target

    target = read_target(args.target)
    corner = next(corner for corner in target.corners if corner.name == "tt")
    prediction = predict(read_sizes(args.sizes), target.bench, Kit([corner], args.tables), corner)
    where = {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
             "params": signoff_files.bench_params(target.bench)}
    simulated = crosscheck.simulated_figures(args.netlist, where)
    agreements = crosscheck.sizer_agreement(prediction, simulated)
    print(f"Predicted against simulated at tt ({args.sizes}, {args.netlist})")
    print(crosscheck.agreement_report(agreements), end="")
    outside = [item.name for item in agreements if not item.passed()]
    if outside:
        raise FlowError(f"{', '.join(outside)} differ from the benches by more than {crosscheck.SIZER_TOLERANCE:.0%}")


def _gbw_check(args):
    spec = read_spec(args.spec)
    check = crosscheck.check_gbw(args.netlist, read_sizes(args.sizes), cload=spec.bench["cload_pf"] * 1e-12)
    print(check.report())
    if not check.passed():
        raise FlowError("the ac bench's GBW differs from the hand calculation by more than "
                        f"{crosscheck.GBW_TOLERANCE:.0%}")


def _loop_check(args):
    from . import loops

    netlists = Path(args.netlists)
    differential = loops.check_differential(netlists / "fc_ota.spice")
    common_mode = loops.check_common_mode(netlists / "fc_ota_core.spice")
    print(f"Loop probes at tt ({netlists})")
    print(differential.report())
    print(common_mode.report())
    failed = [name for name, check in (("pm_differential", differential), ("common-mode loop gain", common_mode))
              if not check.passed()]
    if failed:
        raise FlowError(f"{', '.join(failed)} disagree with the second simulation or the hand calculation")


def _footprints(args):
    from . import areas

    text, worst = areas.report(read_sizes(args.sizes), args.gds, tuple(args.cells))
    print(text, end="")
    if worst > areas.TOLERANCE:
        raise FlowError(f"a device's footprint differs from the kit generator's box by {worst:.1%}")


def _op(args):
    print(crosscheck.operating_point(args.netlist), end="")


def _figures(args):
    corners = [corner["name"] for corner in read_spec(args.spec).limits["corner"]]
    table = datasheet.corner_table(datasheet.read_values(args.values), corners, args.source)
    if args.out:
        from .netlist import write_atomic

        write_atomic(args.out, table)
    else:
        print(table, end="")


def _review(args):
    if args.sidewall:
        print(review.sidewall(args.spec, args.sizes, corner_name=args.corner or "ss_hot", tables=args.tables), end="")
        return
    if args.saturation:
        print(review.saturation(args.spec, args.sizes, args.netlist, tables=args.tables), end="")
        return
    print(review.report(args.netlist, read_spec(args.spec).limits, args.corner or "tt"), end="")


def _schematic(args):
    written = schematic.draw(args.netlist, args.out, cell=args.cell)
    print(f"schematic of {args.cell} in {written}")


def _benchmark(args):
    print(benchmark.run(), end="")


def _offset_check(args):
    from . import offset_check

    print(offset_check.offset_check(args.target, args.sizes, args.config, tables=args.tables, samples=args.samples,
                                    out=args.out, cores=args.cores), end="")


def _trim(args):
    from . import trim
    from .offset_check import CORNER, predict_offset

    # the sizer's sigma is for tt alone
    predicted = predict_offset(args.target, args.sizes, args.tables).sigma_mv if args.corner == CORNER else None
    text, _ = trim.study(args.config, args.samples, args.corner, args.out, args.cores, predicted)
    print(text, end="")


def _replay(args):
    from . import replay

    offsets = replay.read_offsets(args.offsets)
    print(replay.report(offsets, args.lsb_mv, tuple(args.swap) if args.swap else None, args.limit_mv), end="")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="albsizer", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    sizing = commands.add_parser("size", help="size the OTA from the device tables for a target")
    sizing.add_argument("target", nargs="?", default="specs/fc_ota.toml")
    sizing.add_argument("--tables", default="build/tables")
    sizing.add_argument("--out", default="build/fc_ota")
    sizing.set_defaults(run=_size)

    netlist = commands.add_parser("netlist", help="write the netlists from the Hdl21 generators")
    netlist.add_argument("--sizes", default=SIZES)
    netlist.add_argument("--out", default="build/fc_ota")
    netlist.add_argument("--backend", choices=("hdl21", "jinja"), default="hdl21")
    netlist.set_defaults(run=_netlist)

    sweep = commands.add_parser("tables", help="build the gm/ID tables from ngspice sweeps")
    sweep.add_argument("--spec", help="only the corners of this sizing target's specification")
    sweep.add_argument("--device", action="append", help="a device to sweep (repeatable; default both)")
    sweep.add_argument("--process", action="append", help="a process corner (repeatable; default all five)")
    sweep.add_argument("--temp", action="append", type=int, help="a temperature in C (repeatable; default -40, 27, 125)")
    sweep.add_argument("--workers", type=int, help="ngspice runs at once (default: the cores this process may use)")
    sweep.add_argument("--kit", default=tables.KIT)
    sweep.add_argument("--out", default="build/tables")
    sweep.add_argument("--plot", action="store_true", help="also plot the tables at tt and the extreme corners")
    sweep.set_defaults(run=_tables)

    agree = commands.add_parser("size-check", help="hold the sizer's predictions at tt against the schematic benches")
    agree.add_argument("target", nargs="?", default="specs/fc_ota.toml")
    agree.add_argument("--sizes", default=SIZES)
    agree.add_argument("--tables", default="build/tables")
    agree.add_argument("--netlist", default="build/fc_ota/fc_ota.spice")
    agree.set_defaults(run=_size_check)

    gbw = commands.add_parser("gbw-check", help="hold the ac bench's GBW at tt against gm1 over the output capacitance")
    gbw.add_argument("spec", nargs="?", default="specs/fc_ota.toml")
    gbw.add_argument("--sizes", default=SIZES)
    gbw.add_argument("--netlist", default="build/fc_ota/fc_ota.spice")
    gbw.set_defaults(run=_gbw_check)

    probes = commands.add_parser("loop-check", help="hold the loop probes at tt against the open loop and a hand calculation")
    probes.add_argument("--netlists", default="build/fc_ota")
    probes.set_defaults(run=_loop_check)

    boxes = commands.add_parser("footprints", help="the sizer's footprints against the kit generator's boxes and the drawn cells")
    boxes.add_argument("--sizes", default=SIZES)
    boxes.add_argument("--gds", default="build/fc_ota/gds")
    boxes.add_argument("--cells", nargs="*", default=["fc_ota_pair", "fc_ota_sense", "fc_ota_dac"])
    boxes.set_defaults(run=_footprints)

    point = commands.add_parser("op", help="print the operating point of the op bench at tt as Markdown tables")
    point.add_argument("--netlist", default="build/fc_ota/fc_ota.spice")
    point.set_defaults(run=_op)

    figures = commands.add_parser("figures", help="tabulate a signoff run's figures by corner")
    figures.add_argument("spec", nargs="?", default="specs/fc_ota.toml")
    figures.add_argument("--values", default="build/signoff/fc_ota/spec/values.csv")
    figures.add_argument("--source", required=True, help="the run that made the figures, for the table's first line")
    figures.add_argument("--out", help="write the table here instead of printing it")
    figures.set_defaults(run=_figures)

    cases = commands.add_parser("review", help="run the second review's cases 2 and 3 on the schematic")
    cases.add_argument("spec", nargs="?", default="specs/fc_ota.toml")
    cases.add_argument("--netlist", default="build/fc_ota/fc_ota.spice")
    cases.add_argument("--corner", help="default tt, or ss_hot with --sidewall")
    cases.add_argument("--sidewall", action="store_true",
                       help="the ac bench with the sense lines' sidewall capacitance added, beside the sizer's figures")
    cases.add_argument("--saturation", action="store_true",
                       help="every saturated device's margin above VDSAT, predicted and from the op bench, at every corner")
    cases.add_argument("--sizes", default=SIZES)
    cases.add_argument("--tables", default="build/tables")
    cases.set_defaults(run=_review)

    drawing = commands.add_parser("schematic", help="draw the OTA core from its netlist as an SVG figure")
    drawing.add_argument("netlist", nargs="?", default="build/fc_ota/fc_ota_core.spice")
    drawing.add_argument("--cell", default="fc_ota_core")
    drawing.add_argument("--out", default="doc/fc_ota_schematic.svg")
    drawing.set_defaults(run=_schematic)

    timing = commands.add_parser("benchmark", help="time a clean build and the signoff run")
    timing.set_defaults(run=_benchmark)

    offset = commands.add_parser("offset-check", help="hold the predicted offset sigma against signoff's mismatch samples at tt")
    offset.add_argument("target", nargs="?", default="specs/fc_ota.toml")
    offset.add_argument("--sizes", default=SIZES)
    offset.add_argument("--tables", default="build/tables")
    offset.add_argument("--config", default="signoff/fc_ota.toml")
    offset.add_argument("--samples", type=int, default=100)
    offset.add_argument("--cores", type=int, default=2, help="signoff's -j")
    offset.add_argument("--out", default="build/offset_check", help="signoff's run folder, emptied first")
    offset.set_defaults(run=_offset_check)

    study = commands.add_parser("trim", help="run the trim bench's calibration search over signoff's mismatch samples")
    study.add_argument("target", nargs="?", default="specs/fc_ota.toml")
    study.add_argument("--samples", type=int, default=40)
    study.add_argument("--corner", default="tt")
    study.add_argument("--sizes", default=SIZES)
    study.add_argument("--tables", default="build/tables")
    study.add_argument("--config", default="signoff/fc_ota.toml")
    study.add_argument("--cores", type=int, default=2, help="signoff's -j")
    study.add_argument("--out", default="build/trim", help="offsets.csv, histograms.png and signoff's run folder")
    study.set_defaults(run=_trim)

    swap = commands.add_parser("replay", help="replay the trim search with two DAC bit weights swapped")
    swap.add_argument("offsets", help="offsets.csv of a trim study")
    swap.add_argument("--lsb-mv", type=float, required=True, help="the DAC's LSB at the input")
    swap.add_argument("--swap", type=int, nargs=2, metavar=("J", "K"), help="default: the pair failing most samples")
    swap.add_argument("--limit-mv", type=float, default=0.5)
    swap.set_defaults(run=_replay)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except FlowError as error:
        print(f"albsizer {args.command}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
