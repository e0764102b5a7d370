# wt_core layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout.draw import (METAL1, METAL2, METAL3, NWELL, PSD, THICK_OXIDE,  # noqa: E402
                         Drawing, pya)

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/wt_core.gds"

drawing = Drawing("wt_core")
layout, top = drawing.layout, drawing.top
rect, hwire, vwire, via = drawing.rect, drawing.hwire, drawing.vwire, drawing.via
contacts, label, pcell, place, tap_ring = (drawing.contacts, drawing.label, drawing.pcell, drawing.place,
                                           drawing.tap_ring)


# Bipolar array
# The 8 x 4 inner units form a checkerboard of A and BQ, so both groups share one centre.
# The outer ring of units are dummies with every terminal on VSS.
NPN_X, NPN_Y = 6.45, 6.43
NPN_PITCH_X, NPN_PITCH_Y = 6.8, 7.2
NPN_COLUMNS, NPN_ROWS = 10, 6
TRACK_A, TRACK_BQ = 1.45, 2.05
BUS_A, BUS_BQ = 47.5, 48.5
npn = pcell("npn13G2", Nx=1)


def npn_unit(x, y, net):
    place(npn, x, y)

    # contact the unit's substrate ring and cover it in Metal1 out to the neighbours
    rect(METAL1, x - 3.45, y - 3.43, x - 2.72, y + 3.88)
    rect(METAL1, x + 2.72, y - 3.43, x + 3.45, y + 3.88)
    rect(METAL1, x - 3.45, y - 3.43, x + 3.45, y - 2.70)
    rect(METAL1, x - 3.45, y + 3.15, x + 3.45, y + 3.88)
    contacts(x - 2.9, y - 2.88, x - 2.9, y + 3.33)
    contacts(x + 2.9, y - 2.88, x + 2.9, y + 3.33)
    contacts(x - 2.54, y - 2.88, x + 2.54, y - 2.88)
    contacts(x - 2.54, y + 3.33, x + 2.54, y + 3.33)

    # tie the emitter to the ring
    rect(METAL2, x - 3.1, y - 0.3, x - 0.9, y + 0.3)
    via(x - 2.9, y)

    # strap collector to base beside the emitter, then take it up to its group's track
    rect(METAL1, x + 0.9, y + 1.01, x + 1.2, y + 1.25)
    rect(METAL1, x + 0.9, y - 1.26, x + 1.2, y - 1.02)
    rect(METAL1, x + 1.2, y - 1.26, x + 2.3, y + 1.25)
    if net == "A":
        via(x + TRACK_A, y, METAL1, METAL3)
    elif net == "BQ":
        via(x + TRACK_BQ, y, METAL1, METAL3)
    else:
        rect(METAL1, x + 2.3, y - 0.3, x + 2.75, y + 0.3)


# place the units
for column in range(NPN_COLUMNS):
    for row in range(NPN_ROWS):
        x, y = NPN_X + column * NPN_PITCH_X, NPN_Y + row * NPN_PITCH_Y
        inner = 0 < column < NPN_COLUMNS - 1 and 0 < row < NPN_ROWS - 1
        npn_unit(x, y, ("A" if (column + row) % 2 == 0 else "BQ") if inner else "VSS")

# fill pSD between the units' rings, leaving each unit's own opening
npn_left, npn_bottom = NPN_X - 3.35, NPN_Y - 3.33
npn_right = NPN_X + (NPN_COLUMNS - 1) * NPN_PITCH_X + 3.35
npn_top = NPN_Y + (NPN_ROWS - 1) * NPN_PITCH_Y + 3.78
implant = pya.Region(pya.DBox(npn_left, npn_bottom, npn_right, npn_top).to_itype(layout.dbu))
for column in range(NPN_COLUMNS):
    for row in range(NPN_ROWS):
        x, y = NPN_X + column * NPN_PITCH_X, NPN_Y + row * NPN_PITCH_Y
        implant -= pya.Region(pya.DBox(x - 2.45, y - 2.43, x + 2.45, y + 2.88).to_itype(layout.dbu))
top.shapes(layout.layer(*PSD)).insert(implant)

