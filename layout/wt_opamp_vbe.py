# wt_opamp_vbe layout
import os
import sys
from collections import namedtuple

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from layout.draw import (METAL1, METAL2, METAL3, NWELL, POLY, THICK_OXIDE, Drawing, pya)  # noqa: E402

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/wt_opamp_vbe.gds"
METAL5, TOP_METAL1 = (67, 0), (126, 0)

drawing = Drawing("wt_opamp_vbe")
top = drawing.top
rect, hwire, vwire, via = drawing.rect, drawing.hwire, drawing.vwire, drawing.via
contacts, label, pcell, place, tap_ring = (drawing.contacts, drawing.label, drawing.pcell, drawing.place,
                                           drawing.tap_ring)

Mos = namedtuple("Mos", "left right middle gate")


def transistor(kind, x, y, width, length, side, inset=0.44, tab=None):
    """One MOS with widened source and drain metal and its gate contacted above (side 1) or below (-1)

    The gate contact runs the whole length, or only 2.5 um at the left or right end (tab).
    """
    place(pcell(kind, w=f"{width}u", l=f"{length}u", ng="1"), x, y)
    right = x + length + 0.68
    edge = y + width if side > 0 else y
    start, end = x + 0.34, right - 0.34
    if tab == "left":
        end = start + 2.5
    elif tab == "right":
        start = end - 2.5
    margin = inset - 0.34 if tab is None else 0.1
    rect(METAL1, x + 0.03, y, x + 0.3, y + width)
    rect(METAL1, right - 0.3, y, right - 0.03, y + width)
    rect(POLY, start, edge, end, edge + 0.75 * side)
    contacts(start + margin + 0.16, edge + 0.38 * side, end - margin - 0.16, edge + 0.38 * side)
    rect(METAL1, start + margin, edge + 0.23 * side, end - margin, edge + 0.53 * side)
    return Mos(x + 0.15, right - 0.15, (start + end) / 2, edge + 0.38 * side)


def tie_gate(device, side, inset=0.44):
    """Join a dummy's gate metal to its left terminal"""
    left = device.left - 0.15
    gate = device.gate
    rect(METAL1, left + 0.03, gate - 0.68 * side, left + inset + 0.16, gate + 0.15 * side)


def resistor(x, y, width, length):
    """Straight rppd lying along x, its body from x to x + length; returns the centres of its heads"""
    cell = pcell("rppd", w=f"{width}u", l=f"{length}u", b="0")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.R90, x + length, y)))
    return (x - 0.28, y + width / 2), (x + length + 0.28, y + width / 2)


def head_via(head, width, towards, upper=METAL2):
    """Metal1 from a resistor head out by 1 um, with vias up to upper there"""
    x, y = head
    reach = x + towards * 0.72
    rect(METAL1, x - 0.15 * towards, y - width / 2 + 0.02, reach + 0.2 * towards, y + width / 2 - 0.02)
    via(reach, y, METAL1, upper)
    return reach


def via_stack(x, y, lower, upper, rows=2):
    place(pcell("via_stack", b_layer=lower, t_layer=upper, vn_columns=rows, vn_rows=rows), x, y)


# Floor plan
# The load quad spans the top, the resistors lie in four rows under it, and the bias row, XMG and
# XMS sit between them. The Miller capacitor stands at the right beside XMS, so CZ and DRV stay
# a few um long, DY runs along the quad's VSS strip, and no VDD wire comes near its plates.
QUAD_X, QUAD_Y = 2.0, 25.0
CAP_X, CAP_Y = 298.45, 2.4
ROW_X, ROW_Y = 216.0, 11.5
XMG_X, XMG_Y = 275.0, 10.3
XMS_X, XMS_Y = 280.0, 11.8
STACK_X = 296.5
WIDTH = CAP_X + 52.6 + 1.5
HEIGHT = QUAD_Y + 29.8 + 2.0


