# wt_mirror layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout.draw import METAL1, METAL2, METAL3, NWELL, THICK_OXIDE, Drawing  # noqa: E402

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/wt_mirror.gds"

drawing = Drawing("wt_mirror")
rect, hwire, vwire, via = drawing.rect, drawing.hwire, drawing.vwire, drawing.via
label, pcell, place, tap_ring = drawing.label, drawing.pcell, drawing.place, drawing.tap_ring

# Track heights in a row, above the bottom edge of its active
T0, T1, T2, T3 = 0.5, 1.5, 2.5, 3.5
GATE = 0.38

# Placement grid
X_UNITS = 7.5
COLUMN, ROW = 22.0, 6.0
CASCODE = 3.68
X_RING_N, X_RING_N_RIGHT = 4.0, 234.0
X_RING_P_RIGHT = 241.5
Y_RING_N, Y_RING_N_TOP, Y_MIDDLE = 22.0, 82.0, 42.5
Y_VBE = 24.5
Y_G1 = 45.0


def transistor(kind, width, length, left, row, source=None, drain=None, tie=None):
    """One device with its gate brought out on top, and vias from source and drain to their tracks"""
    right = left + length + 0.68
    _, _, edge = drawing.gated(pcell(kind, w=f"{width}u", l=f"{length}u", ng="1"), left, row, width, length, 1)

    # tie the gate to the source for a dummy, or to the drain for a diode
    if tie == "source":
        rect(METAL1, left + 0.03, edge - 0.3, left + 0.6, edge + 0.53)
    elif tie == "drain":
        rect(METAL1, right - 0.6, edge - 0.3, right - 0.03, edge + 0.53)

    if source is not None:
        via(left + 0.15, row + source)
    if drain is not None:
        via(right - 0.15, row + drain)
    return left, right


def unit(left, row, drain=None):
    """A 4/20 unit with its source on the VDD track, or a dummy when no drain track is given"""
    if drain is None:
        return transistor("pmosHV", 4, 20, left, row, T0, T0, tie="source")
    return transistor("pmosHV", 4, 20, left, row, T0, drain)


def cascode(left, row, source, drain):
    return transistor("pmosHV", 4, 2, left, row, source, drain)


def cascode_row(x0, row, count, middle):
    """Cascode parts side by side, the middle one on track 2 to track 0, the others on 1 to 3"""
    lefts = [x0 + part * CASCODE for part in range(count)]
    for part, left in enumerate(lefts):
        if part == middle:
            cascode(left, row, T2, T0)
        else:
            cascode(left, row, T1, T3)
    return lefts


def gate_strip(row, width, start, end):
    """Join the gate contacts of a group of devices in Metal1"""
    hwire(METAL1, row + width + GATE, start, end, 0.3)


def column_x(column):
    return X_UNITS + column * COLUMN


def dummy_row(row, columns):
    for column in range(columns):
        unit(column_x(column), row)
    hwire(METAL2, row + T0, X_RING_N + 0.5, column_x(columns - 1) + 20.53)
    via(X_RING_N + 0.5, row + T0)


# G1 array, top row first
# A fills four whole columns. The B pair sits at both ends of the middle column, so A and B
# share the array's centre, and P and N between them sit half a row above and below it.
G1_PATTERN = ["DDDDDDD",
              "DAABAAD",
              "DAAPAAD",
              "DAANAAD",
              "DAABAAD",
              "DDDDDDD"]
# inner rows from the bottom: the middle unit's drain net and its cascode's output
G1_MIDDLE = {1: ("NB", "B"), 2: ("NN", "VBN"), 3: ("NP", "IP"), 4: ("NB", "B")}
X_G1 = 6.0
X_NA, X_NB = 161.5, 162.5
X_CASCODE_G1 = 164.0
X_A, X_B, X_VC_G1, X_IP = 182.5, 183.5, 184.5, 185.8

# Bias buses on the right
X_VBN, X_NT, X_VC, X_VBP = 236.0, 237.0, 238.0, 239.0
output_ends = {"B": X_B, "IP": X_IP, "VBN": X_VBN}

