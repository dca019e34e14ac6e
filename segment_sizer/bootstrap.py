import math
from dataclasses import dataclass
from pathlib import Path

from . import kit, numbers, spice, tables

PORTS = ("IN", "OUT", "TRK", "VDD", "VSS")

GROUPS = {
    "switch": "nfet",
    "well_track": "nfet",
    "well_hold": "nfet",
    "ramp": "nfet",
    "bottom_first": "nfet",
    "bottom_hold": "nfet",
    "top_charge": "pfet",
    "pass": "pfet",
    "pass_follow": "nfet",
    "pass_start": "nfet",
    "pass_off": "pfet",
    "gate_off": "nfet",
    "logic_n": "nfet",
    "logic_p": "pfet",
    "driver_n": "nfet",
    "driver_p": "pfet",
    "delay": "nfet",
    "boost": "mim",
}

# name, group, drain, gate, source, bulk
DEVICES = (
    # SWITCH AND ITS WELL
    ("M1", "switch", "OUT", "gate", "IN", "well"),
    ("M2", "well_track", "well", "gate", "IN", "well"),
    ("M3", "well_hold", "well", "hold5", "VSS", "VSS"),
    ("M4", "well_hold", "well", "hold7", "VSS", "VSS"),
    # BOOST CAPACITOR
    ("M5", "ramp", "bot", "gate", "IN", "well"),
    ("M6", "bottom_first", "bot", "hold1", "VSS", "VSS"),
    ("M7", "bottom_hold", "bot", "hold7", "VSS", "VSS"),
    ("M8", "top_charge", "top", "gate", "VDD", "top"),
    # PASS DEVICE TO THE GATE
    ("M9", "pass", "gate", "pgate", "top", "top"),
    ("M10", "pass_follow", "pgate", "gate", "bot", "well"),
    ("M11", "pass_start", "pgate", "TRK", "bot", "VSS"),
    ("M12", "pass_off", "pgate", "track4", "VDD", "VDD"),
    ("M13", "gate_off", "gate", "VDD", "track4", "well"),
    # CONTROL CHAIN
    ("M14", "logic_n", "hold1", "TRK", "VSS", "VSS"),
    ("M15", "logic_p", "hold1", "TRK", "VDD", "VDD"),
    ("M16", "logic_n", "track2", "hold1", "VSS", "VSS"),
    ("M17", "logic_p", "track2", "hold1", "VDD", "VDD"),
    ("M18", "logic_n", "hold3", "track2", "VSS", "VSS"),
    ("M19", "logic_p", "hold3", "track2", "VDD", "VDD"),
    ("M20", "driver_n", "track4", "hold3", "VSS", "VSS"),
    ("M21", "driver_p", "track4", "hold3", "VDD", "VDD"),
    ("M22", "logic_n", "hold5", "track4", "VSS", "VSS"),
    ("M23", "logic_p", "hold5", "track4", "VDD", "VDD"),
    ("M24", "delay", "VSS", "hold5", "VSS", "VSS"),
    ("M25", "logic_n", "track6", "hold5", "VSS", "VSS"),
    ("M26", "logic_p", "track6", "hold5", "VDD", "VDD"),
    ("M27", "delay", "VSS", "track6", "VSS", "VSS"),
    ("M28", "driver_n", "hold7", "track6", "VSS", "VSS"),
    ("M29", "driver_p", "hold7", "track6", "VDD", "VDD"),
    # LOADS OF THE CHAIN
    ("M30", "delay", "VSS", "hold1", "VSS", "VSS"),
    ("M31", "delay", "VSS", "track2", "VSS", "VSS"),
    ("M32", "delay", "VSS", "hold3", "VSS", "VSS"),
    ("M33", "delay", "VSS", "track4", "VSS", "VSS"),
    ("M34", "delay", "VSS", "hold7", "VSS", "VSS"),
)

# top plate first, as the kit's LVS orders a MIM
CAPACITOR = ("C1", "boost", "top", "bot")

MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_SIDE = (6.0, 20.0)  # um, sides that the layout draws; a smaller plate would not span the channel
LAYOUT_WIDTH = (0.42, 4.0)  # um, one finger
LAYOUT_LENGTH = (0.15, 4.0)
SIZES = Path(__file__).resolve().parent.parent / "cells" / "bootstrap.sizes"

