# ============================================================================
#  clamps.py    layout of the pad clamps clamp_n and clamp_p
# ============================================================================
import sys
from pathlib import Path

import gdstk

# ----------------------------------------------------------------------------
#  SKY130 layers
# ----------------------------------------------------------------------------
NWELL   = (64, 20)
DIFF    = (65, 20)
TAP     = (65, 44)
POLY    = (66, 20)
POLYRES = (66, 13)
LICON   = (66, 44)
LI      = (67, 20)
MCON    = (67, 44)
MET1    = (68, 20)
MET1TXT = (68, 5)
MET1PIN = (68, 16)
HVI     = (75, 20)
RPM     = (86, 20)
NSDM    = (93, 44)
PSDM    = (94, 20)
NPC     = (95, 20)
HVNTM   = (125, 20)

# ----------------------------------------------------------------------------
#  Devices
# ----------------------------------------------------------------------------
WIDTH        = 10.0                  # every finger, as in the schematic
LENGTHS      = [0.5, 1.0, 1.0, 1.0]  # trigger finger, then three conduction fingers
CONTACT_SIDE = 0.29                  # diffusion from a gate to the next gate or the edge
TIE_WIDTH    = 0.35                  # res_high_po_0p35
TIE_LENGTH   = 8.0
TIE_CONTACT  = 2.0                   # the kit's slotted end contact of high-po resistors

# ----------------------------------------------------------------------------
#  Placement
# ----------------------------------------------------------------------------
GATE_BAR_Y   = 10.4   # poly bar that joins the gates above the diffusion
GATE_BAR_END = 6.0
TIE_X        = 7.0
TIE_TOP      = 11.2
PAD_BUS      = (11.5, 12.0)
RAIL_BUS     = (-2.5, -1.4)
RING         = (-1.0, -2.2, 8.6, 12.6)   # inner edge of the guard ring
RING_WIDTH   = 0.29


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, fixed, low, high, vertical, size=0.17, pitch=0.34):
    """Square cuts in one line, centred in low..high."""
    count = int((high - low - size) / pitch + 1e-9) + 1
    start = round(((low + high) - (count - 1) * pitch - size) / 2 / 0.005) * 0.005
    for index in range(count):
        along = start + index * pitch
        if vertical:
            rect(cell, layer, fixed, along, fixed + size, along + size)
        else:
            rect(cell, layer, along, fixed, along + size, fixed + size)


def column(cell, layer, x0, y0, y1, **spacing):
    cuts(cell, layer, x0, y0, y1, True, **spacing)


def row(cell, layer, y0, x0, x1, **spacing):
    cuts(cell, layer, y0, x0, x1, False, **spacing)


def label(cell, text, layer, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))


def fingers(cell, lengths):
    """Diffusion strip with one rectangular gate per finger, sources at both ends."""
    edges = [0.0]
    for length in lengths:
        edges.append(edges[-1] + CONTACT_SIDE)
        edges.append(edges[-1] + length)
    edges.append(edges[-1] + CONTACT_SIDE)
    rect(cell, DIFF, 0, 0, edges[-1], WIDTH)

    for index in range(len(lengths)):
        rect(cell, POLY, edges[2 * index + 1], -0.3, edges[2 * index + 2], GATE_BAR_Y)
    rect(cell, POLY, edges[1], GATE_BAR_Y, GATE_BAR_END, GATE_BAR_Y + 0.5)

    # source and drain columns, drains up to the pad bus, sources down to the rail
    for index in range(len(lengths) + 1):
        x = edges[2 * index]
        column(cell, LICON, x + 0.06, 0.06, WIDTH - 0.06)
        rect(cell, LI, x + 0.06, 0.075, x + 0.23, WIDTH - 0.075)
        column(cell, MCON, x + 0.06, 0.075, WIDTH - 0.075, pitch=0.36)
        if index % 2:
            rect(cell, MET1, x + 0.03, 0.175, x + 0.26, PAD_BUS[1])
        else:
            rect(cell, MET1, x + 0.03, RAIL_BUS[0], x + 0.26, WIDTH - 0.175)
    return edges[-1]


