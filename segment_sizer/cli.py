import argparse
import sys

from . import comparator


def _netlist(arguments):
    comparator.write_netlist(arguments.sizes, arguments.out, arguments.name or arguments.cell, arguments.limits)


def _dac(arguments):
    # The comparator's netlister runs on the bare interpreter, so the compiler's packages load only here.
    from .dac import compiler, plan

    command = f"segment-sizer dac --bits {arguments.bits} --kit {arguments.kit}"
    try:
        chosen = compiler.compile_array(arguments.bits, arguments.kit, arguments.out_dir, command)
    except plan.PlanError as error:
        print(f"segment-sizer: {error}", file=sys.stderr)
        return 1
    print(f"cdac{chosen.bits}: {chosen.msb_bits} + {chosen.lsb_bits} bits, unit {chosen.unit:g} um, "
          f"bridge {chosen.bridge_capacitance / chosen.unit_capacitance:.3f} units, gain {chosen.gain:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="segment-sizer")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write a cell netlist from its size table")
    netlist.add_argument("cell", choices=["comparator"])
    netlist.add_argument("--sizes", default="cells/comparator.sizes")
    netlist.add_argument("--out", default="cells/comparator.spice")
    netlist.add_argument("--limits", default=comparator.LIMITS, help="sizes the layout generator draws, per group")
    netlist.add_argument("--name", help="subcircuit name, by default the cell's")
    netlist.set_defaults(run=_netlist)

    dac = commands.add_parser("dac", help="compile a capacitor DAC: netlist, GDS and LEF")
    dac.add_argument("--bits", type=int, required=True)
    dac.add_argument("--kit", default="sky130")
    dac.add_argument("--out-dir", default="build/dac")
    dac.set_defaults(run=_dac)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except comparator.SizeError as error:
        print(f"segment-sizer: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