for index, pattern in enumerate(G1_PATTERN):
    row_number = len(G1_PATTERN) - 1 - index
    row = Y_G1 + row_number * ROW
    if row_number not in G1_MIDDLE:
        dummy_row(row, len(pattern))
        continue
    middle, output = G1_MIDDLE[row_number]

    # place the units, A on track 1 and the middle unit on track 2
    for column, role in enumerate(pattern):
        unit(column_x(column), row, {"D": None, "A": T1}.get(role, T2))
    hwire(METAL2, row + T0, X_RING_N + 0.5, column_x(6) + 20.53)
    via(X_RING_N + 0.5, row + T0)

    # bring G1 out to its riser on the left
    gate_strip(row, 4, column_x(1) + 0.44, column_x(5) + 20.24)
    via(column_x(1) + 10.34, row + 4 + GATE)
    hwire(METAL2, row + 4 + GATE, X_G1, column_x(1) + 10.34)
    via(X_G1, row + 4 + GATE, METAL2, METAL3)

    # place the cascodes, four parts of XMCA around the middle unit's own
    parts = cascode_row(X_CASCODE_G1, row, 5, 2)
    gate_strip(row, 4, parts[0] + 0.44, X_VC_G1)
    via(X_VC_G1, row + 4 + GATE, METAL1, METAL3)

    # run the tracks from the units through the cascodes to the risers
    hwire(METAL2, row + T1, column_x(1) + 20.53, parts[4] + 0.15)
    hwire(METAL2, row + T2, column_x(3) + 20.53, parts[2] + 0.15)
    hwire(METAL2, row + T3, parts[0] + 2.53, X_A)
    hwire(METAL2, row + T0, parts[2] + 2.53, output_ends[output])
    via(X_NA, row + T1, METAL2, METAL3)
    via(X_A, row + T3, METAL2, METAL3)
    if middle == "NB":
        via(X_NB, row + T2, METAL2, METAL3)
        via(X_B, row + T0, METAL2, METAL3)
    else:
        label(METAL2, column_x(3) + 21.2, row + T2, middle)

G1_FIRST, G1_LAST = Y_G1 + ROW, Y_G1 + 4 * ROW
vwire(METAL3, X_G1, G1_FIRST + 4 + GATE, G1_LAST + 4 + GATE)
vwire(METAL3, X_NA, G1_FIRST + T1, G1_LAST + T1)
vwire(METAL3, X_NB, G1_FIRST + T2, G1_LAST + T2)
vwire(METAL3, X_A, G1_FIRST + T3, G1_LAST + T3)
vwire(METAL3, X_B, G1_FIRST + T0, G1_LAST + T0)
vwire(METAL3, X_VC_G1, G1_FIRST + 4 + GATE, G1_LAST + 4 + GATE)
via(X_VBN, Y_G1 + 2 * ROW + T0, METAL2, METAL3)

# take VC from the G1 cascodes to its bus
hwire(METAL2, G1_FIRST + 4 + GATE, X_VC_G1, X_VC)
via(X_VC, G1_FIRST + 4 + GATE, METAL2, METAL3)


# VBE array
# One row of units, the copy in the middle, with a dummy at each end and a dummy row above and below.
# Each unit's source drops in Metal3 to its own degeneration resistor under the same column.
VBE_PATTERN = "D123C456D"
X_CASCODE_VBE = 206.0
Y_RES = 3.8
Y_SOURCE, Y_VSS_TOP, Y_VDD_BOTTOM = Y_RES + 15.0, Y_RES + 15.8, 2.2

dummy_row(Y_VBE, len(VBE_PATTERN))
dummy_row(Y_VBE + 2 * ROW, len(VBE_PATTERN))
row = Y_VBE + ROW
sources = {}
for column, role in enumerate(VBE_PATTERN):
    left = column_x(column)
    if role == "D":
        unit(left, row)
        continue
    transistor("pmosHV", 4, 20, left, row, None, T2 if role == "C" else T1)
    via(left + 0.15, row + T3, METAL1, METAL3)
    sources[column] = "SVC" if role == "C" else f"SV{role}"
hwire(METAL2, row + T0, X_RING_N + 0.5, column_x(8) + 20.53)
via(X_RING_N + 0.5, row + T0)

