import math
import re

import pytest
from bootstrap_cases import BAD_TABLES, CASES, PAST_LIMITS, ROOT, SIZES, changed_table

from segment_sizer import bootstrap

MIM = {"area": 2e-15, "growth": 0.15, "pelgrom": 0.0047}  # the kit's nominal cap_mim_m3_1
FIXTURES = ROOT / "tests" / "fixtures" / "bootstrap_sizing"


def figures(ron=1600.0):
    return bootstrap.KitFigures(ron, 8e-15, 3e-16, 4e-16, 5e-15, "nokit")


# SETTLING AND RAMP

def test_settle_width_by_hand():
    # 20 ns left after the sequence, 8 ln 2 time constants of 3.607 ns, 1000 ohm um on 100 fF
    width = bootstrap.settle_width(100e-15, 24e-9, 7, 1000.0, sequence_s=4e-9)
    assert width == pytest.approx(1000 * 100e-15 / (20e-9 / (8 * math.log(2))), rel=1e-9)
    assert width == pytest.approx(0.027726, rel=1e-4)


def test_settle_width_needs_time_after_the_sequence():
    assert bootstrap.settle_width(100e-15, 4.001e-9, 7, 1000.0, sequence_s=4e-9) > 0
    with pytest.raises(bootstrap.SizeError, match="leaves nothing"):
        bootstrap.settle_width(100e-15, 4e-9, 7, 1000.0, sequence_s=4e-9)


@pytest.mark.parametrize("load, bits, ron, message", [
    (0.0, 7, 1000.0, "load capacitance must be positive"),
    (100e-15, 0, 1000.0, "at least 1 bit"),
    (100e-15, 7, 0.0, "on-resistance must be positive"),
])
def test_settle_width_refuses_bad_inputs(load, bits, ron, message):
    with pytest.raises(bootstrap.SizeError, match=message):
        bootstrap.settle_width(load, 24e-9, bits, ron)


def test_ramp_width_by_hand():
    # 5 x 145 fF x 0.42 um x 0.15 um / (2 um x 20 fF)
    assert bootstrap.ramp_width(145e-15, 20e-15, 0.42, 2.0) == pytest.approx(1.141875, rel=1e-9)


def test_ramp_width_refuses_an_empty_ramp():
    with pytest.raises(bootstrap.SizeError, match="ramp device"):
        bootstrap.ramp_width(145e-15, 0.0, 0.42, 2.0)


# BOOST CAPACITOR

def test_boost_capacitance_by_hand():
    assert bootstrap.boost_capacitance(10e-15, 0.92) == pytest.approx(115e-15)
    assert bootstrap.boost_capacitance(10e-15, 0.9) == pytest.approx(90e-15)


@pytest.mark.parametrize("ratio", [1.0, 0.0, -0.1])
def test_boost_capacitance_refuses_a_ratio_out_of_range(ratio):
    with pytest.raises(bootstrap.SizeError, match="not between 0 and 1"):
        bootstrap.boost_capacitance(10e-15, ratio)


def test_mim_side_by_hand():
    # 446.4 fF at 2 fF/um2 is 14.94 um square, less the 0.15 um that the kit adds
    assert bootstrap.mim_side(446.4e-15, MIM) == pytest.approx(14.79)
    assert bootstrap.mim_capacitance(14.79, MIM) == pytest.approx(2e-15 * 14.94 ** 2)


def test_mim_side_at_and_past_the_largest_drawn():
    at_limit = bootstrap.mim_capacitance(20.0, MIM)
    assert bootstrap.mim_side(at_limit, MIM) == pytest.approx(20.0)
    with pytest.raises(bootstrap.SizeError, match="beyond the 20 um"):
        bootstrap.mim_side(bootstrap.mim_capacitance(20.01, MIM), MIM)


def test_mim_side_never_below_what_spans_the_channel():
    assert bootstrap.mim_side(1e-15, MIM) == 6.0


def test_refine_by_hand():
    sizes = {"boost": bootstrap.Size("mim", 10.0, 10.0, 1)}
    built = bootstrap.mim_capacitance(10.0, MIM)
    refined, shared, boost_f = bootstrap.refine(sizes, 0.9, MIM)
    assert shared == pytest.approx(built / 9)
    assert boost_f == pytest.approx(shared * 0.92 / 0.08)
    assert refined["boost"].w == bootstrap.mim_side(boost_f, MIM)


