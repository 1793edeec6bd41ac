# Ebecal unit array layout
import pathlib
import sys

import gdstk

GRID = 0.005
LAYER = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "substrate": (64, 59)}

# Stacks from left to right: U<n> unit, R reference, D dummy.
# The reference takes the centre and every third slot out from it, so its centroid is the
# array's centre. Units stand in mirrored pairs in the switching order (8 and 6, 9 and 5, and so
# on), so a linear gradient cancels as each pair completes. Unit 7, which switches first, sits
# one slot right of the centre, mirrored by a dummy stack.
COLUMNS = ["D",
           "R", "U0", "U1", "R", "U2", "U3", "R", "U4", "U5", "R", "U6", "D",
           "R",
           "U7", "U8", "R", "U9", "U10", "R", "U11", "U12", "R", "U13", "U14", "R",
           "D"]
PITCH = 12.0

# contact and finger rules (um)
LICON = 0.17
LICON_PITCH = 0.34
MCON = 0.17
MCON_PITCH = 0.36
VIA = 0.15
VIA_PITCH = 0.32
VIA2 = 0.2               # via2 and via3
VIA2_PITCH = 0.4
TAP_PITCH = 5.1          # tap contacts; the rows carry no current, and each cut is a node of the RC extraction
GATE_GAP = 0.08          # licon to gate
END_DIFF = 0.31          # diffusion from the end gate to the outer edge
STRIP_M1 = 0.29          # met1 over a source or drain, wide enough to enclose a via
ENDCAP = 0.13
IMPLANT = 0.125
BAR = 0.33               # poly bar and li1 pad height
BAR_GAP = 0.3            # diffusion edge to poly bar

# rows (um, bottom of diffusion or tap)
TAP_BOTTOM = 0.0
DUMMY_BOTTOM = 1.5
M1_ROW = 10.5
TAP_MID = 19.0
M2_ROW = 20.6
TAP_CASC = 29.1
SWITCH_ROW = 30.2
DUMMY_TOP = 39.3
TAP_TOP = 48.4
TOP = 49.5
TAP_HEIGHT = 0.53
W = 8.0                  # every finger is 8 um wide

# Wiring that carries DC current, against the kit's average-current limits at 90 C (met1 and met2
# 2.8 mA/um, met3 and met4 6.8 mA/um, via1 0.29 mA, via2 and via3 0.48 mA) and its sheet
# resistance (met1 and met2 0.125 ohm/sq, met3 and met4 0.047, a via1 4.5 ohm, a via2 or via3
# 3.41). A unit is 250 uA, and the 24 live stacks return 6.0 mA.
#
# vssa, the source return. Each stack's source strip drops through 10 via1 (25 uA each, 9%), a met2
# pad and 19 via2 (13 uA, 3%) onto a met3 band 18.4 um tall, and 19 via3 (3%) tie the band to a
# met4 plane over the whole array: 0.16 mV from strip to band, the same in every stack. The pin is
# the plane's bottom edge, labelled at its centre. The band and the plane carry the 6.0 mA along
# the array in parallel, 3.0 mA each side of the pin (at most 0.16 and 0.06 mA/um, 2% and 1%). In the
# array_rail testbench at tt the stacks' source contacts sit 0.11 to 0.20 mV above the pin, against
# 0.43 LSB of unit current a millivolt. The extraction puts 12 ohm of source diffusion between each
# device's terminal and its contacts, another 2.9 mV that is the same in every stack.
#
# outp and outn. met3 tracks 2 um wide over the switches carry up to 3.75 mA at the pin
# (1.9 mA/um, 28%), 7.6 ohm end to end, 14 mV from the pin to the far unit with every unit on one
# output. Each switch drain lands through one via1 and one via2 (125 uA, 43% and 26%).
#
# nref. A met3 track 2.5 um wide over the cascodes carries 2.25 mA at the pin (0.9 mA/um, 13%),
# 7 mV from the pin to the far reference stack. Each cascode drain lands through one via1 and one
# via2 (63 uA, 22% and 13%).
#
# A unit's own path. The source's drain rises on its 0.29 um met1 strip (0.86 mA/um, 31%), the
# cascode's five source strips are joined on a 0.5 um met2 track (its middle via1 passes 190 uA,
# 65%), and the drains reach the switches over casc_low, a 0.3 um met1 riser (0.83 mA/um, 30%)
# with two via1 at each end (125 uA, 43%), and casc_high. bus_u carries one unit at a time
# (0.25 mA/um on 1 um of met2). The gate lines and the tap rows carry no DC current.