# Load quad
# Each load is two halves of w=8.4u, rows D X Y D over D Y X D, dummies on VSS, in a ptap ring
# with a strip between the rows. Drains and gate contacts face the middle gap, where the risers
# join the rows, so each load has one half in either direction.
def load_quad(x0, y0, width=8.4, length=70):
    size = length + 0.68
    pitch = size + 1.0
    gap = 3.0
    span = 2.5 + 4 * pitch + gap - 1.0 + 1.5
    height = 13.0 + 2 * width
    lower, upper = y0 + 3.5, y0 + 8.5 + width
    rect(THICK_OXIDE, x0 - 0.62, y0 - 0.62, x0 + span + 0.62, y0 + height + 0.62)
    tap_ring("ptap1", x0, y0, x0 + span, y0 + height, middle=lower + width + 2.0)

    # place both rows and collect the taps of each net's track
    columns = [x0 + 2.5 + column * pitch + (gap - 1.0) * (column > 1) for column in range(4)]
    middle = columns[1] + size + gap / 2
    risers = {"DX": middle - 0.5, "DY": middle + 0.5}
    tracks = {}
    for row, order, side in ((upper, "DXYD", 1), (lower, "DYXD", -1)):
        edge = row + width if side > 0 else row
        tracks[row] = {"VSS": row + width * 0.25, "DX": row + width * 0.5, "DY": row + width * 0.75,
                       "gate": edge + 1.2 * side}
        taps = {"VSS": [x0 + 0.5, x0 + span - 0.5], "DX": [risers["DX"]], "DY": [risers["DY"]],
                "gate": [risers["DX"]]}
        for column, (left, role) in enumerate(zip(columns, order)):
            inner = "right" if column < 2 else "left"
            tab = "left" if role == "D" else inner
            device = transistor("nmosHV", left, row, width, length, side, tab=tab)
            if role == "D":
                tie_gate(device, side)
                taps["VSS"] += [device.left, device.right]
                continue
            source, drain = (device.left, device.right) if inner == "right" else (device.right, device.left)
            vwire(METAL1, device.middle, device.gate, tracks[row]["gate"])
            taps["gate"].append(device.middle)
            taps["VSS"].append(source)
            taps["D" + role].append(drain)

        # run each track through the row with vias down to its devices
        for net, xs in taps.items():
            hwire(METAL2, tracks[row][net], min(xs), max(xs))
            for x in xs:
                if x not in risers.values():
                    via(x, tracks[row][net])

    # join the rows of DX, drains and gates, and of DY in Metal3
    vwire(METAL3, risers["DX"], tracks[lower]["gate"], tracks[upper]["gate"])
    for row in (lower, upper):
        for net in ("DX", "gate"):
            via(risers["DX"], tracks[row][net], METAL2, METAL3)
    vwire(METAL3, risers["DY"], tracks[lower]["DY"], tracks[upper]["DY"])
    for row in (lower, upper):
        via(risers["DY"], tracks[row]["DY"], METAL2, METAL3)
    return risers, height


risers, QUAD_HEIGHT = load_quad(QUAD_X, QUAD_Y)


# Bias row
# XMD, then D P T P P T P D, so the tail units XMT1, XMT2 and the second-stage units XMP1 to XMP4
# share one centre. DRV leaves the well in Metal3 at once, because any wire over the well couples
# to VDD.
ROW_SPAN, ROW_HEIGHT = 56.12, 11.2
UNIT_Y = ROW_Y + 2.5
VBP_Y, T_Y = UNIT_Y + 3.3, UNIT_Y + 4.1
OUT_Y, SD_Y = UNIT_Y - 0.8, UNIT_Y + 5.0
DRV_Y = ROW_Y + ROW_HEIGHT + 1.45
rect(NWELL, ROW_X - 0.62, ROW_Y - 0.62, ROW_X + ROW_SPAN + 0.62, ROW_Y + ROW_HEIGHT + 0.62)
rect(THICK_OXIDE, ROW_X - 0.62, ROW_Y - 0.62, ROW_X + ROW_SPAN + 0.62, ROW_Y + ROW_HEIGHT + 0.62)
tap_ring("ntap1", ROW_X, ROW_Y, ROW_X + ROW_SPAN, ROW_Y + ROW_HEIGHT)
strap_bottom = ROW_Y + 0.5