# bring G2 out on the left
gate_strip(row, 4, column_x(1) + 0.44, column_x(7) + 20.24)
via(column_x(1) + 10.34, row + 4 + GATE)
hwire(METAL2, row + 4 + GATE, X_G1, column_x(1) + 10.34)

# place the cascodes, six parts of XMCV around XMCVC
parts = cascode_row(X_CASCODE_VBE, row, 7, 3)
X_OUT = parts[6] + 3.2
gate_strip(row, 4, parts[0] + 0.44, X_OUT)
via(X_OUT, row + 4 + GATE)
hwire(METAL2, row + 4 + GATE, X_OUT, X_VC)
via(X_VC, row + 4 + GATE, METAL2, METAL3)

# run NV and NVC to the cascodes, and R2T and IV out to the right
hwire(METAL2, row + T1, column_x(1) + 20.53, parts[6] + 0.15)
hwire(METAL2, row + T2, column_x(4) + 20.53, parts[3] + 0.15)
hwire(METAL2, row + T3, parts[0] + 2.53, X_OUT)
hwire(METAL2, row + T0, parts[3] + 2.53, X_OUT)


# Degeneration resistors
# Each rppd is bent into 29 legs and mirrored, so that its upper head lies under its unit's source.
# The dummies at both ends have both heads on VSS.
RES_SPAN = 28 * 0.68 + 0.5
RES_UPPER, RES_LOWER = 14.255, -0.28
resistor = pcell("rppd", w="0.5u", l="12.575u", b="28")
for column in range(len(VBE_PATTERN)):
    left = column_x(column)
    place(resistor, left + RES_SPAN - 0.1, Y_RES, mirror_x=True)
    upper, lower = (left + 0.15, Y_RES + RES_UPPER), (left + RES_SPAN - 0.35, Y_RES + RES_LOWER)
    if column in sources:
        vwire(METAL1, upper[0], upper[1], Y_SOURCE)
        via(upper[0], Y_SOURCE, METAL1, METAL3)
        vwire(METAL3, upper[0], Y_SOURCE, row + T3)
        label(METAL3, upper[0], Y_SOURCE + 1.5, sources[column])
        vwire(METAL1, lower[0], lower[1], Y_VDD_BOTTOM)
        via(lower[0], Y_VDD_BOTTOM)
    else:
        vwire(METAL1, upper[0], upper[1], Y_VSS_TOP)
        via(upper[0], Y_VSS_TOP)
        vwire(METAL1, lower[0], lower[1], 0.5)

# join the VSS heads to the ring on the left, and the VDD heads to the well's ring
hwire(METAL2, Y_VSS_TOP, 0.5, column_x(8) + 0.15)
via(0.5, Y_VSS_TOP)
hwire(METAL2, Y_VDD_BOTTOM, X_RING_N + 0.5, column_x(7) + RES_SPAN - 0.35)
via(X_RING_N + 0.5, Y_VDD_BOTTOM, METAL2, METAL3)
vwire(METAL3, X_RING_N + 0.5, Y_VDD_BOTTOM, Y_RING_N + 0.5)
via(X_RING_N + 0.5, Y_RING_N + 0.5, METAL1, METAL3)


# Bias devices
# PMOS in the well beside the G1 cascodes, NMOS on the substrate beside the resistors.
# Each row's sources share a track to its ring, and every other net goes to a bus on the right.
X_BIAS_P, X_BIAS_N = 187.0, 208.0
Y_PT, Y_PB = Y_G1 + 4 * ROW, Y_G1 + 5 * ROW
Y_NB, Y_NP, Y_ND = 3.0, 8.0, 13.0


