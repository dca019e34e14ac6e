KIT = "sky130"

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
}

# legal 1.8 V device sizes in um
MIN_WIDTH = 0.42
MIN_LENGTH = 0.15
MAX_WIDTH = 28.0  # per finger, so that its middle stays within the latch-up reach of a guard ring
MAX_LENGTH = 100.0
GRID = 0.005
PDK = "sky130A"

MIM = "sky130_fd_pr__cap_mim_m3_1"

# GDS layer and datatype of each drawn layer, and the pin and label purposes
LAYERS = {
    "m1": (68, 20),
    "via1": (68, 44),
    "m2": (69, 20),
    "via2": (69, 44),
    "m3": (70, 20),
    "via3": (70, 44),
    "m4": (71, 20),
    "via4": (71, 44),
    "m5": (72, 20),
    "capm": (89, 44),
}
PIN_PURPOSE = 16
LABEL_PURPOSE = 5

# MIM and metal rules in um, the stricter of the kit's KLayout deck and Magic's full style
MIM_RULES = {
    "min_side": 2.0,  # the kit's device generator draws nothing smaller
    "plate_space": 1.2,  # capm.2b, bottom plates
    "unrelated_m3": 1.34,  # capm.11 in Magic, capm to m3 of another plate
    "m3_enclosure": 0.14,  # capm.3
    "via3_enclosure": 0.14,  # capm.4
    "via3_space": 0.14,  # capm.5
    "via2_space": 0.1,  # capm.8 in Magic
}
CUT = {"via1": 0.15, "via2": 0.2, "via3": 0.2, "via4": 0.8}
CUT_SPACE = {"via1": 0.17, "via2": 0.2, "via3": 0.2, "via4": 0.8}
METAL_WIDTH = {"m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3, "m5": 1.6}
RULES_VIA4_M5 = 0.31  # m5.3, m5 enclosure of via4
METAL_SPACE = {"m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3, "m5": 1.6}

# Magic's nominal extraction coefficients for sky130A (aF/um2 for areas, aF/um for edges)
AREA_TO_SUBSTRATE = {"m1": 25.78, "m2": 17.5, "m3": 12.37, "m4": 8.42, "m5": 6.32}
EDGE_TO_SUBSTRATE = {"m1": 40.57, "m2": 37.76, "m3": 40.99, "m4": 36.68, "m5": 38.85}
OVERLAP = {("m4", "m3"): 84.03, ("m5", "m4"): 68.33, ("m5", "m3"): 19.63, ("m3", "m2"): 86.19, ("m4", "m2"): 20.33}
EDGE_OVER = {("m4", "m3"): 70.52, ("m3", "m4"): 42.64, ("m4", "m5"): 46.98}  # fringe from an edge to the layer below or above
SIDEWALL = {"m3": (74.0, 0.40), "m4": (94.0, 0.57)}  # cap / (spacing + offset) per um of facing edge