# met2 tracks across the array (bottom, top)
TRACK = {
    "vgate": (M1_ROW - 0.715, M1_ROW - 0.215),
    "vcas": (M2_ROW - 0.715, M2_ROW - 0.215),
    "src": (M2_ROW + 0.6, M2_ROW + 1.1),
    "casc_low": (M2_ROW + 2.0, M2_ROW + 2.7),
    "casc_high": (SWITCH_ROW + 0.4, SWITCH_ROW + 1.1),
    "bus_u": (SWITCH_ROW + 6.3, SWITCH_ROW + 7.3),
}

# met3 tracks across the array (bottom, top), and the heights of the via1 and via2 that land each
# drain on them
TRACK3 = {
    "nref": (M2_ROW + 3.3, M2_ROW + 5.8),
    "outp": (SWITCH_ROW + 1.5, SWITCH_ROW + 3.5),
    "outn": (SWITCH_ROW + 3.9, SWITCH_ROW + 5.9),
}
LANDING = {
    "nref": (M2_ROW + 3.77, M2_ROW + 4.2),
    "outp": (SWITCH_ROW + 1.8, SWITCH_ROW + 2.23),
    "outn": (SWITCH_ROW + 4.2, SWITCH_ROW + 4.63),
}

# source return: met2 pad over each source strip, its via2 and via3 columns, the met3 band
PAD = (-0.2, 1.25)       # from the source strip's centre
VIA2_X = 1.0
VIA3_X = 2.0
BAND_TOP = 18.4
RETURN_ROWS = (M1_ROW + 0.4, M1_ROW + 7.6)

# x offsets within a column
M2_X = 0.5
M1_X = 5.24              # drain strip on M2's middle source strip
SWITCH_X = {"p": 1.0, "n": 4.5, "c": 8.0}
LINK_X = 11.85           # casc riser between the cascode and the switches
TIE_X = [2.0, 9.0]       # tap row contacts clear of the risers
TOP_TIE_X = [3.6, 7.1, 10.6]
LEFT = -2.0
SPINE = (-1.6, -1.0)
RIGHT = len(COLUMNS) * PITCH + 0.5


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, name, x, y):
        number, texttype = TEXT[layer]
        self.cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=number, texttype=texttype))

    def via(self, x, y):
        self.square("via", x, y, VIA)

    def landing(self, x, low, high):
        """Drain strip at x up to a met3 track: via1 at low, via2 at high, on a met2 pad."""
        self.via(x, low)
        self.square("via2", x, high, VIA2)
        self.rect("met2", x - 0.145, low - VIA / 2 - 0.085, x + 0.145, high + VIA2 / 2 + 0.09)


def column_strips(length, size, pitch, edge):
    """Centres of as many cuts as fit along a strip."""
    count = int((length - 2 * edge - size) / pitch + 1e-9) + 1
    span = (count - 1) * pitch
    start = (length - span) / 2
    return [start + index * pitch for index in range(count)]