def gate_tie(cell):
    """res_high_po from the gate bar (top end) to the rail (bottom end)."""
    x0, x1 = TIE_X, TIE_X + TIE_WIDTH
    bottom = TIE_TOP - TIE_LENGTH - 2 * (TIE_CONTACT + 0.08)
    rect(cell, POLY, x0, bottom, x1, TIE_TOP)
    rect(cell, POLYRES, x0, bottom + 0.08 + TIE_CONTACT, x1, TIE_TOP - 0.08 - TIE_CONTACT)
    rect(cell, RPM, x0 - 0.46, bottom - 0.2, x1 + 0.46, TIE_TOP + 0.2)
    rect(cell, PSDM, x0 - 0.11, bottom - 0.11, x1 + 0.11, TIE_TOP + 0.11)
    rect(cell, NPC, x0 - 0.095, bottom - 0.095, x1 + 0.095, TIE_TOP + 0.095)
    for y0 in (bottom + 0.08, TIE_TOP - 0.08 - TIE_CONTACT):
        rect(cell, LICON, x0 + 0.08, y0, x1 - 0.08, y0 + TIE_CONTACT)
        rect(cell, LI, x0, y0 - 0.08, x1, y0 + TIE_CONTACT + 0.08)
        column(cell, MCON, x0 + 0.09, y0, y0 + TIE_CONTACT, pitch=0.36)
        rect(cell, MET1, x0 + 0.05, y0 - 0.05, x1 - 0.05, y0 + TIE_CONTACT + 0.05)

    # bottom end to the rail bus
    rect(cell, MET1, x0 + 0.05, RAIL_BUS[0], x1 - 0.05, bottom + 0.13)

    # gate bar contact, joined to the top end in li
    contact = GATE_BAR_END - 0.335
    rect(cell, LICON, contact, GATE_BAR_Y + 0.165, contact + 0.17, GATE_BAR_Y + 0.335)
    rect(cell, NPC, contact - 0.1, GATE_BAR_Y + 0.065, contact + 0.27, GATE_BAR_Y + 0.435)
    rect(cell, LI, contact - 0.08, GATE_BAR_Y + 0.165, x1, GATE_BAR_Y + 0.335)
    return TIE_TOP - 0.08 - TIE_CONTACT / 2


def guard_ring(cell, implant):
    """Tap ring with li and a contact row on every side, met1 on the bottom side."""
    x0, y0, x1, y1 = RING
    width = RING_WIDTH
    sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
             (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        rect(cell, TAP, sx0, sy0, sx1, sy1)
        rect(cell, implant, sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
    for sx0, sy0, sx1, sy1 in sides[:2]:
        rect(cell, LI, sx0 + 0.06, sy0 + 0.06, sx1 - 0.06, sy1 - 0.06)
        row(cell, LICON, sy0 + 0.06, sx0 + 0.1, sx1 - 0.1)
    for sx0, sy0, sx1, sy1 in sides[2:]:
        rect(cell, LI, sx0 + 0.06, sy0 - width + 0.06, sx1 - 0.06, sy1 + width - 0.06)
        column(cell, LICON, sx0 + 0.06, sy0 + 0.2, sy1 - 0.2)
    row(cell, MCON, y0 - width + 0.06, x0, x1, pitch=0.36)


def clamp(name, device_implant, ring_implant, rail):
    cell = gdstk.Cell(name)
    right = fingers(cell, LENGTHS)
    top_contact = gate_tie(cell)
    guard_ring(cell, ring_implant)

    # implants and thick oxide
    rect(cell, device_implant, -0.125, -0.125, right + 0.125, WIDTH + 0.125)
    x0, y0, x1, y1 = RING
    outer = (x0 - RING_WIDTH, y0 - RING_WIDTH, x1 + RING_WIDTH, y1 + RING_WIDTH)
    if rail == "VSS":
        rect(cell, HVNTM, -0.185, -0.185, right + 0.185, WIDTH + 0.185)
        rect(cell, HVI, outer[0] - 0.185, outer[1] - 0.185, outer[2] + 0.185, outer[3] + 0.185)
    else:
        rect(cell, NWELL, outer[0] - 0.33, outer[1] - 0.33, outer[2] + 0.33, outer[3] + 0.33)
        rect(cell, HVI, outer[0] - 0.33, outer[1] - 0.33, outer[2] + 0.33, outer[3] + 0.33)

    # buses and labels
    rect(cell, MET1, 0, PAD_BUS[0], right, PAD_BUS[1])
    rect(cell, MET1, outer[0], RAIL_BUS[0], outer[2], RAIL_BUS[1])
    rect(cell, MET1PIN, 0, PAD_BUS[0], right, PAD_BUS[1])
    rect(cell, MET1PIN, outer[0], RAIL_BUS[0], outer[2], RAIL_BUS[1])
    label(cell, "PAD", MET1PIN, right / 2, sum(PAD_BUS) / 2)
    label(cell, rail, MET1PIN, right / 2, sum(RAIL_BUS) / 2)
    label(cell, "GATE", MET1TXT, TIE_X + TIE_WIDTH / 2, top_contact)
    return cell


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    out.mkdir(parents=True, exist_ok=True)
    for cell in (clamp("clamp_n", NSDM, PSDM, "VSS"), clamp("clamp_p", PSDM, NSDM, "VDD")):
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        library.add(cell)
        library.write_gds(out / f"{cell.name}.gds")


if __name__ == "__main__":
    main()
