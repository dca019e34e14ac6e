from pathlib import Path

from . import lef, netlist, plan, tiler


def compile_array(bits, kit_name, out_dir, command, pdk_root=None):
    """Writes cdacN.spice, cdacN.gds and cdacN.lef into out_dir; nothing when the plan fails."""
    chosen = plan.plan(bits, kit_name, pdk_root)
    layout = tiler.tile(chosen.floorplan, chosen.unit)
    name = netlist.cell_name(bits)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / f"{name}.spice").write_text(netlist.netlist(chosen, command))
    tiler.write_gds(layout, name, out_dir / f"{name}.gds")
    (out_dir / f"{name}.lef").write_text(lef.lef(layout, name))
    return chosen