# join XMD's gate to its drain on OUT
xmd = transistor("pmosHV", ROW_X + 2.5, UNIT_Y, 6, 5, 1, inset=0.6)
rect(METAL1, xmd.right - 0.61, xmd.gate - 0.68, xmd.right + 0.12, xmd.gate + 0.15)
vwire(METAL1, xmd.right, OUT_Y, UNIT_Y)
via(xmd.right, OUT_Y)
via(xmd.left, SD_Y)

# place the units, sources strapped down to the ring
taps = {"T": [], "DRV": [], "VBP": []}
for k, role in enumerate("DPTPPTPD"):
    unit = transistor("pmosHV", ROW_X + 2.5 + 6.68 + 5.68 * k, UNIT_Y, 2, 4, 1, inset=0.6)
    rect(METAL1, unit.left - 0.12, strap_bottom, unit.left + 0.15, UNIT_Y)
    if role == "D":
        tie_gate(unit, 1, inset=0.6)
        rect(METAL1, unit.right - 0.12, strap_bottom, unit.right + 0.12, UNIT_Y)
        continue
    if role == "T":
        vwire(METAL1, unit.right, UNIT_Y + 2, T_Y)
        via(unit.right, T_Y)
        taps["T"].append(unit.right)
    else:
        via(unit.right, UNIT_Y + 1.0, METAL1, METAL3)
        vwire(METAL3, unit.right, UNIT_Y + 1.0, DRV_Y)
        taps["DRV"].append(unit.right)
    vwire(METAL1, unit.middle, unit.gate, VBP_Y)
    via(unit.middle, VBP_Y)
    taps["VBP"].append(unit.middle)
hwire(METAL2, T_Y, min(taps["T"]), max(taps["T"]))
hwire(METAL2, VBP_Y, min(taps["VBP"]), max(taps["VBP"]))


# Second stage and gate-line transconductor
xmg = transistor("nmosHV", XMG_X, XMG_Y, 8, 2, 1)
xms = transistor("nmosHV", XMS_X, XMS_Y, 9.6, 10, 1, inset=0.8)
rect(THICK_OXIDE, XMG_X - 0.62, XMG_Y - 0.62, XMS_X + 10.68 + 0.62, XMS_Y + 9.6 + 0.75 + 0.62)

# run DRV from the units to XMG's gate and XMS's drain
hwire(METAL3, DRV_Y, min(taps["DRV"]), xms.left)
vwire(METAL1, xmg.middle, xmg.gate, DRV_Y)
via(xmg.middle, DRV_Y, METAL1, METAL3)
vwire(METAL3, xms.left, XMS_Y + 7.0, DRV_Y)
via(xms.left, XMS_Y + 7.0, METAL1, METAL3)

# run OUT under the units from XMD's drain to XMG's drain
hwire(METAL2, OUT_Y, xmd.right, xmg.left)
via(xmg.left, OUT_Y)

# strap XMS's source up to the quad's ring
rect(METAL1, xms.right - 0.12, XMS_Y + 9.6, xms.right + 0.12, QUAD_Y + 0.5)

# run DY along the quad's middle strip, clear of the load gates, and down to XMS's gate
DY_RUN_Y = QUAD_Y + 14.4
via(risers["DY"], DY_RUN_Y, METAL2, METAL3)
hwire(METAL2, DY_RUN_Y, risers["DY"], STACK_X)
vwire(METAL3, xms.middle, xms.gate, DY_RUN_Y)
via(xms.middle, xms.gate, METAL1, METAL3)
via(xms.middle, DY_RUN_Y, METAL2, METAL3)


# Resistors
# Each pair of halves is folded once, so both its ends sit at the right under the devices.
ZERO_RIGHT = xms.left - 1.0
rz1 = resistor(ZERO_RIGHT - 230, 2.5, 1, 230)
rz2 = resistor(ZERO_RIGHT - 230, 4.7, 1, 230)
rg2 = resistor(xms.right - 1.0 - 212, 6.9, 0.5, 212)
rg1 = resistor(xmg.right - 1.0 - 212, 8.6, 0.5, 212)

# join XRZ1 and XRZ2 on CM
rect(METAL1, rz1[0][0] - 0.15, rz1[0][1] - 0.48, rz1[0][0] + 0.15, rz2[0][1] + 0.48)