def bias_row(kind, length, row, drains, ties, ring_x, gate_bus, drain_bus=None):
    """Devices side by side on one gate; drains on track 1 go to a bus, a diode's drain ties to the gate"""
    start = X_BIAS_P if kind == "pmosHV" else X_BIAS_N
    lefts = [start + n * (length + 1.68) for n in range(len(drains))]
    rights = []
    for left, drain, tie in zip(lefts, drains, ties):
        rights.append(transistor(kind, 2, length, left, row, T0, drain, tie)[1])
    hwire(METAL2, row + T0, lefts[0] + 0.15, ring_x)
    via(ring_x, row + T0)

    # lift the gate to Metal2 past the last device and run it to its bus
    end = rights[-1] + 0.6
    gate_strip(row, 2, lefts[0] + 0.44, end)
    via(end, row + 2 + GATE)
    hwire(METAL2, row + 2 + GATE, end, gate_bus)
    via(gate_bus, row + 2 + GATE, METAL2, METAL3)
    if drain_bus is not None:
        first = [right for right, drain in zip(rights, drains) if drain is not None][0]
        hwire(METAL2, row + T1, first - 0.15, drain_bus)
        via(drain_bus, row + T1, METAL2, METAL3)
    return rights[-1]


ring_n, ring_p = X_RING_N_RIGHT - 0.5, X_RING_P_RIGHT - 0.5
X_ICMP = 240.0
bias_row("pmosHV", 10, Y_PT, [None, T1], ["drain", None], ring_n, X_NT, X_VC)
bias_row("pmosHV", 4, Y_PB, [None, T1, T1], ["drain", None, None], ring_n, X_VBP, X_ICMP)
bias_row("nmosHV", 10, Y_NB, [None, T1], ["drain", None], ring_p, X_VBN, X_NT)
nmos_right = bias_row("nmosHV", 10, Y_NP, [T1, T1], [None, None], ring_p, X_VBN, X_VBP)
bias_row("nmosHV", 10, Y_ND, [None], ["drain"], ring_p, X_VC)
rect(THICK_OXIDE, X_BIAS_N - 0.8, Y_NB - 0.8, nmos_right + 0.8, Y_ND + 3.6)

# join the bias rows and the mirror outputs on the buses
vwire(METAL3, X_VBN, Y_NB + 2 + GATE, Y_G1 + 2 * ROW + T0)
vwire(METAL3, X_NT, Y_NB + T1, Y_PT + 2 + GATE)
vwire(METAL3, X_VC, Y_ND + 2 + GATE, Y_PT + T1)
vwire(METAL3, X_VBP, Y_NP + T1, Y_PB + 2 + GATE)


# Wells and rings
rect(NWELL, X_RING_N - 0.62, Y_RING_N - 0.62, X_RING_N_RIGHT + 0.62, Y_RING_N_TOP + 0.62)
rect(THICK_OXIDE, X_RING_N - 0.62, Y_RING_N - 0.62, X_RING_N_RIGHT + 0.62, Y_RING_N_TOP + 0.62)
tap_ring("ntap1", X_RING_N, Y_RING_N, X_RING_N_RIGHT, Y_RING_N_TOP, middle=Y_MIDDLE)
tap_ring("ptap1", 0.0, 0.0, X_RING_P_RIGHT, Y_RING_N_TOP + 3.5)


# Port and inner net labels
label(METAL1, X_RING_N + 0.5, Y_MIDDLE + 0.5, "VDD")
label(METAL1, 0.5, 10.0, "VSS")
label(METAL3, X_G1, G1_FIRST + 4 + GATE + 3.0, "G1")
label(METAL2, X_G1, Y_VBE + ROW + 4 + GATE, "G2")
label(METAL3, X_A, G1_FIRST + 5.0, "A")
label(METAL3, X_B, G1_FIRST + 5.0, "B")
label(METAL3, X_NA, G1_FIRST + 5.0, "NA")
label(METAL3, X_NB, G1_FIRST + 5.0, "NB")
label(METAL2, X_IP, Y_G1 + 3 * ROW + T0, "IP")
label(METAL2, X_OUT, Y_VBE + ROW + T3, "R2T")
label(METAL2, X_OUT, Y_VBE + ROW + T0, "IV")
label(METAL2, column_x(1) + 21.2, Y_VBE + ROW + T1, "NV")
label(METAL2, column_x(4) + 21.2, Y_VBE + ROW + T2, "NVC")
label(METAL3, X_VBN, 20.0, "VBN")
label(METAL3, X_NT, 20.0, "NT")
label(METAL3, X_VC, 20.0, "VC")
label(METAL3, X_VBP, 20.0, "VBP")
label(METAL3, X_ICMP, Y_PB + T1, "ICMP")

drawing.write(OUT)
