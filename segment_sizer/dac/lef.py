from .floorplan import on_grid

LEF_LAYERS = {"m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4", "m5": "met5"}
DIRECTIONS = {"TOP": "INOUT", "SHIELD": "INOUT"}


def _rect(x0, y0, x1, y1):
    return f"RECT {on_grid(x0):.3f} {on_grid(y0):.3f} {on_grid(x1):.3f} {on_grid(y1):.3f} ;"


def _outside_pins(shape, pins):
    """The part of a shape that no pin on its layer covers; pins sit across a shape's end."""
    x0, y0, x1, y1 = shape.x0, shape.y0, shape.x1, shape.y1
    for pin in pins:
        if pin.layer != shape.layer or pin.x0 > x0 + 1e-6 or pin.x1 < x1 - 1e-6:
            continue
        if abs(pin.y0 - y0) < 1e-6 and pin.y1 < y1:
            y0 = pin.y1
        elif abs(pin.y1 - y1) < 1e-6 and pin.y0 > y0:
            y1 = pin.y0
    return x0, y0, x1, y1


def lef(layout, name):
    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {layout.width:.3f} BY {layout.height:.3f} ;",
    ]
    for pin in sorted(layout.pins, key=lambda p: p.net):
        use = "GROUND" if pin.net == "SHIELD" else "SIGNAL"
        lines += [
            f"  PIN {pin.net}",
            f"    DIRECTION {DIRECTIONS.get(pin.net, 'INPUT')} ;",
            f"    USE {use} ;",
            "    PORT",
            f"      LAYER {LEF_LAYERS[pin.layer]} ;",
            f"        {_rect(pin.x0, pin.y0, pin.x1, pin.y1)}",
            "    END",
            f"  END {pin.net}",
        ]
    lines.append("  OBS")
    for layer, lef_layer in LEF_LAYERS.items():
        shapes = [s for s in layout.shapes if s.layer == layer]
        if not shapes:
            continue
        lines.append(f"    LAYER {lef_layer} ;")
        for shape in shapes:
            x0, y0, x1, y1 = _outside_pins(shape, layout.pins)
            if y1 - y0 > 1e-6:
                lines.append(f"      {_rect(x0, y0, x1, y1)}")
    lines += ["  END", f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"