# join each column's tracks to the buses above the array
for column in range(1, NPN_COLUMNS - 1):
    x = NPN_X + column * NPN_PITCH_X
    vwire(METAL3, x + TRACK_A, NPN_Y + NPN_PITCH_Y, BUS_A, 0.3)
    vwire(METAL3, x + TRACK_BQ, NPN_Y + NPN_PITCH_Y, BUS_BQ, 0.3)
    via(x + TRACK_A, BUS_A, METAL2, METAL3)
    via(x + TRACK_BQ, BUS_BQ, METAL2, METAL3)

# tie the array's substrate metal to the outer ring
rect(METAL1, 0.2, 3.0, 3.1, npn_top + 0.1)
rect(METAL1, 3.0, 0.2, npn_right + 0.1, 3.1)


# Resistor array
# R1 and R2 segments are mirrored about one centre, with two shorted dummies at each end.
# Each chain starts and ends at the top; links alternate bottom and top.
RES_X, RES_Y = 77.0, 6.0
RES_PITCH = 2.0
R1_PLACES = {1, 5, 9, 13, 17}
segment = pcell("rppd", w="1u", l="21u", b="0")
kinds = ["D", "D"]
kinds += ["R1" if (k - 19 if k >= 19 else 18 - k) in R1_PLACES else "R2" for k in range(38)]
kinds += ["D", "D"]
top_tracks = {"R2": 22.1, "R1": 22.9, "B": 23.7, "BQ": 24.5, "R2T": 25.3, "VSS": 26.1}
top_tracks = {net: RES_Y + y for net, y in top_tracks.items()}
bottom_tracks = {"R2": RES_Y - 1.1, "R1": RES_Y - 1.9}
RES_RIGHT = RES_X + (len(kinds) - 1) * RES_PITCH + 3.5
X_R2T, X_B, X_BQ = 72.5, 73.5, 74.5


def res_x(k):
    return RES_X + k * RES_PITCH + 0.5


def res_tap(k, y, with_via=True):
    """Metal1 from a segment's head to height y, with a via to the track there"""
    head = RES_Y + 21.28 if y > RES_Y else RES_Y - 0.28
    vwire(METAL1, res_x(k), head, y)
    if with_via:
        via(res_x(k), y)


# place the segments and short the dummies
for k, kind in enumerate(kinds):
    place(segment, RES_X + k * RES_PITCH, RES_Y)
    if kind == "D":
        res_tap(k, top_tracks["VSS"])
        res_tap(k, 0.5, with_via=False)

# link each chain, and bring its ends out at the top
for kind, first, last in (("R1", "B", "BQ"), ("R2", "R2T", "VSS")):
    chain = [k for k, name in enumerate(kinds) if name == kind]
    for step, (left, right) in enumerate(zip(chain, chain[1:])):
        y = bottom_tracks[kind] if step % 2 == 0 else top_tracks[kind]
        res_tap(left, y)
        res_tap(right, y)
        hwire(METAL2, y, res_x(left), res_x(right))
    res_tap(chain[0], top_tracks[first])
    res_tap(chain[-1], top_tracks[last])

# run the ends to the vertical wires on the left and to the ring on the right
r1 = [k for k, name in enumerate(kinds) if name == "R1"]
r2 = [k for k, name in enumerate(kinds) if name == "R2"]
hwire(METAL2, top_tracks["B"], X_B, res_x(r1[0]))
hwire(METAL2, top_tracks["BQ"], X_BQ, res_x(r1[-1]))
hwire(METAL2, top_tracks["R2T"], X_R2T, res_x(r2[0]))
hwire(METAL2, top_tracks["VSS"], RES_X, RES_RIGHT + 0.5)
via(RES_RIGHT + 0.5, top_tracks["VSS"])


