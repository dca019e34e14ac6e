import argparse
import os
import resource
import sys
from pathlib import Path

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


def _cpu_seconds():
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(usage.ru_utime + usage.ru_stime for usage in used)


def _size(arguments):
    # scipy and the design equations load only for this command, so that the netlister
    # keeps to the standard library
    from . import spice
    from .equations import devices
    from .optimise import comparator as optimiser
    from .optimise import model, report, simulate, spec

    command = f"segment-sizer size comparator --spec {arguments.spec}"
    try:
        sized = optimiser.size(arguments.spec, arguments.start, arguments.limits, arguments.folder, arguments.jobs,
                               arguments.equations_only, command)
    except (optimiser.OptimiseError, spec.SpecError, model.ModelError, simulate.SimulationError, spice.SpiceError,
            devices.DeviceError) as error:
        print(f"segment-sizer: {error}", file=sys.stderr)
        return 1
    sizes_text = comparator.table_text(sized.result.sizes, command)
    table = comparator.parse_sizes(sizes_text, comparator.read_limits(arguments.limits), arguments.sizes)
    netlist_text = comparator.netlist(table, Path(arguments.sizes).as_posix())
    text = report.text(sized, _cpu_seconds(), command)
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.md").write_text(text)

    # both files are replaced only once both are written
    written = []
    for path, content in ((Path(arguments.sizes), sizes_text), (Path(arguments.out), netlist_text)):
        path.parent.mkdir(parents=True, exist_ok=True)
        fresh = path.with_name(path.name + ".new")
        fresh.write_text(content)
        written.append((fresh, path))
    for fresh, path in written:
        os.replace(fresh, path)
    print(text, end="")
    return 0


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

    size = commands.add_parser("size", help="size a cell for least energy at its noise limit")
    size.add_argument("cell", choices=["comparator"])
    size.add_argument("--spec", required=True, help="limits, margins, variables and counts, such as cells/comparator.spec")
    size.add_argument("--start", default="cells/comparator.sizes", help="the table the equations start from")
    size.add_argument("--sizes", default="cells/comparator.sizes", help="the size table written on success")
    size.add_argument("--out", default="cells/comparator.spice", help="the netlist written on success")
    size.add_argument("--limits", default=comparator.LIMITS, help="sizes the layout generator draws, per group")
    size.add_argument("--folder", default="build/optimise", help="rounds, runs and the report")
    size.add_argument("--jobs", type=int, choices=range(1, 5), default=4, metavar="1..4",
                      help="ngspice processes at once")
    size.add_argument("--equations-only", action="store_true", help="stop at the optimum of the equations")
    size.set_defaults(run=_size)

    arguments = parser.parse_args(argv)
    try:
        return arguments.run(arguments) or 0
    except comparator.SizeError as error:
        print(f"segment-sizer: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
