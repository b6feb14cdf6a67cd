import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Block, Device, Floorplan, Group  # noqa: E402

N, P = "nmos", "pmos"
PORTS = ["VDD", "VSS", "HOLD", "VBT", "MODEI", "MODEIB", "VREFC", "RAMPA", "RAMPB", "SELA", "SELB", "OUT"]

block = Block("vc_comp")

# TAILS AND STAGE-TWO LOADS
tails = [
    Group(P, "VDD", [
        Device("XSA0", "4u", 0.13, 1, ["TA0", "VDD"], "SELAB"),
        Device("XSA1", "8u", 0.13, 2, ["TA1", "VDD", "TA1"], "NA"),
        Device("XTA0", "4u", 1, 1, ["SA", "TA0"], "VBT"),
        Device("XTA1", "4u", 1, 1, ["SA", "TA1"], "VBT"),
        Device("XTA2", "4u", 1, 1, ["SA", "TA1"], "VBT"),
        Device("XTA3", "4u", 1, 1, ["SA", "TA1"], "VBT"),
        Device("XTB0", "4u", 1, 1, ["SB", "TB0"], "VBT"),
        Device("XTB1", "4u", 1, 1, ["SB", "TB1"], "VBT"),
        Device("XTB2", "4u", 1, 1, ["SB", "TB1"], "VBT"),
        Device("XTB3", "4u", 1, 1, ["SB", "TB1"], "VBT"),
        Device("XSB0", "4u", 0.13, 1, ["TB0", "VDD"], "SELBB"),
        Device("XSB1", "8u", 0.13, 2, ["TB1", "VDD", "TB1"], "NB"),
    ]),
]
loads = [
    Group(P, "VDD", [
        Device("XK0", "4u", 1, 1, ["Z", "VDD"], "VBT"),
        Device("XK1", "4u", 1, 1, ["KZ", "VDD"], "VBT"),
        Device("XK2", "4u", 1, 1, ["KZ", "VDD"], "VBT"),
        Device("XK3", "4u", 1, 1, ["KZ", "VDD"], "VBT"),
        Device("XKS", "2u", 0.13, 1, ["Z", "KZ"], "MODEIB"),
        Device("XCB0", "1.2u", 1, 1, ["CB0", "VDD"], "VBT"),
        Device("XCB1", "1u", 1, 1, ["CB1", "VDD"], "VBT"),
        Device("XCB2", "1u", 1, 1, ["CB1", "VDD"], "VBT"),
        Device("XCB3", "1u", 1, 1, ["CB1", "VDD"], "VBT"),
        Device("XCB4", "1u", 1, 1, ["CB1", "VDD"], "VBT"),
        Device("XCB5", "1u", 1, 1, ["CB1", "VDD"], "VBT"),
        Device("XCS0", "1u", 0.13, 1, ["CG", "CB0"], "HOLD"),
        Device("XCS1", "1u", 0.13, 1, ["CG", "CB1"], "NC"),
        Device("XHZ", "0.3u", 0.13, 1, ["Z", "VDD"], "HOLDB"),
        Device("XO2", "1u", 0.13, 1, ["OUT", "VDD"], "Z"),
    ]),
]


# INPUT QUAD
# Each input device is drawn as two halves on opposite corners of the quad, so both pairs share
# one centroid. Every pair keeps its own well, tied to its source.
def half(name, drain, gate, source):
    return Device(name, "8u", 0.35, 2, [source, drain, source], gate)


quad_top = [
    Group(P, "SA", [half("XPA1A", "Y", "RAMPA", "SA"), half("XPA2A", "X", "VREFC", "SA")]),
    Group(P, "SB", [half("XPB2A", "X", "VREFC", "SB"), half("XPB1A", "Y", "RAMPB", "SB")]),
]
quad_bottom = [
    Group(P, "SB", [half("XPB1B", "Y", "RAMPB", "SB"), half("XPB2B", "X", "VREFC", "SB")]),
    Group(P, "SA", [half("XPA2B", "X", "VREFC", "SA"), half("XPA1B", "Y", "RAMPA", "SA")]),
]