# Input pairs
# Each device is split into two halves in a cross-coupled quad, rows D X Y D over D Y X D,
# with dummies at the row ends shorted to the tail. Every quad has its own NWell and an ntap
# ring on its tail, with one more strip between the rows for latch-up.
def input_pair(x0, y0, width, length, nets, gate_reach=None):
    tail, drain_x, drain_y, gate_x, gate_y = nets
    device = pcell("pmosHV", w=f"{width}u", l=f"{length}u", ng="1")
    size = length + 0.68
    pitch = size + 1.0
    span = 2.5 + 4 * pitch + 1.5
    height = 13.0 + 2 * width
    lower, upper = y0 + 3.5, y0 + 8.5 + width
    rect(NWELL, x0 - 0.62, y0 - 0.62, x0 + span + 0.62, y0 + height + 0.62)
    rect(THICK_OXIDE, x0 - 0.62, y0 - 0.62, x0 + span + 0.62, y0 + height + 0.62)
    tap_ring("ntap1", x0, y0, x0 + span, y0 + height, middle=lower + width + 2.0)

    # risers in Metal3 over the left dummy join the two rows' tracks of each net
    risers = {net: x0 + 4.5 + 0.8 * n for n, net in enumerate(nets[3:] + nets[:3])}
    tracks = {}
    for row, order, side in ((upper, "DXYD", 1), (lower, "DYXD", -1)):
        edge = row + width if side > 0 else row
        tracks[row] = {tail: row + width * 0.25, drain_x: row + width * 0.5, drain_y: row + width * 0.75,
                       gate_x: edge + 1.2 * side, gate_y: edge + 2.0 * side}
        taps = {net: [] for net in nets}
        taps[tail].append(x0 + 0.5)
        for column, role in enumerate(order):
            left = x0 + 2.5 + column * pitch
            right = left + size
            drawing.gated(device, left, row, width, length, side)
            if role == "D":
                rect(METAL1, left + 0.03, edge - 0.3 * side, left + 0.6, edge + 0.53 * side)
                taps[tail] += [left + 0.15, right - 0.15]
                continue
            gate, drain = (gate_x, drain_x) if role == "X" else (gate_y, drain_y)
            middle = (left + right) / 2
            vwire(METAL1, middle, edge + 0.38 * side, tracks[row][gate])
            taps[gate].append(middle)
            taps[tail].append(left + 0.15)
            taps[drain].append(right - 0.15)

        # run each net's track through the row, with vias down to its devices and up to its riser
        for net in nets:
            xs = taps[net]
            hwire(METAL2, tracks[row][net], min(xs + [risers[net]]), max(xs + [risers[net]]))
            for x in xs:
                via(x, tracks[row][net])
            via(risers[net], tracks[row][net], METAL2, METAL3)

    for net, x in risers.items():
        vwire(METAL3, x, tracks[lower][net], tracks[upper][net])

    # offer the lower gate tracks along the whole row to the wires coming from below
    for net in (gate_x, gate_y):
        hwire(METAL2, tracks[lower][net], risers[net], x0 + span - 2.5)
    if gate_reach is not None:
        hwire(METAL2, tracks[lower][gate_y], risers[gate_y], gate_reach)
    return {net: (risers[net], tracks[lower][net]) for net in nets}


pair2 = input_pair(4.0, 51.0, 4, 10, ("T2", "D2X", "D2Y", "A", "R2T"), gate_reach=X_R2T)
pair1 = input_pair(4.0, 78.0, 18, 36, ("T1", "D1X", "D1Y", "A", "B"))


# Wires between the blocks
X_A1, X_A2 = 64.0, 34.0
hwire(METAL2, BUS_A, NPN_X + NPN_PITCH_X + TRACK_A, X_A1)
hwire(METAL2, BUS_BQ, NPN_X + NPN_PITCH_X + TRACK_BQ, X_BQ)
for x, start, end in ((X_A1, BUS_A, pair1["A"][1]), (X_A2, BUS_A, pair2["A"][1]),
                      (X_B, top_tracks["B"], pair1["B"][1]), (X_BQ, top_tracks["BQ"], BUS_BQ),
                      (X_R2T, top_tracks["R2T"], pair2["R2T"][1])):
    vwire(METAL3, x, start, end)
    via(x, start, METAL2, METAL3)
    via(x, end, METAL2, METAL3)


# Substrate ring and port labels
ring_top = 78.0 + 13.0 + 2 * 18 + 3.5
tap_ring("ptap1", 0.0, 0.0, RES_RIGHT + 1.0, ring_top)
label(METAL1, 0.5, 20.0, "VSS")
label(METAL3, X_A1, 60.0, "A")
label(METAL3, X_B, 60.0, "B")
label(METAL3, X_R2T, 40.0, "R2T")
for pair, nets in ((pair1, ("T1", "D1X", "D1Y")), (pair2, ("T2", "D2X", "D2Y"))):
    for net in nets:
        label(METAL3, *pair[net], net)

drawing.write(OUT)