# Every group but the switch and the boost capacitor keeps these sizes (w, l in um).
FIXED = {
    "well_track": (0.42, 0.15),
    "well_hold": (1.0, 0.15),
    "ramp": (0.42, 2.0),
    "bottom_first": (1.0, 0.15),
    "bottom_hold": (2.0, 0.15),
    "top_charge": (0.84, 0.15),
    "pass": (2.0, 0.15),
    "pass_follow": (0.42, 0.5),
    "pass_start": (0.42, 0.5),
    "pass_off": (2.0, 0.15),
    "gate_off": (0.84, 0.15),
    "logic_n": (0.84, 0.15),
    "logic_p": (1.68, 0.15),
    "driver_n": (1.68, 0.15),
    "driver_p": (3.36, 0.15),
    "delay": (2.0, 2.0),
}

# SIZING
MIN_RATIO = 0.9  # gate-source voltage over VDD while tracking
RATIO_MARGIN = 0.005  # designed above the floor, for the spread of the corners
RAMP_FACTOR = 5.0  # switch time constant at most this part of the boost ramp's
SEQUENCE = 4e-9  # s, the turn-on sequence before the switch is boosted, at ss
CHARGING_RISE = 0.002  # largest rise of the ratio over the last 8 ns of the window


class SizeError(Exception):
    pass


@dataclass(frozen=True)
class Size:
    device: str
    w: float  # um, per finger; a side of the MIM
    l: float
    nf: int


@dataclass(frozen=True)
class KitFigures:
    ron_ohm_um: float  # switch on-resistance times width at the worst corner
    gate_f_um2: float  # nfet gate capacitance in inversion, per area
    edge_f_um: float  # and per width, both edges together
    diffusion_f_um: float  # drain or source diffusion per width
    fixed_f: float  # wiring and wells on the gate and top plate nodes
    corner: str  # where the on-resistance was worst


@dataclass(frozen=True)
class Sizing:
    switch_w: float  # um
    settle_w: float  # um, what settling alone asks
    ramp_w: float  # um, what the boost ramp asks
    gate_f: float  # capacitance that shares the boost charge
    ramp_f: float  # capacitance that the ramp device charges
    boost_f: float  # boost capacitance needed
    mim_side: float  # um
    ratio: float  # expected gate-source voltage over VDD


def _require(condition, message):
    if not condition:
        raise SizeError(message)


def _up(value, step=0.01):
    return math.ceil(value / step - 1e-9) * step


def settle_width(load_f, track_s, bits, ron_ohm_um, sequence_s=SEQUENCE):
    """Least width that settles a full-scale step to half an LSB in what the sequence leaves of the track window."""
    _require(load_f > 0, "the load capacitance must be positive")
    _require(bits >= 1, "the resolution must be at least 1 bit")
    _require(ron_ohm_um > 0, "the on-resistance must be positive")
    _require(track_s > sequence_s, f"the track window of {track_s * 1e9:g} ns leaves nothing after the "
             f"{sequence_s * 1e9:g} ns turn-on sequence")
    tau = (track_s - sequence_s) / ((bits + 1) * math.log(2))
    return ron_ohm_um * load_f / tau


def ramp_width(load_f, ramp_f, ramp_w, ramp_l, switch_l=kit.MIN_LENGTH, factor=RAMP_FACTOR):
    """Least width whose output follows the boost ramp.

    The ramp device and the switch see the same gate-source voltage, so their
    resistances go as l/w and the time constants compare without the kit's
    figures: w_switch l_ramp C_ramp >= factor w_ramp l_switch C_load.
    """
    _require(ramp_f > 0 and ramp_w > 0 and ramp_l > 0, "the ramp device and its load must be positive")
    return factor * load_f * ramp_w * switch_l / (ramp_l * ramp_f)


def gate_capacitance(sizes, figures):
    """Capacitance on the gate and top plate nodes that shares the boost charge (F)."""
    total = figures.fixed_f
    for name, group, drain, gate, source, bulk in DEVICES:
        size = sizes[group]
        width = size.w * size.nf
        if gate == "gate":
            total += width * size.l * figures.gate_f_um2 + width * figures.edge_f_um
        for net in (drain, source):
            if net in ("gate", "top"):
                total += width * figures.diffusion_f_um
    return total