# STEERING AND HOLD LOGIC
logic_p = [
    Group(P, "VDD", [
        Device("XIA2", "0.6u", 0.13, 1, ["SELAB", "VDD"], "SELA"),
        Device("XNA3", "0.6u", 0.13, 1, ["NA", "VDD"], "SELA"),
        Device("XNA4", "0.6u", 0.13, 1, ["NA", "VDD"], "MODEI"),
        Device("XIB4", "1.2u", 0.13, 1, ["NORI", "VDD"], "HOLD"),
        Device("XIB2", "1.2u", 0.13, 1, ["SELBB", "NORI"], "SELB"),
        Device("XIB6", "0.6u", 0.13, 1, ["BEN", "VDD"], "SELBB"),
        Device("XNB3", "0.6u", 0.13, 1, ["NB", "VDD"], "BEN"),
        Device("XNB4", "0.6u", 0.13, 1, ["NB", "VDD"], "MODEI"),
        Device("XIH2", "0.6u", 0.13, 1, ["HOLDB", "VDD"], "HOLD"),
        Device("XNC1", "0.6u", 0.13, 1, ["NC", "VDD"], "MODEI"),
        Device("XNC2", "0.6u", 0.13, 1, ["NC", "VDD"], "HOLDB"),
    ]),
]

# FIRST-STAGE LOAD, SECOND STAGE, CLAMP AND HOLD CLAMPS
# The load pair is interdigitated as halves, L1 L2 L2 L1.
stage_n = [
    Group(N, "VSS", [
        Device("XL1A", "2u", 4, 1, ["Y", "VSS"], "Y"),
        Device("XL2A", "2u", 4, 1, ["X", "VSS"], "Y"),
        Device("XL2B", "2u", 4, 1, ["X", "VSS"], "Y"),
        Device("XL1B", "2u", 4, 1, ["Y", "VSS"], "Y"),
        Device("XG1", "4u", 0.5, 1, ["Z", "VSS"], "X"),
        Device("XCL", "4u", 0.5, 1, ["X", "VDD"], "CG"),
        Device("XCR1", "4u", 0.5, 1, ["CH", "CG"], "CG"),
        Device("XCR2", "8u", 0.5, 2, ["VSS", "CH", "VSS"], "CH"),
        Device("XHO", "0.3u", 0.13, 1, ["OUT", "VSS"], "HOLD"),
        Device("XO1", "0.5u", 0.13, 1, ["OUT", "VSS"], "Z"),
        Device("XHX", "0.3u", 0.13, 1, ["X", "VSS"], "HOLD"),
    ]),
]
logic_n = [
    Group(N, "VSS", [
        Device("XIA1", "0.3u", 0.13, 1, ["SELAB", "VSS"], "SELA"),
        Device("XNA1", "0.6u", 0.13, 1, ["NA", "NAI"], "SELA"),
        Device("XNA2", "0.6u", 0.13, 1, ["NAI", "VSS"], "MODEI"),
        Device("XDA0", "0.3u", 0.13, 1, ["TA0", "VSS"], "SELAB"),
        Device("XDA1", "0.3u", 0.13, 1, ["TA1", "VSS"], "NA"),
        Device("XIB1", "0.3u", 0.13, 1, ["SELBB", "VSS"], "SELB"),
        Device("XIB3", "0.3u", 0.13, 1, ["SELBB", "VSS"], "HOLD"),
        Device("XIB5", "0.3u", 0.13, 1, ["BEN", "VSS"], "SELBB"),
        Device("XNB1", "0.6u", 0.13, 1, ["NB", "NBI"], "BEN"),
        Device("XNB2", "0.6u", 0.13, 1, ["NBI", "VSS"], "MODEI"),
        Device("XDB0", "0.3u", 0.13, 1, ["TB0", "VSS"], "SELBB"),
        Device("XDB1", "0.3u", 0.13, 1, ["TB1", "VSS"], "NB"),
        Device("XIH1", "0.3u", 0.13, 1, ["HOLDB", "VSS"], "HOLD"),
        Device("XNC3", "0.6u", 0.13, 1, ["NC", "NCI"], "MODEI"),
        Device("XNC4", "0.6u", 0.13, 1, ["NCI", "VSS"], "HOLDB"),
    ]),
]

# Tracks of the two ramps, and of the two load nodes, are kept at opposite ends of each channel.
rows = [logic_p, tails, quad_top, quad_bottom, stage_n, loads, logic_n]
ends = {
    2: (["RAMPA", "SA"], ["SB", "RAMPB"]),
    3: (["RAMPA", "SA", "Y"], ["X", "SB", "RAMPB"]),
    4: (["Y", None, "SA", "SB"], ["VSS", None, "X"]),
    5: (["Y", None], ["VSS", None, "X"]),
}

# Every net but the supplies is joined by a Metal4 column among its own devices, which keeps
# the tracks short. The supplies run to the right edge.
local = {net for row in rows for group in row for device in group.devices
         for net in device.strip_nets + [device.gate_net]} - {"VDD", "VSS"}
plan = Floorplan(block, rows, ends=ends, local=local)
plan.place()
plan.wire(labels=PORTS)
plan.label_ports(PORTS)

os.makedirs("build/layout", exist_ok=True)
block.write("build/layout/vc_comp.gds")
