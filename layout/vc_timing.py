import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import WIRE, Block, Device, Floorplan, Group  # noqa: E402

N, P = "nmos", "pmos"
PORTS = ["VDD", "VSS", "VBP", "VBPC", "MODEI", "MODEIB", "RSTA", "RSTB", "RAMPA", "RAMPB"]

block = Block("vc_timing")

# MIRROR UNITS
# Sixteen units interdigitated as ABBA ABBA ABBA ABBA with a dummy at each end. The four
# always-on units sit at the middle, so both modes share one centroid.
PITCH = 5.28  # 2 um by 4 um unit and the gap
CASCODE_SHIFT = 4.38  # puts the cascode's source under the unit's drain
ALWAYS_ON = {6: "B", 7: "A", 8: "A", 9: "B"}

order = []
count = {"A": 2, "B": 2}
seen = {"A": 0, "B": 0}
for position in range(16):
    side = "ABBA"[position % 4]
    if position in ALWAYS_ON:
        index = seen[side]
        seen[side] += 1
    else:
        index = count[side]
        count[side] += 1
    order.append((side, index))

mirrors = [Device("XMD0", "2u", 4, 1, ["VDD", "VDD"], "VDD", at=0.0)]
cascodes = [Device("XCD0", "2u", 1, 1, ["VDD", "VDD"], "VDD", at=CASCODE_SHIFT)]
for slot, (side, index) in enumerate(order, start=1):
    x = slot * PITCH
    source = f"S{side}{index}"
    mirrors.append(Device(f"XM{side}{index}", "2u", 4, 1, ["VDD", source], "VBP", at=x))
    gate = "VBPC" if index < 2 else f"G{side}"
    cascodes.append(Device(f"XC{side}{index}", "2u", 1, 1, [source, f"RAMP{side}"], gate, at=x + CASCODE_SHIFT))
mirrors.append(Device("XMD1", "2u", 4, 1, ["VDD", "VDD"], "VDD", at=17 * PITCH))
cascodes.append(Device("XCD1", "2u", 1, 1, ["VDD", "VDD"], "VDD", at=17 * PITCH + CASCODE_SHIFT))
direct = [f"S{side}{index}" for side, index in order]

# MODE SWITCHES AND RESETS
switches_p = [
    Group(P, "VDD", [
        Device("XTPA", "0.5u", 0.13, 1, ["GAS", "VBPC"], "MODEIB"),
        Device("XPUA", "0.5u", 0.13, 1, ["GA", "VDD"], "MODEI"),
        Device("XPUB", "0.5u", 0.13, 1, ["GB", "VDD"], "MODEI"),
        Device("XTPB", "0.5u", 0.13, 1, ["GBS", "VBPC"], "MODEIB"),
    ], shift=86.0),
]
switches_n = [
    Group(N, "VSS", [
        Device("XRSA", "1.4u", 0.13, 1, ["RAMPA", "VSS"], "RSTA"),
        Device("XTNA", "0.5u", 0.13, 1, ["GAS", "VBPC"], "MODEI"),
        Device("XTNB", "0.5u", 0.13, 1, ["GBS", "VBPC"], "MODEI"),
        Device("XRSB", "1.4u", 0.13, 1, ["RAMPB", "VSS"], "RSTB"),
    ], shift=86.0),
]

# The ramp tracks keep two empty tracks from their neighbours.
ends = {2: (["RAMPA", None, None], [None, None, "RAMPB"]), 4: (["RAMPA", None, None], [None, None, "RAMPB"])}
columns = ["RAMPA", "VSS", "RAMPB"]  # VSS shields the ramps from each other
plan = Floorplan(block, [[Group(P, "VDD", mirrors)], [Group(P, "VDD", cascodes)], switches_p, switches_n],
                 direct=direct, ends=ends, column_order=columns)
plan.place()
plan.wire(labels=PORTS)

# CAPACITOR ARRAY
# Each 1 pF ramp capacitor is two units, placed as AB over BA, with a narrow dummy at each end
# of each row. Two large units rather than four small ones halve the plate edge, which Magic
# extracts as wiring on the ramp. A top plates join on TopMetal1 buses above and below the array, B top
# plates on one bus between the rows, and both run straight to their columns. Every bottom
# plate is VSS on Metal5.
UNIT = 18.37  # two units give the 26 um square's area and perimeter capacitance
DUMMY = 4.0
GAP = 2.0
ROW_GAP = 10.0  # B bus well clear of the A plates on both sides
BUS = 2.0
TIE = 0.63  # half the TopMetal1 landing of a TopVia1
BUS_CLEAR = 4.0  # A buses well clear of the B plates

# the array sits just left of the ramp columns, to keep the TopMetal1 buses short
PATTERNS = ("AB", "BA")
width = 2 * (TIE + 1.5 + DUMMY + GAP) + 2 * UNIT + GAP
x_tie_left = min(plan.columns.values()) - 4.0 - width
x_dummy_left = x_tie_left + TIE + 1.5
x_units = [x_dummy_left + DUMMY + GAP + k * (UNIT + GAP) for k in range(2)]
x_dummy_right = x_units[-1] + UNIT + GAP
x_tie_right = x_dummy_right + DUMMY + 1.5 + TIE