# join XRG1 and XRG2 on GM
gm_lower = head_via(rg2[0], 0.5, -1)
gm_upper = head_via(rg1[0], 0.5, -1)
hwire(METAL2, rg2[0][1], gm_upper, gm_lower)
vwire(METAL2, gm_upper, rg2[0][1], rg1[0][1])

# take DRV up to XMS's drain
x = head_via(rz2[1], 1, 1, METAL3)
vwire(METAL3, x, rz2[1][1], XMS_Y + 7.0)

# take GS up to XMG's source and VSS up to XMS's source
x = head_via(rg1[1], 0.5, 1, METAL3)
vwire(METAL3, x, rg1[1][1], XMG_Y + 0.4)
via(x, XMG_Y + 0.4, METAL1, METAL3)
x = head_via(rg2[1], 0.5, 1, METAL3)
vwire(METAL3, x, rg2[1][1], XMS_Y + 0.4)
via(x, XMS_Y + 0.4, METAL1, METAL3)

# tie XRD to the row's ring and run SD back to XMD's source
rd = resistor(ROW_X - 2.5 - 64, SD_Y - 2.0, 0.5, 64)
rect(METAL1, rd[1][0] - 0.15, rd[1][1] - 0.23, ROW_X + 0.5, rd[1][1] + 0.23)
x = head_via(rd[0], 0.5, -1)
vwire(METAL2, x, rd[0][1], SD_Y)
hwire(METAL2, SD_Y, x, xmd.left)


# Miller capacitor, DY on the top plate and CZ on the bottom plate
place(pcell("cmim", w="52u", l="52u"), CAP_X, CAP_Y)

# bring DY up to TopMetal1 and CZ up to Metal5 beside the plates
via(STACK_X, DY_RUN_Y, METAL2, METAL3)
via_stack(STACK_X, DY_RUN_Y, "Metal3", "TopMetal1")
rect(TOP_METAL1, STACK_X, DY_RUN_Y - 0.82, CAP_X + 1.0, DY_RUN_Y + 0.82)
rect(METAL1, rz1[1][0] - 0.15, rz1[1][1] - 0.48, STACK_X + 0.35, rz1[1][1] + 0.48)
via_stack(STACK_X, rz1[1][1], "Metal1", "Metal5")
rect(METAL5, STACK_X - 0.35, rz1[1][1] - 0.35, CAP_X, rz1[1][1] + 0.35)


# Substrate ring and labels
tap_ring("ptap1", 0.0, 0.0, WIDTH, HEIGHT)

# tie the quad's ring to it
for y in (QUAD_Y + 5.0, QUAD_Y + 20.0):
    rect(METAL1, 0.3, y, QUAD_X + 0.7, y + 1.0)
for x in (60.0, 230.0):
    rect(METAL1, x, QUAD_Y + QUAD_HEIGHT - 0.7, x + 1.0, HEIGHT - 0.3)

# label the ports and inner nets
label(METAL1, 0.5, 12.0, "VSS")
label(METAL1, ROW_X + 0.5, ROW_Y + 5.0, "VDD")
label(METAL2, taps["VBP"][1], VBP_Y, "VBP")
label(METAL2, (taps["T"][0] + taps["T"][1]) / 2, T_Y, "T")
label(METAL3, risers["DX"], QUAD_Y + 12.0, "DX")
label(METAL3, risers["DY"], QUAD_Y + 12.0, "DY")
label(METAL2, xmg.left - 3.0, OUT_Y, "OUT")
label(METAL3, xmg.left - 1.5, DRV_Y, "DRV")
label(METAL1, ZERO_RIGHT + 8.0, rz1[1][1], "CZ")
label(METAL1, rz1[0][0], (rz1[0][1] + rz2[0][1]) / 2, "CM")
label(METAL3, xmg.right, XMG_Y - 0.8, "GS")
label(METAL2, (gm_upper + gm_lower) / 2, rg2[0][1], "GM")
label(METAL2, (xmd.left + ROW_X - 2.0) / 2, SD_Y, "SD")

drawing.write(OUT)