def mos(draw, x0, y0, length, fingers, metal=True):
    """Fingers of width W side by side; returns the strip centres and the gate spans.
    Dummies take no met1, so that tracks can pass over them."""
    pitch = length + LICON + 2 * GATE_GAP
    width = 2 * END_DIFF + fingers * length + (fingers - 1) * (LICON + 2 * GATE_GAP)
    draw.rect("diff", x0, y0, x0 + width, y0 + W)
    draw.rect("nsdm", x0 - IMPLANT, y0 - IMPLANT, x0 + width + IMPLANT, y0 + W + IMPLANT)
    strips = [x0 + END_DIFF - GATE_GAP - LICON / 2 + index * pitch for index in range(fingers + 1)]
    gates = [(x0 + END_DIFF + index * pitch, x0 + END_DIFF + index * pitch + length)
             for index in range(fingers)]
    licons = column_strips(W, LICON, LICON_PITCH, 0.06)
    mcons = column_strips(W, MCON, MCON_PITCH, 0.3)
    for x in strips:
        for y in licons:
            draw.square("licon", x, y0 + y, LICON)
        draw.rect("li1", x - LICON / 2, y0 + licons[0] - LICON / 2 - 0.08,
                  x + LICON / 2, y0 + licons[-1] + LICON / 2 + 0.08)
        if not metal:
            continue
        for y in mcons:
            draw.square("mcon", x, y0 + y, MCON)
        draw.rect("met1", x - STRIP_M1 / 2, y0 + mcons[0] - MCON / 2 - 0.06,
                  x + STRIP_M1 / 2, y0 + mcons[-1] + MCON / 2 + 0.06)
    return strips, gates


def strip_span(y0):
    """Vertical extent of a strip's met1."""
    mcons = column_strips(W, MCON, MCON_PITCH, 0.3)
    return y0 + mcons[0] - MCON / 2 - 0.06, y0 + mcons[-1] + MCON / 2 + 0.06


def gate_bar(draw, gates, y0, side, contacts):
    """Poly bar joining the gates below (side -1) or above (side +1) the diffusion, with
    contacts at the given x under an li1 strap; returns the bar's centre."""
    if side < 0:
        centre = y0 - BAR_GAP - BAR / 2
        far = y0 + W + ENDCAP
    else:
        centre = y0 + W + BAR_GAP + BAR / 2
        far = y0 - ENDCAP
    left, right = gates[0][0], gates[-1][1]
    if right - left < BAR:
        middle = (left + right) / 2
        left, right = middle - BAR / 2, middle + BAR / 2
    draw.rect("poly", left, centre - BAR / 2, right, centre + BAR / 2)
    for gate_left, gate_right in gates:
        draw.rect("poly", gate_left, centre, gate_right, far)
    for x in contacts:
        draw.square("licon", x, centre, LICON)
    draw.rect("npc", min(contacts) - 0.185, centre - 0.185, max(contacts) + 0.185, centre + 0.185)
    draw.rect("li1", min(contacts) - 0.165, centre - BAR / 2, max(contacts) + 0.165, centre + BAR / 2)
    return centre


def tap_row(draw, y0, strap):
    """p-tap across the array on a met2 vssa track; met1 strap only where nothing crosses."""
    centre = y0 + TAP_HEIGHT / 2
    draw.rect("tap", LEFT, y0, RIGHT, y0 + TAP_HEIGHT)
    draw.rect("psdm", LEFT - IMPLANT, y0 - IMPLANT, RIGHT + IMPLANT, y0 + TAP_HEIGHT + IMPLANT)
    for x in column_strips(RIGHT - LEFT, LICON, TAP_PITCH, 0.12):
        draw.square("licon", LEFT + x, centre, LICON)
    draw.rect("li1", LEFT, centre - BAR / 2, RIGHT, centre + BAR / 2)
    draw.rect("met2", SPINE[0], centre - 0.265, RIGHT, centre + 0.265)
    draw.via(sum(SPINE) / 2, centre)
    if strap:
        for x in column_strips(RIGHT - LEFT, LICON, TAP_PITCH, 0.12):
            draw.square("mcon", LEFT + x, centre, MCON)
        draw.rect("met1", LEFT, centre - 0.165, RIGHT, centre + 0.165)
        for index in range(len(COLUMNS) + 1):
            draw.via(index * PITCH, centre)
    return centre


def dummy_single(draw, x0, y0, side, reach):
    """Source-shaped dummy with every terminal tied by li1 down or up to `reach`."""
    strips, gates = mos(draw, x0, y0, 0.25, 1, metal=False)
    centre = gate_bar(draw, gates, y0, side, [sum(gates[0]) / 2])
    draw.rect("li1", strips[0] - LICON / 2, min(reach, y0 + 0.09),
              strips[-1] + LICON / 2, max(reach, y0 + W - 0.09))
    return centre