def test_refine_refuses_a_ratio_out_of_range():
    with pytest.raises(bootstrap.SizeError, match="not between 0 and 1"):
        bootstrap.refine({"boost": bootstrap.Size("mim", 10.0, 10.0, 1)}, 1.0, MIM)


# WHOLE SIZING

def demand(width, load_f, sizes_at, ron):
    """What settling and the ramp ask of a switch of this width, as size() reckons it."""
    sizes = dict(sizes_at)
    sizes["switch"] = bootstrap.Size("nfet", width, 0.15, 1)
    gate_f = bootstrap.gate_capacitance(sizes, figures(ron))
    ramp_f = bootstrap.ramp_capacitance(sizes, figures(ron), gate_f)
    return bootstrap.ramp_width(load_f, ramp_f, *bootstrap.FIXED["ramp"])


def test_size_takes_the_least_width_that_meets_the_ramp():
    sizes, sizing = bootstrap.size(145e-15, 24e-9, 7, figures(), MIM)
    width = sizing.switch_w
    assert sizing.settle_w < sizing.ramp_w <= width
    assert demand(round(width - 0.01, 2), 145e-15, sizes, 1600.0) > round(width - 0.01, 2)


def test_size_takes_the_settling_width_when_the_ramp_asks_less():
    # a short window and a slow device make settling the larger demand
    sizes, sizing = bootstrap.size(145e-15, 5.2e-9, 7, figures(ron=3000.0), MIM)
    assert sizing.settle_w > sizing.ramp_w
    assert sizing.switch_w == pytest.approx(math.ceil(sizing.settle_w * 100 - 1e-9) / 100)


def test_size_refuses_a_switch_wider_than_the_layout_draws():
    with pytest.raises(bootstrap.SizeError, match="wider than the 4 um"):
        bootstrap.size(145e-15, 4.05e-9, 7, figures(ron=3000.0), MIM)


def test_size_keeps_every_other_group_fixed():
    sizes, _ = bootstrap.size(145e-15, 24e-9, 7, figures(), MIM)
    assert set(sizes) == set(bootstrap.GROUPS)
    for group, (w, l) in bootstrap.FIXED.items():
        assert (sizes[group].w, sizes[group].l) == (w, l)


# KIT FIGURES AND RATIO RUNS

def figure_log(ron, clong=4 * 8e-15 + 3e-16, cshort=0.6 * 8e-15 + 4 * 3e-16, cdiff=1.6e-15):
    return f"figures_ron {ron}\nfigures_cap {clong} {cshort} {cdiff}\n"


@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_worst_on_resistance_in_both_orders(order):
    logs = dict(list({"tt": figure_log(850.0), "ss_125_1v62": figure_log(1600.0), "ff": figure_log(900.0)}.items())[::order])
    result = bootstrap.figures_from_logs(logs, 5e-15)
    assert result.ron_ohm_um == 1600.0
    assert result.corner == "ss_125_1v62"


def test_figures_split_the_gate_capacitance_by_hand():
    result = bootstrap.figures_from_logs({"tt": figure_log(850.0)}, 5e-15)
    assert result.gate_f_um2 == pytest.approx(8e-15)
    assert result.edge_f_um == pytest.approx(3e-16)
    assert result.diffusion_f_um == pytest.approx(4e-16)


@pytest.mark.parametrize("log, message", [
    ("figures_cap 1e-15 1e-15 1e-15\n", "0 figures_ron lines"),
    ("figures_ron 850\nfigures_ron 900\nfigures_cap 1e-15 1e-15 1e-15\n", "2 figures_ron lines"),
    ("figures_ron abc\nfigures_cap 1e-15 1e-15 1e-15\n", "is not a number"),
    ("figures_ron 0\nfigures_cap 1e-15 1e-15 1e-15\n", "not positive"),
    ("figures_ron 850\nfigures_cap 1e-15 1e-15\n", "one with 3 values"),
])
def test_figures_refuse_missing_or_garbled_logs(log, message):
    with pytest.raises(bootstrap.SizeError, match=message):
        bootstrap.figures_from_logs({"tt": log}, 5e-15)


def ratio_log(low, high, rise=0.0):
    return f"ratio_point 0.2 {low} {low}\nratio_point 1.6 {high} {high - rise}\n"


@pytest.mark.parametrize("order", [1, -1])
def test_ratios_take_the_least_in_both_orders(order):
    logs = dict(list({"tt": ratio_log(0.95, 0.94), "ff_125_1v62": ratio_log(0.93, 0.921)}.items())[::order])
    assert bootstrap.ratios_from_logs(logs) == (0.921, "ff_125_1v62", 1.6)


