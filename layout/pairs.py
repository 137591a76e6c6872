# ============================================================================
#  pairs.py    common-centroid input pairs in gdstk
# ============================================================================
import pathlib
import sys

import gdstk

# ----------------------------------------------------------------------------
#  Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------
NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)
NPC   = (95, 20)
LVTN  = (125, 44)
MET1_TEXT = (68, 5)
MET2_TEXT = (69, 5)

# ----------------------------------------------------------------------------
#  Dimensions (um)
# ----------------------------------------------------------------------------
LENGTH       = 0.5     # gate length of every finger
INNER        = 0.37    # shared source or drain between two gates
POLY_TO_DIFF = 0.075
END          = INNER - POLY_TO_DIFF   # end of a strip, so the dummy poly keeps the pitch
PITCH        = LENGTH + INNER
CUT          = 0.17    # licon and mcon
VIA          = 0.15
STRIP        = 0.32    # met1 strips, wide enough for a via1 on any side
LONE_STRIP   = 1.12    # lone DRAIN_B strip of ABBA, trimmed on extracted capacitance
BUS          = 0.4     # met2 buses
BUS_PITCH    = 0.8
RING         = 0.41    # guard ring tap, li and met1
RING_GAP     = 0.6     # from the pair to the inner edge of the ring


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def cut_line(cell, layer, fixed, low, high, size, space, vertical):
    """Cuts centred on the line at fixed, spread evenly between low and high."""
    count = int((high - low - size) // (size + space)) + 1
    pitch = size + space
    start = (low + high) / 2 - (count - 1) * pitch / 2
    centres = [snap(start + index * pitch) for index in range(count)]
    for along in centres:
        x, y = (snap(fixed), along) if vertical else (along, snap(fixed))
        rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    return centres


def cut_column(cell, layer, x, y0, y1, size, space):
    return cut_line(cell, layer, x, y0, y1, size, space, vertical=True)


def cut_row(cell, layer, y, x0, x1, size, space):
    cut_line(cell, layer, y, x0, x1, size, space, vertical=False)


def via1(cell, x, y):
    x, y = snap(x), snap(y)
    rect(cell, VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


# ----------------------------------------------------------------------------
#  One pair
# ----------------------------------------------------------------------------
def draw_pair(name, width, groups, pmos):
    """One row of fingers, with a poly dummy before, between and after the groups.

    Each group is a string of A and B drawn in one diffusion strip, where the
    fingers abut on shared sources. The dummies keep the gate pitch and are
    tied to the well or substrate net through the guard ring.
    """
    cell = gdstk.Cell(name)
    body = "VDD" if pmos else "VSS"
    gate_net = {"A": "INP", "B": "INN"}
    drain_net = {"A": "DRAIN_A", "B": "DRAIN_B"}

    # slots along x
    slots = ["D"]
    for group in groups:
        slots += list(group) + ["D"]
    gate_x = [index * PITCH for index in range(len(slots))]

    # fixed heights
    contact_low = width + 0.30
    poly_top = contact_low + CUT + 0.08
    gate_bus_y = {"INP": width + 1.3, "INN": width + 1.3 + BUS_PITCH}
    strip_bus_y = {"DRAIN_A": -1.0, "TAIL": -1.0 - BUS_PITCH, "DRAIN_B": -1.0 - 2 * BUS_PITCH}

    # diffusion, one strip a group
    strips = []        # (x0, x1, net, kind) of each source or drain
    slot = 1
    for group in groups:
        first, last = slot, slot + len(group) - 1
        x0 = gate_x[first] - END
        x1 = gate_x[last] + LENGTH + END
        rect(cell, DIFF, x0, 0, x1, width)
        for index in range(len(group) + 1):
            if index == 0:
                left, right = x0, gate_x[first]
            elif index == len(group):
                left, right = gate_x[last] + LENGTH, x1
            else:
                left, right = gate_x[first + index - 1] + LENGTH, gate_x[first + index]
            if index % 2:
                net = "TAIL"
            else:
                owners = set(group[max(index - 1, 0):index + 1])
                assert len(owners) == 1, f"{name}: drain shared by A and B in {group}"
                net = drain_net[owners.pop()]
            kind = "left" if index == 0 else "right" if index == len(group) else "inner"
            strips.append((left, right, net, kind))
        slot = last + 2
    diff_left = gate_x[1] - END
    diff_right = gate_x[-2] + LENGTH + END

    # gates and dummies, contacted on top
    for x, kind in zip(gate_x, slots):
        rect(cell, POLY, x, -0.2, x + LENGTH, poly_top)
        centre = x + LENGTH / 2
        rect(cell, LICON, centre - CUT / 2, contact_low, centre + CUT / 2, contact_low + CUT)
        rect(cell, LI, centre - CUT / 2 - 0.08, contact_low - 0.08,
             centre + CUT / 2 + 0.08, contact_low + CUT + 0.08)
        rect(cell, MCON, centre - CUT / 2, contact_low, centre + CUT / 2, contact_low + CUT)
        if kind == "D":
            top = gate_bus_y["INN"] + BUS / 2 + RING_GAP + RING / 2
        else:
            top = gate_bus_y[gate_net[kind]] + VIA / 2 + 0.085
            via1(cell, centre, gate_bus_y[gate_net[kind]])
        rect(cell, MET1, centre - STRIP / 2, contact_low - 0.06, centre + STRIP / 2, top)
    rect(cell, NPC, gate_x[0] + LENGTH / 2 - CUT / 2 - 0.1, contact_low - 0.1,
         gate_x[-1] + LENGTH / 2 + CUT / 2 + 0.1, contact_low + CUT + 0.1)

    # sources and drains down to their buses
    # Every drain strip runs down to the lower drain bus, and a drain with
    # fewer strips gets a wider one, so that both drains extract to the same
    # capacitance.
    counts = {net: sum(1 for strip in strips if strip[2] == net) for net in drain_net.values()}
    for left, right, net, kind in strips:
        wide = LONE_STRIP if counts.get(net, 99) < max(counts.values()) else STRIP
        if kind == "left":
            centre = right - 0.065 - CUT / 2
        elif kind == "right":
            centre = left + 0.065 + CUT / 2
        else:
            centre = (left + right) / 2
        cuts = cut_column(cell, LICON, centre, 0.06, width - 0.06, CUT, CUT)
        rect(cell, LI, centre - CUT / 2, cuts[0] - CUT / 2 - 0.08, centre + CUT / 2, cuts[-1] + CUT / 2 + 0.08)
        cut_column(cell, MCON, centre, 0.1, width - 0.1, CUT, 0.19)
        bus_y = strip_bus_y[net]
        bottom = min(bus_y, strip_bus_y["DRAIN_B"]) - VIA / 2 - 0.085
        rect(cell, MET1, centre - wide / 2, bottom, centre + wide / 2, width - 0.03)
        via1(cell, centre, bus_y)

    # guard ring
    ring_x0 = gate_x[0] - RING_GAP - RING
    ring_x1 = gate_x[-1] + LENGTH + RING_GAP + RING
    ring_y0 = strip_bus_y["DRAIN_B"] - BUS / 2 - RING_GAP - RING
    ring_y1 = gate_bus_y["INN"] + BUS / 2 + RING_GAP + RING
    sides = [(ring_x0, ring_y0, ring_x1, ring_y0 + RING), (ring_x0, ring_y1 - RING, ring_x1, ring_y1),
             (ring_x0, ring_y0, ring_x0 + RING, ring_y1), (ring_x1 - RING, ring_y0, ring_x1, ring_y1)]
    for layer in (TAP, LI, MET1):
        for side in sides:
            rect(cell, layer, *side)
    for y in (ring_y0 + RING / 2, ring_y1 - RING / 2):
        cut_row(cell, LICON, y, ring_x0 + 0.12, ring_x1 - 0.12, CUT, CUT)
        cut_row(cell, MCON, y, ring_x0 + 0.12, ring_x1 - 0.12, CUT, 0.19)
    for x in (ring_x0 + RING / 2, ring_x1 - RING / 2):
        cut_column(cell, LICON, x, ring_y0 + RING + 0.17, ring_y1 - RING - 0.17, CUT, CUT)
        cut_column(cell, MCON, x, ring_y0 + RING + 0.19, ring_y1 - RING - 0.19, CUT, 0.19)
    tap_implant = NSDM if pmos else PSDM
    rect(cell, tap_implant, ring_x0 - 0.125, ring_y0 - 0.125, ring_x1 + 0.125, ring_y0 + RING + 0.125)
    rect(cell, tap_implant, ring_x0 - 0.125, ring_y1 - RING - 0.125, ring_x1 + 0.125, ring_y1 + 0.125)
    rect(cell, tap_implant, ring_x0 - 0.125, ring_y0 - 0.125, ring_x0 + RING + 0.125, ring_y1 + 0.125)
    rect(cell, tap_implant, ring_x1 - RING - 0.125, ring_y0 - 0.125, ring_x1 + 0.125, ring_y1 + 0.125)

    # implants and well
    rect(cell, PSDM if pmos else NSDM, diff_left - 0.125, -0.125, diff_right + 0.125, width + 0.125)
    rect(cell, LVTN, gate_x[0] - 0.18, -0.38, gate_x[-1] + LENGTH + 0.18, poly_top + 0.18)
    if pmos:
        rect(cell, NWELL, ring_x0 - 0.18, ring_y0 - 0.18, ring_x1 + 0.18, ring_y1 + 0.18)

    # buses, equal length and out to the cell edge on both sides
    for net, y in list(gate_bus_y.items()) + list(strip_bus_y.items()):
        rect(cell, MET2, ring_x0, y - BUS / 2, ring_x1, y + BUS / 2)
        label(cell, MET2_TEXT, net, ring_x0 + 0.2, y)
    label(cell, MET1_TEXT, body, ring_x0 + RING / 2, (ring_y0 + ring_y1) / 2)
    return cell


def main():
    folder = pathlib.Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)

    # pair_n: 5/0.5 fingers, ABBA
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(draw_pair("pair_n", 5.0, ["ABBA"], pmos=False))
    library.write_gds(folder / "pair_n.gds")

    # pair_p: 20/0.5 fingers, ABBA BAAB with a dummy between the halves
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(draw_pair("pair_p", 20.0, ["ABBA", "BAAB"], pmos=True))
    library.write_gds(folder / "pair_p.gds")


if __name__ == "__main__":
    main()