def draw_column(draw, index, kind):
    x = index * PITCH
    tap_bottom_centre = TAP_BOTTOM + TAP_HEIGHT / 2
    tap_top_centre = TAP_TOP + TAP_HEIGHT / 2

    # draw the dummy rows above and below
    dummy_single(draw, x + M1_X, DUMMY_BOTTOM, -1, tap_bottom_centre - BAR / 2)
    dummy_single(draw, x + M1_X, DUMMY_TOP, +1, tap_top_centre + BAR / 2)

    # draw the source
    active = kind != "D"
    m1_strips, m1_gates = mos(draw, x + M1_X, M1_ROW, 0.25, 1, metal=active)
    m1_contact = sum(m1_gates[0]) / 2
    m1_gate = gate_bar(draw, m1_gates, M1_ROW, -1, [m1_contact])

    # draw the cascode
    m2_strips, m2_gates = mos(draw, x + M2_X, M2_ROW, 1.0, 8, metal=active)
    m2_contacts = [sum(gate) / 2 for gate in m2_gates]
    m2_gate = gate_bar(draw, m2_gates, M2_ROW, -1, m2_contacts)

    # tie a dummy stack to the taps
    if not active:
        draw.rect("li1", m1_strips[0] - LICON / 2, DUMMY_BOTTOM + W - 0.09,
                  m1_strips[-1] + LICON / 2, M1_ROW + W - 0.09)
        draw.rect("li1", m2_strips[0] - LICON / 2, m2_gate - BAR / 2,
                  m2_strips[-1] + LICON / 2, TAP_CASC + TAP_HEIGHT / 2)
        return

    # connect the source's gate to vgate and its source strip to vssa
    draw.square("mcon", m1_contact, m1_gate, MCON)
    draw.square("met1", m1_contact, m1_gate, 0.35)
    draw.via(m1_contact, m1_gate)
    source_return(draw, m1_strips[0])

    # run the source's drain up into the cascode's middle source strip
    low, _ = strip_span(M1_ROW)
    _, high = strip_span(M2_ROW)
    draw.rect("met1", m1_strips[1] - STRIP_M1 / 2, low, m1_strips[1] + STRIP_M1 / 2, high)

    # connect the cascode's gate and join its sources
    for contact in (m2_contacts[1], m2_contacts[6]):
        draw.square("mcon", contact, m2_gate, MCON)
        draw.square("met1", contact, m2_gate, 0.35)
        draw.via(contact, m2_gate)
    sources = m2_strips[0::2]
    drains = m2_strips[1::2]
    src_y = sum(TRACK["src"]) / 2
    for strip in sources:
        draw.via(strip, src_y)
    draw.rect("met2", sources[0] - 0.3, TRACK["src"][0], sources[-1] + 0.3, TRACK["src"][1])

    # join the reference's drains on nref
    if kind == "R":
        for strip in drains:
            draw.landing(strip, *LANDING["nref"])
        return

    # take the cascode's drains up to the switches
    casc_low = sum(TRACK["casc_low"]) / 2
    casc_high = sum(TRACK["casc_high"]) / 2
    for strip in drains:
        draw.via(strip, casc_low)
    draw.rect("met2", drains[0] - 0.3, TRACK["casc_low"][0], x + LINK_X + 0.2, TRACK["casc_low"][1])
    draw.rect("met1", x + LINK_X - 0.15, casc_low - 0.33, x + LINK_X + 0.15, casc_high + 0.33)
    for y in (casc_low, casc_high):
        draw.via(x + LINK_X, y - VIA_PITCH / 2)
        draw.via(x + LINK_X, y + VIA_PITCH / 2)

    # draw the switches, casc on the even strips and the output on the odd ones
    unit = kind[1:]
    first = None
    for side, output in (("p", "outp"), ("n", "outn"), ("c", "bus_u")):
        strips, gates = mos(draw, x + SWITCH_X[side], SWITCH_ROW, 0.15, 3)
        first = strips[0] if first is None else first
        middle = sum(gates[1]) / 2
        centre = gate_bar(draw, gates, SWITCH_ROW, +1, [middle])
        draw.square("mcon", middle, centre, MCON)
        draw.square("met1", middle, centre, 0.35)
        draw.rect("met1", middle - 0.15, centre, middle + 0.15, TOP)
        draw.text("met1", f"t{side}{unit}", middle, TOP - 0.15)
        for strip in strips[0::2]:
            draw.via(strip, casc_high)
        for strip in strips[1::2]:
            if output in LANDING:
                draw.landing(strip, *LANDING[output])
            else:
                draw.via(strip, sum(TRACK[output]) / 2)
    draw.rect("met2", first - 0.3, TRACK["casc_high"][0], x + LINK_X + 0.2, TRACK["casc_high"][1])


