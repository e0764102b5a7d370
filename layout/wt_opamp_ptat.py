# wt_opamp_ptat layout
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout.draw import METAL1, METAL2, METAL3, NWELL, THICK_OXIDE, Drawing  # noqa: E402

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/wt_opamp_ptat.gds"

drawing = Drawing("wt_opamp_ptat")
rect, hwire, vwire, via = drawing.rect, drawing.hwire, drawing.vwire, drawing.via
contacts, label, pcell, place, tap_ring = (drawing.contacts, drawing.label, drawing.pcell, drawing.place,
                                           drawing.tap_ring)


def gate_to(left, right, edge, side, track):
    """Metal1 from the middle of the gate contacts to a Metal2 track, and a via there"""
    middle = (left + right) / 2
    vwire(METAL1, middle, edge + 0.38 * side, track)
    via(middle, track)
    return middle


def drop(x, reach, track):
    """Metal1 from a source or drain strip at height reach to a Metal2 track, and a via there"""
    vwire(METAL1, x, reach, track)
    via(x, track)


# Floor plan
# The load quad fills the bottom. Above it sit the three parts of XMS and, to their right,
# the PMOS devices in their own well and ntap ring.
QUAD_X, QUAD_Y = 2.0, 2.0
LOAD_W, LOAD_L = 8.4, 70.0
LOAD_PITCH = LOAD_L + 1.68
QUAD_SPAN = 2.5 + 4 * LOAD_PITCH + 1.5
QUAD_HEIGHT = 13.0 + 2 * LOAD_W
DRIVER_X, DRIVER_Y = 3.5, QUAD_Y + QUAD_HEIGHT + 2.7
DRIVER_W, DRIVER_L, DRIVER_PARTS = 33.6, 60.0, 3
DRIVER_PITCH = DRIVER_L + 1.68
WIDTH = QUAD_X + QUAD_SPAN + 2.0
HEIGHT = DRIVER_Y + DRIVER_W + 3.5
PMOS_X, PMOS_Y = DRIVER_X + DRIVER_PARTS * DRIVER_PITCH + 3.0, DRIVER_Y + 1.0
UNIT_W, UNIT_L = 2.0, 4.0
UNIT_PITCH = UNIT_L + 1.68
DIODE_W, DIODE_L = 24.0, 20.0
ROW_X = PMOS_X + 2.5 + DIODE_L + 0.68 + 2.5
ROW_Y = PMOS_Y + 3.5
PMOS_SPAN = ROW_X - PMOS_X + 8 * UNIT_PITCH - 1.0 + 2.5
PMOS_HEIGHT = 3.5 + DIODE_W + 3.5

# set the tracks between the groups
Y_DY = DRIVER_Y - 1.2
Y_OUT = ROW_Y - 1.0
Y_T = ROW_Y - 1.8
Y_VBP = ROW_Y + UNIT_W + 1.2
Y_VSS = DRIVER_Y + 0.75 * DRIVER_W
X_DX, X_DY = QUAD_X + 4.5, QUAD_X + 5.3

# cover every device in thick gate oxide
rect(THICK_OXIDE, 1.5, 1.5, WIDTH - 1.5, HEIGHT - 1.5)


# Mirror load quad
# XMLX and XMLY are each split into two halves in a cross-coupled quad, rows D X Y D over
# D Y X D, with dummies at the row ends on VSS. Every gate is on DX.
load = pcell("nmosHV", w=f"{LOAD_W}u", l=f"{LOAD_L}u", ng="1")
lower = QUAD_Y + 3.5
upper = QUAD_Y + 8.5 + LOAD_W

# place the ring with a strip between the rows
tap_ring("ptap1", QUAD_X, QUAD_Y, QUAD_X + QUAD_SPAN, QUAD_Y + QUAD_HEIGHT, middle=lower + LOAD_W + 2.0)
dx_tracks = []
for row, order, side in ((upper, "DXYD", 1), (lower, "DYXD", -1)):
    edge = row + LOAD_W if side > 0 else row
    tracks = {"VSS": row + LOAD_W * 0.25, "DX": row + LOAD_W * 0.5, "DY": row + LOAD_W * 0.75}
    gate_track = edge + 1.2 * side
    gates = []

    # Run the VSS tracks on to the outer ring, because LVS fails a ring that reaches VSS
    # only through the substrate.
    taps = {"VSS": [0.5, QUAD_X + 0.5], "DX": [], "DY": []}
    for column, role in enumerate(order):
        source, drain, _ = drawing.gated(load, QUAD_X + 2.5 + column * LOAD_PITCH, row, LOAD_W, LOAD_L, side)
        if role == "D":
            # strap the dummy's gate to its source
            rect(METAL1, source - 0.12, edge - 0.3 * side, source + 0.45, edge + 0.53 * side)
            taps["VSS"] += [source, drain]
            continue
        gates.append(gate_to(source, drain, edge, side, gate_track))
        taps["VSS"].append(source)
        taps["DX" if role == "X" else "DY"].append(drain)

    # run each net's track through the row, with vias down to its devices and up to its riser
    for net, xs in taps.items():
        ends = xs + ([X_DX] if net == "DX" else [X_DY] if net == "DY" else [])
        hwire(METAL2, tracks[net], min(ends), max(ends))
        for x in xs:
            via(x, tracks[net])
    via(X_DX, tracks["DX"], METAL2, METAL3)
    via(X_DY, tracks["DY"], METAL2, METAL3)
    hwire(METAL2, gate_track, X_DX, max(gates))
    via(X_DX, gate_track, METAL2, METAL3)
    dx_tracks.append(gate_track)
    if side < 0:
        dy_bottom = tracks["DY"]