def test_ratios_take_a_gate_that_rose_by_the_limit_and_refuse_one_still_charging():
    assert bootstrap.ratios_from_logs({"tt": ratio_log(0.95, 0.92, rise=0.002)})[0] == 0.92
    with pytest.raises(bootstrap.SizeError, match="rose from 0.9179 to 0.9200 over 8 ns"):
        bootstrap.ratios_from_logs({"tt": ratio_log(0.95, 0.92, rise=0.0021)})


def test_ratios_take_a_gate_that_leaks():
    assert bootstrap.ratios_from_logs({"tt": ratio_log(0.95, 0.92, rise=-0.01)})[0] == 0.92


@pytest.mark.parametrize("log, message", [
    ("ratio_point 0.2 0.95 0.95\n", "1 ratio_point lines, not 2"),
    ("ratio_point 0.2 0.95 0.95\nratio_point 1.6 0.94\n", "not 2 with a level and two ratios"),
    ("ratio_point 0.2 0.95 0.95\nratio_point 1.6 x 0.94\n", "is not a number"),
    ("ratio_point 0.2 0.95 0.95\nratio_point 1.6 0.94 y\n", "is not a number"),
    ("ratio_point 0.2 0.95 0.95\nratio_point 1.6 1.0 1.0\n", "not between 0 and 1"),
])
def test_ratios_refuse_missing_or_garbled_logs(log, message):
    with pytest.raises(bootstrap.SizeError, match=message):
        bootstrap.ratios_from_logs({"tt": log})


def test_recorded_figures_give_the_committed_table():
    logs = {path.parent.name: path.read_text() for path in sorted(FIXTURES.glob("figures/*/run_log.txt"))}
    assert len(logs) == 9
    result = bootstrap.figures_from_logs(logs, 5e-15)
    heading = SIZES.read_text()
    assert f"on-resistance {result.ron_ohm_um:.0f} ohm um at {result.corner}" in heading


# SIZE TABLE

def test_committed_table_parses():
    sizes = bootstrap.read_sizes(SIZES)
    assert sizes["boost"].device == "mim"
    assert sizes["switch"].w >= 0.42


def test_table_round_trips():
    sizes = bootstrap.read_sizes(SIZES)
    assert bootstrap.parse_sizes(bootstrap.table(sizes, ["heading"])) == sizes


@pytest.mark.parametrize("case, message", BAD_TABLES)
def test_netlister_refuses_bad_tables(case, message):
    with pytest.raises(bootstrap.SizeError, match=re.escape(message)):
        bootstrap.read_sizes(CASES / f"{case}.sizes")


@pytest.mark.parametrize("group, column, past, at, message", PAST_LIMITS)
def test_netlister_refuses_a_table_just_past_a_limit(tmp_path, group, column, past, at, message):
    bootstrap.read_sizes(changed_table(group, column, at, tmp_path))
    with pytest.raises(bootstrap.SizeError, match=re.escape(message)):
        bootstrap.read_sizes(changed_table(group, column, past, tmp_path))


# NETLIST

def test_committed_netlist_is_the_table_netlisted():
    expected = bootstrap.netlist(bootstrap.read_sizes(SIZES), "cells/bootstrap.sizes")
    assert (ROOT / "cells" / "bootstrap.spice").read_text() == expected


def test_netlist_holds_every_device_once_and_the_mim_top_plate_first():
    text = bootstrap.netlist(bootstrap.read_sizes(SIZES), "table")
    names = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    assert len(names) == len(set(names)) == len(bootstrap.DEVICES) + 1
    mim = next(line for line in text.splitlines() if bootstrap.MIM in line)
    assert mim.split()[1:3] == ["top", "bot"]


def inner_nets():
    nets = set()
    for _, _, *terminals in bootstrap.DEVICES:
        nets.update(terminals)
    nets.update(bootstrap.CAPACITOR[2:])
    return nets - set(bootstrap.PORTS)


def test_bench_and_layout_probe_every_inner_net():
    deck = (ROOT / "benches" / "sampling.sp").read_text()
    bench = re.search(r"^set inner = \( (.*) \)$", deck, flags=re.M).group(1).split()
    layout = (ROOT / "layout" / "bootstrap.tcl").read_text()
    probed = re.search(r"^set probed \{(.*)\}$", layout, flags=re.M).group(1).split()
    assert set(bench) == set(probed) == inner_nets()
    assert len(bench) == len(set(bench))