def source_return(draw, strip):
    """Source strip down to the met3 band: via1 on every other mcon, met2 pad, via2 column."""
    for y in column_strips(W, MCON, MCON_PITCH, 0.3)[1:-1:2]:
        draw.via(strip, M1_ROW + y)
    draw.rect("met2", strip + PAD[0], RETURN_ROWS[0] - 0.3, strip + PAD[1], RETURN_ROWS[1] + 0.3)
    for y in return_rows():
        draw.square("via2", strip + VIA2_X, y, VIA2)


def return_rows():
    span = RETURN_ROWS[1] - RETURN_ROWS[0]
    count = int(span / VIA2_PITCH + 1e-9) + 1
    return [RETURN_ROWS[0] + index * VIA2_PITCH for index in range(count)]


def tap_contacts(draw, y0, xs):
    centre = y0 + TAP_HEIGHT / 2
    for index in range(len(COLUMNS)):
        for x in xs:
            draw.square("mcon", index * PITCH + x, centre, MCON)
            draw.square("met1", index * PITCH + x, centre, 0.35)
            draw.via(index * PITCH + x, centre)


def build():
    draw = Drawing("ebecal_array")

    # draw the tap rows and the vssa spine
    tap_row(draw, TAP_BOTTOM, strap=True)
    for row in (TAP_MID, TAP_CASC):
        tap_row(draw, row, strap=False)
        tap_contacts(draw, row, TIE_X)
    tap_row(draw, TAP_TOP, strap=False)
    tap_contacts(draw, TAP_TOP, TOP_TIE_X)
    draw.rect("met1", SPINE[0], TAP_BOTTOM, SPINE[1], TAP_TOP + TAP_HEIGHT)

    # draw the source return: met3 band, met4 plane, via3 stitches at every column
    draw.rect("met3", LEFT, TAP_BOTTOM, RIGHT, BAND_TOP)
    draw.rect("met4", LEFT, TAP_BOTTOM, RIGHT, TOP)
    for index in range(len(COLUMNS)):
        for y in return_rows():
            draw.square("via3", index * PITCH + M1_X + 0.145 + VIA3_X, y, VIA2)

    # Tie the tap rows to the return at the pin only, so that they carry no share of its current.
    pin = (LEFT + RIGHT) / 2
    tap_centre = TAP_BOTTOM + TAP_HEIGHT / 2
    for offset in (-0.6, -0.2, 0.2, 0.6):
        draw.square("via2", pin + offset, tap_centre, VIA2)
        draw.square("via3", pin + offset, tap_centre + 0.4, VIA2)
    draw.text("met4", "vssa", pin, tap_centre + 0.4)
    draw.text("substrate", "vssa", pin, tap_centre)

    # draw the stacks
    for index, kind in enumerate(COLUMNS):
        draw_column(draw, index, kind)

    # draw the shared tracks and label the ports
    for name, (low, high) in TRACK.items():
        if name in ("src", "casc_low", "casc_high"):
            continue
        draw.rect("met2", -0.6, low, RIGHT, high)
        draw.text("met2", name, -0.4, (low + high) / 2)
    for name, (low, high) in TRACK3.items():
        draw.rect("met3", -0.6, low, RIGHT, high)
        draw.text("met3", name, -0.4, (low + high) / 2)
    return draw.cell


def main():
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ebecal_array.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(build())
    library.write_gds(str(target))
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