y_top_bus = plan.bottom - 2.5 - BUS / 2
y_row_top = y_top_bus - BUS / 2 - BUS_CLEAR - UNIT
y_mid_bus = y_row_top - ROW_GAP / 2
y_row_bottom = y_row_top - ROW_GAP - UNIT
y_bottom_bus = y_row_bottom - BUS_CLEAR - BUS / 2

rows = [(y_row_top, PATTERNS[0], +1), (y_row_bottom, PATTERNS[1], -1)]
for y_row, pattern, a_direction in rows:
    centre = y_row + UNIT / 2
    for k, side in enumerate(pattern):
        block.pcell("cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"}, x_units[k], y_row)
        x = x_units[k] + UNIT / 2
        if side == "A":
            target = y_top_bus if a_direction > 0 else y_bottom_bus
        else:
            target = y_mid_bus
        block.box("TopMetal1", x - BUS / 2, centre, x + BUS / 2, target)

    # dummies, top plates tied to the bottom plate outside the MIM; the TopMetal1 reaches TIE
    # past the via's centre on the outer side, so it encloses the whole via by 0.42 (TV1.d)
    for x_dummy, x_tie, outward in ((x_dummy_left, x_tie_left, -1), (x_dummy_right, x_tie_right, +1)):
        block.pcell("cmim", {"w": f"{DUMMY}u", "l": f"{UNIT}u"}, x_dummy, y_row)
        block.box("TopMetal1", x_tie + outward * TIE, centre - 0.82, x_dummy + DUMMY / 2, centre + 0.82)
        block.square("TopVia1", x_tie, centre, 0.42)

    # bottom plates
    block.box("Metal5", x_tie_left - 0.6, y_row - 0.6, x_tie_right + 0.6, y_row + UNIT + 0.6)

# bottom plates of both rows joined at the ends only, so the B bus sees no Metal5 beneath
for x_tie in (x_tie_left, x_tie_right):
    block.box("Metal5", x_tie - 0.6, y_row_bottom, x_tie + 0.6, y_row_top + UNIT)

# A buses, joined by the RAMPA column
x_a_end = plan.columns["RAMPA"]
x_a_start = x_units[0] + UNIT / 2 - BUS / 2
block.box("TopMetal1", x_a_start, y_top_bus - BUS / 2, x_a_end + 0.8, y_top_bus + BUS / 2)
block.box("TopMetal1", x_units[1] + UNIT / 2 - BUS / 2, y_bottom_bus - BUS / 2, x_a_end + 0.8, y_bottom_bus + BUS / 2)

# B bus
x_b_end = plan.columns["RAMPB"]
block.box("TopMetal1", x_units[0] + UNIT / 2 - BUS / 2, y_mid_bus - BUS / 2, x_b_end + 0.8, y_mid_bus + BUS / 2)


def drop_to_column(net, y, from_top_metal):
    x = plan.columns[net]
    if from_top_metal:
        block.square("TopVia1", x, y, 0.42)
        block.square("Metal5", x, y, 0.62)
    block.stack(2, 5, x, y)
    plan.extend_column(net, y)


drop_to_column("RAMPA", y_top_bus, True)
drop_to_column("RAMPA", y_bottom_bus, True)
drop_to_column("RAMPB", y_mid_bus, True)

# VSS from the bottom plates
y_vss = y_row_bottom + UNIT / 2
x_vss = plan.columns["VSS"]
block.box("Metal5", x_tie_right, y_vss - 0.5, x_vss + 0.3, y_vss + 0.5)
drop_to_column("VSS", y_vss, False)

# MODE SWITCH RESISTORS
# Both rhigh units stand to the right of the columns. GA (GB) reaches the top terminal over the
# block and GAS (GBS) the bottom terminal below it, on Metal3 across the columns. The B unit sits
# 1.5 um higher so its wires pass clear of the A terminals.
RESISTOR = {"w": "0.5u", "l": "100u", "b": "14"}
RESISTOR_GAP = 2.5
TERMINAL_LOW = (0.25, -0.28)  # pad centres in the PCell's own frame
TERMINAL_HIGH = (9.77, 101.61)
RESISTOR_WIDTH = 10.42
y_first_high = 1.2
x_resistor = plan.column_right + RESISTOR_GAP
for k, (net_high, net_low) in enumerate((("GA", "GAS"), ("GB", "GBS"))):
    y_origin = y_first_high - TERMINAL_HIGH[1] + 1.5 * k
    block.pcell("rhigh", RESISTOR, x_resistor, y_origin)
    for net, (dx, dy) in ((net_high, TERMINAL_HIGH), (net_low, TERMINAL_LOW)):
        x, y = x_resistor + dx, y_origin + dy
        block.stack(1, 3, x, y)
        x_column = plan.columns[net]
        plan.extend_column(net, y)
        block.cut(2, x_column, y)
        block.box("Metal3", x_column - 0.15, y - WIRE / 2, x, y + WIRE / 2)
    x_resistor += RESISTOR_WIDTH + RESISTOR_GAP

plan.label_ports(PORTS)

os.makedirs("build/layout", exist_ok=True)
block.write("build/layout/vc_timing.gds")