def ramp_capacitance(sizes, figures, gate_f):
    """What the ramp device charges: the gate node through the boost capacitor, and the bottom plate's own diffusion."""
    total = gate_f
    for name, group, drain, gate, source, bulk in DEVICES:
        if "bot" in (drain, source):
            size = sizes[group]
            total += size.w * size.nf * figures.diffusion_f_um
    return total


def boost_capacitance(gate_f, ratio):
    _require(0 < ratio < 1, f"a boost ratio of {ratio:g} is not between 0 and 1")
    _require(gate_f > 0, "the gate node capacitance must be positive")
    return gate_f * ratio / (1 - ratio)


def mim_side(capacitance, mim):
    """Side of a square cap_mim_m3_1 of at least this capacitance, on the 0.01 um grid."""
    side = _up(math.sqrt(capacitance / mim["area"]) - mim["growth"])
    low, high = MIM_SIDE
    _require(side <= high, f"{capacitance * 1e15:.1f} fF needs a MIM side of {side:.2f} um, "
             f"beyond the {high:g} um that the layout draws")
    return max(side, low)


def mim_capacitance(side, mim):
    return mim["area"] * (side + mim["growth"]) ** 2


def size(load_f, track_s, bits, figures, mim, ratio=MIN_RATIO, margin=RATIO_MARGIN):
    """Switch width and boost capacitor for a load, a track window and a resolution."""
    _require(ratio + margin < 1, f"a boost ratio of {ratio:g} with {margin:g} margin is not below 1")
    sizes = {group: Size(GROUPS[group], w, l, 1) for group, (w, l) in FIXED.items()}
    settle = settle_width(load_f, track_s, bits, figures.ron_ohm_um)

    # The switch's own gate adds to the ramp load, so a wider switch asks
    # less of the ramp: the least width on the grid that meets its own demand.
    width = kit.MIN_WIDTH
    while True:
        sizes["switch"] = Size("nfet", width, kit.MIN_LENGTH, 1)
        gate_f = gate_capacitance(sizes, figures)
        ramp_f = ramp_capacitance(sizes, figures, gate_f)
        ramp = ramp_width(load_f, ramp_f, *FIXED["ramp"])
        if width >= max(settle, ramp) - 1e-9 or width > LAYOUT_WIDTH[1]:
            break
        width = round(width + 0.01, 2)
    _require(width <= LAYOUT_WIDTH[1], f"a switch of {width:.2f} um is wider than the {LAYOUT_WIDTH[1]:g} um "
             f"finger that the layout draws")

    boost_f = boost_capacitance(gate_f, ratio + margin)
    side = mim_side(boost_f, mim)
    built = mim_capacitance(side, mim)
    sizes["boost"] = Size("mim", side, side, 1)
    return sizes, Sizing(width, settle, ramp, gate_f, ramp_f, boost_f, side, built / (built + gate_f))


# SIZE TABLE

def _number(text, where):
    return numbers.finite(text, where, SizeError)


def _on_grid(value):
    return tables.on_grid(value)


def parse_sizes(text, source="size table"):
    sizes = {}
    for where, fields in tables.rows(text, source, ("group", "device", "w", "l", "nf"), GROUPS, SizeError):
        group, device, w_text, l_text, nf_text = fields
        if group in sizes:
            raise SizeError(f"{where}: group {group!r} is given twice")
        if device != GROUPS[group]:
            raise SizeError(f"{where}: group {group!r} must be an {GROUPS[group]}, not {device!r}")
        w = _number(w_text, where)
        l = _number(l_text, where)
        if nf_text != "1":
            raise SizeError(f"{where}: group {group!r} has {nf_text!r} fingers; the layout draws exactly 1")
        if device == "mim":
            low, high = MIM_SIDE
            for name, value in (("w", w), ("l", l)):
                if not low <= value <= high:
                    raise SizeError(f"{where}: {name} = {value:g} um of the boost capacitor is outside {low:g} to {high:g} um")
        else:
            for name, value, (low, high) in (("w", w, LAYOUT_WIDTH), ("l", l, LAYOUT_LENGTH)):
                if not low <= value <= high:
                    raise SizeError(f"{where}: {name} = {value:g} um of group {group!r} is outside {low:g} to {high:g} um")
        if not (_on_grid(w) and _on_grid(l)):
            raise SizeError(f"{where}: w and l must lie on the {kit.GRID} um grid")
        sizes[group] = Size(device, w, l, 1)
    tables.check_groups(sizes, GROUPS, source, SizeError)
    return sizes


