import argparse
import sys

from . import comparator


def _netlist(arguments):
    comparator.write_netlist(arguments.sizes, arguments.out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="segment-sizer")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write a cell netlist from its size table")
    netlist.add_argument("cell", choices=["comparator"])
    netlist.add_argument("--sizes", default="cells/comparator.sizes")
    netlist.add_argument("--out", default="cells/comparator.spice")
    netlist.set_defaults(run=_netlist)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except comparator.SizeError as error:
        print(f"segment-sizer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