# risers over the left dummies, DY on up to the gate track of XMS
vwire(METAL3, X_DX, min(dx_tracks), max(dx_tracks))
vwire(METAL3, X_DY, dy_bottom, Y_DY)
via(X_DY, Y_DY, METAL2, METAL3)


# Transconductor
# XMS is drawn as three equal parts side by side, each with its gate contacted along the
# edge that faces the quad.
driver = pcell("nmosHV", w=f"{DRIVER_W}u", l=f"{DRIVER_L}u", ng="1")
sources, drains, gates = [], [], []
# place the parts, with vias on the VSS and OUT tracks
for part in range(DRIVER_PARTS):
    source, drain, edge = drawing.gated(driver, DRIVER_X + part * DRIVER_PITCH, DRIVER_Y, DRIVER_W, DRIVER_L, -1)
    gates.append(gate_to(source, drain, edge, -1, Y_DY))
    sources.append(source)
    drains.append(drain)
    via(source, Y_VSS)
    via(drain, Y_OUT)

# join the gates to the DY riser and the sources to the outer ring
hwire(METAL2, Y_DY, X_DY, max(gates))
hwire(METAL2, Y_VSS, 0.5, max(sources))
via(0.5, Y_VSS)


# PMOS group
# The gate-line diode XMD sits on the left. The six VBP units are a matched row, D F T F F T F D,
# so the tail and feed units share one centre.
# place the well and its ntap ring
rect(NWELL, PMOS_X - 0.62, PMOS_Y - 0.62, PMOS_X + PMOS_SPAN + 0.62, PMOS_Y + PMOS_HEIGHT + 0.62)
tap_ring("ntap1", PMOS_X, PMOS_Y, PMOS_X + PMOS_SPAN, PMOS_Y + PMOS_HEIGHT)
ring_metal = PMOS_Y + 0.5

# diode with its gate strapped to the drain on top, source down to the ring
diode = pcell("pmosHV", w=f"{DIODE_W}u", l=f"{DIODE_L}u", ng="1")
source, drain, edge = drawing.gated(diode, PMOS_X + 2.5, ROW_Y, DIODE_W, DIODE_L, 1)
rect(METAL1, drain - 0.45, edge - 0.3, drain + 0.12, edge + 0.53)
vwire(METAL1, source, ROW_Y, ring_metal)
drop(drain, ROW_Y, Y_OUT)
out_taps = [drain]

# bias row, gates on VBP above, drains down to the OUT and T tracks, sources to the ring
unit = pcell("pmosHV", w=f"{UNIT_W}u", l=f"{UNIT_L}u", ng="1")
t_taps, vbp_gates = [], []
for column, role in enumerate("DFTFFTFD"):
    source, drain, edge = drawing.gated(unit, ROW_X + column * UNIT_PITCH, ROW_Y, UNIT_W, UNIT_L, 1)
    vwire(METAL1, source, ROW_Y, ring_metal)
    if role == "D":
        # strap the dummy's gate to its source and take its drain to the ring
        rect(METAL1, source - 0.12, edge - 0.3, source + 0.45, edge + 0.53)
        vwire(METAL1, drain, ROW_Y, ring_metal)
        continue
    vbp_gates.append(gate_to(source, drain, edge, 1, Y_VBP))
    if role == "T":
        drop(drain, ROW_Y, Y_T)
        t_taps.append(drain)
    else:
        drop(drain, ROW_Y, Y_OUT)
        out_taps.append(drain)

# join the row's tracks, OUT on to the drains of XMS
hwire(METAL2, Y_VBP, min(vbp_gates), max(vbp_gates))
hwire(METAL2, Y_T, min(t_taps), max(t_taps))
hwire(METAL2, Y_OUT, min(drains), max(out_taps))


# Substrate ring and port labels
tap_ring("ptap1", 0.0, 0.0, WIDTH, HEIGHT)

# label every port on its metal
label(METAL1, 0.5, 20.0, "VSS")
label(METAL1, PMOS_X + 0.5, PMOS_Y + PMOS_HEIGHT / 2, "VDD")
label(METAL2, max(vbp_gates), Y_VBP, "VBP")
label(METAL2, max(t_taps), Y_T, "T")
label(METAL2, PMOS_X - 1.5, Y_OUT, "OUT")
label(METAL3, X_DX, lower + LOAD_W + 2.5, "DX")
label(METAL3, X_DY, lower + LOAD_W + 2.5, "DY")

drawing.write(OUT)