def read_sizes(path=SIZES):
    return parse_sizes(tables.text_of(path, SizeError), str(path))


def table(sizes, heading):
    lines = [f"# {line}" for line in heading]
    lines.append(f"# {'group':<13} {'device':<7} {'w':<6} {'l':<6} nf")
    for group in GROUPS:
        size = sizes[group]
        lines.append(f"{group:<15} {size.device:<7} {size.w:<6.2f} {size.l:<6.2f} {size.nf}")
    return "\n".join(lines) + "\n"


# NETLIST

def netlist(sizes, source, cell="bootstrap"):
    lines = [
        f"* generated by segment-sizer netlist bootstrap from {source}",
        f".subckt {cell} {' '.join(PORTS)}",
    ]
    for name, group, drain, gate, source_net, bulk in DEVICES:
        size = sizes[group]
        model = kit.DEVICES[size.device]
        lines.append(f"X{name} {drain} {gate} {source_net} {bulk} {model} w={size.w:g} l={size.l:g} m={size.nf}")
    name, group, top, bottom = CAPACITOR
    size = sizes[group]
    lines.append(f"X{name} {top} {bottom} {MIM} w={size.w:g} l={size.l:g} m={size.nf}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def write_netlist(sizes_path, out_path, cell="bootstrap"):
    sizes = read_sizes(sizes_path)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(netlist(sizes, Path(sizes_path).as_posix(), cell))


# KIT FIGURES

# One nfet_01v8 finger with its bulk on its source, as the switched well puts
# it: on-resistance at a small drain voltage, then the gate capacitance of a
# long and a short device from the gate current at 1 MHz, then the drain
# diffusion from the drain current of an off device.
FIGURES_DECK = """* nfet_01v8 figures for the bootstrap sizing
.param vgs={ratio*vdd}
vs s 0 0.9
vg g s {vgs}
vd d s 0.01
xon d g s s sky130_fd_pr__nfet_01v8 w=1 l=0.15
vgl gl 0 dc {0.9 + vgs} ac 1
xlong s gl s s sky130_fd_pr__nfet_01v8 w=1 l=4
vgw gw 0 dc {0.9 + vgs} ac 1
xshort s gw s s sky130_fd_pr__nfet_01v8 w=4 l=0.15
vdf df 0 dc 0.9 ac 1
xoff df 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
.control
set num_threads=1
op
let ron = 0.01/(-i(vd))
echo figures_ron $&ron
ac lin 1 1e6 1e6
let clong = abs(imag(i(vgl)))/(2*pi*1e6)
let cshort = abs(imag(i(vgw)))/(2*pi*1e6)
let cdiff = abs(imag(i(vdf)))/(2*pi*1e6)
echo figures_cap $&clong $&cshort $&cdiff
.endc
.end
"""


def _figure_line(log_text, key, count):
    found = [line.split() for line in log_text.splitlines() if line.startswith(key + " ")]
    if len(found) != 1 or len(found[0]) != count + 1:
        raise SizeError(f"the figures run printed {len(found)} {key} lines, not one with {count} values")
    values = [_number(text, key) for text in found[0][1:]]
    if any(value <= 0 for value in values):
        raise SizeError(f"{key} holds a value that is not positive: {' '.join(found[0][1:])}")
    return values


def figures_from_logs(logs, fixed_f):
    """Worst on-resistance over the corners, capacitances at the first (typical) corner.

    logs maps a corner's name to the log of FIGURES_DECK run there.
    """
    _require(logs, "no figures run was given")
    worst = None
    capacitances = None
    for name, log_text in logs.items():
        (ron,) = _figure_line(log_text, "figures_ron", 1)
        if worst is None or ron > worst[0]:
            worst = (ron, name)
        if capacitances is None:
            capacitances = _figure_line(log_text, "figures_cap", 3)
    clong, cshort, cdiff = capacitances
    # long device 1 x 4 um and short 4 x 0.15 um: area and edge parts
    area = (clong - cshort / 4) / (4 - 0.15)
    edge = clong - 4 * area
    _require(area > 0 and edge > 0, f"the gate capacitances {clong:g} and {cshort:g} F do not split into area and edge")
    return KitFigures(worst[0], area, edge, cdiff / 4, fixed_f, worst[1])


def run_figures(folder, ratio=MIN_RATIO, corners=None):
    table_ = spice.corners()
    names = corners or list(table_)
    logs = {}
    for name in names:
        body = FIGURES_DECK.replace("{ratio*vdd}", f"{{{ratio:g}*vdd}}")
        logs[name] = spice.run(body, table_[name], _empty_netlist(folder), Path(folder) / name)
    return logs


def _empty_netlist(folder):
    path = Path(folder) / "empty.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("* no cell\n")
    return path


# BOOST RATIO BY SIMULATION

# The cell tracks a DC input after a hold phase that charges the boost
# capacitor; the gate-source voltage late in the track window, over VDD,
# is the boost ratio. The same 8 ns earlier tells whether the gate has
# finished charging.
RATIO_DECK = """* bootstrap boost ratio at two inputs
vdd vdd 0 {vdd}
vss vss 0 0
vtrk trk 0 pulse(0 {vdd} 20n 0.2n 0.2n 24n 100n)
vin in 0 0.2
xdut in out trk vdd vss bootstrap
cload out vss 143f
.control
set num_threads=1
let vsup = @vdd[dc]
foreach level 0.2 1.6
  alter vin dc = $level
  tran 20p 45n 0 0.5n
  let boost = (v(xdut.gate) - v(in))/vsup
  meas tran ratio avg boost from=40n to=44n
  meas tran early avg boost from=32n to=36n
  echo ratio_point $level $&ratio $&early
  destroy all
end
.endc
.end
"""


def ratios_from_logs(logs, rise=CHARGING_RISE):
    """Least boost ratio over the corners and inputs, with where it was found.

    The refinement takes the ratio for charge sharing alone, so a gate that
    still charges late in the window stops the sizing.
    """
    _require(logs, "no boost ratio run was given")
    least = None
    for name, log_text in logs.items():
        points = [line.split() for line in log_text.splitlines() if line.startswith("ratio_point ")]
        if len(points) != 2 or any(len(point) != 4 for point in points):
            raise SizeError(f"the boost ratio run at {name} printed {len(points)} ratio_point lines, not 2 "
                            f"with a level and two ratios")
        for _, level, text, early_text in points:
            ratio = _number(text, f"ratio_point at {name}")
            early = _number(early_text, f"ratio_point at {name}")
            _require(0 < ratio < 1, f"the boost ratio {ratio:g} at {name} is not between 0 and 1")
            _require(ratio - early <= rise + 1e-12, f"the gate still charges late in the track window at {name} "
                     f"with {level} V in: the ratio rose from {early:.4f} to {ratio:.4f} over 8 ns, so it "
                     f"does not follow the capacitor")
            if least is None or ratio < least[0]:
                least = (ratio, name, float(level))
    return least


def run_ratios(sizes, folder, corners=None, cell=None):
    """Boost ratio runs on the netlist of the sizes, or on a given cell netlist such as the extracted one."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if cell is None:
        cell = folder / "bootstrap.spice"
        cell.write_text(netlist(sizes, "candidate"))
    table_ = spice.corners()
    return {name: spice.run(RATIO_DECK, table_[name], cell, folder / name) for name in corners or table_}


def refine(sizes, measured_ratio, mim, ratio=MIN_RATIO, margin=RATIO_MARGIN):
    """Boost capacitor rescaled from the simulated ratio of the first one."""
    _require(0 < measured_ratio < 1, f"a measured ratio of {measured_ratio:g} is not between 0 and 1")
    built = mim_capacitance(sizes["boost"].w, mim)
    shared = built * (1 - measured_ratio) / measured_ratio
    boost_f = boost_capacitance(shared, ratio + margin)
    side = mim_side(boost_f, mim)
    refined = dict(sizes)
    refined["boost"] = Size("mim", side, side, 1)
    return refined, shared, boost_f
