"""albsizer command line."""

import argparse
import sys

from . import FlowError
from . import benchmark
from .netlist import write_netlists
from .spec import read_spec


def _netlist(args):
    spec = read_spec(args.spec)
    written = write_netlists(spec, args.out, backend=args.backend)
    how = "checked against the Jinja2 templates" if args.backend == "hdl21" else "from the Jinja2 templates alone, not cross-checked"
    print(f"netlists of {', '.join(written)} in {args.out}, {how}")


def _benchmark(args):
    print(benchmark.run(), end="")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="albsizer", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write the netlists from the Hdl21 generators")
    netlist.add_argument("spec", nargs="?", default="specs/fc_ota.toml")
    netlist.add_argument("--out", default="build/fc_ota")
    netlist.add_argument("--backend", choices=("hdl21", "jinja"), default="hdl21")
    netlist.set_defaults(run=_netlist)

    timing = commands.add_parser("benchmark", help="time a clean build and the signoff run")
    timing.set_defaults(run=_benchmark)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except FlowError as error:
        print(f"albsizer {args.command}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
