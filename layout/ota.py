import math
import sys

import gdstk

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
HVI = (75, 20)
LVID = (81, 60)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# RULES AND PITCHES
GRID = 0.005
STRIP = 0.29          # source or drain strip between two gates
STRAP = 0.26          # met1 strap on a strip, wide enough for via1
TRACK = 0.3           # met2 track width
TRACK_PITCH = 0.6
BUS = 0.32            # met1 gate bus width
BUS_PITCH = 0.7
RING = 0.41           # tap ring width
TRUNK = 0.4           # met3 trunk width
TRUNK_PITCH = 0.8

# Nets of the A half run to the left spine, those of the B half to the right one, and shared
# nets to both, so that the routing is mirrored about the centre line like the devices.
LEFT = {"SUMP", "GATEP", "DRAINA", "FOLDA", "SOURCEA", "TOPA", "OUTN", "SENSEN", "BASEN"}
RIGHT = {"SUMN", "GATEN", "DRAINB", "FOLDB", "SOURCEB", "TOPB", "OUTP", "SENSEP", "BASEP"}
PORTS = ["SUMP", "SUMN", "OUTP", "OUTN", "CHOP", "CHOPB", "VCMO", "P1", "P1B", "P2", "P2B",
         "VBP", "VBPO", "VCP", "VCN", "VBN", "VDD", "VSS"]
PROBED = ["CMC", "TAIL", "DRAINA", "DRAINB", "FOLDA", "FOLDB", "TOPA", "TOPB", "SOURCEA",
          "SOURCEB", "SENSEP", "SENSEN", "BASEP", "BASEN"]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.lines = []   # (net, layer, y, x0, x1, group): horizontal lines that may reach the spines
        self.labels = []
        self.group = None

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def column(self, layer, x, y0, y1, size, space):
        """Cuts of one size in a column, centred in y0..y1; returns the first and last centre."""
        count = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
        span = count * size + (count - 1) * space
        first = (y0 + y1) / 2 - span / 2 + size / 2
        for index in range(count):
            self.square(layer, x, first + index * (size + space), size)
        return first, first + (count - 1) * (size + space)

    def row_of(self, layer, y, x0, x1, size, space):
        """Cuts on a pitch grid from the origin, so that two rows sharing a ring side place the
        same cuts."""
        pitch = size + space
        index = math.ceil((x0 + size / 2) / pitch - 1e-6)
        while index * pitch + size / 2 <= x1 + 1e-6:
            self.square(layer, index * pitch, y, size)
            index += 1

    def line(self, net, layer, y, x0, x1):
        self.lines.append((net, layer, snap(y), snap(min(x0, x1)), snap(max(x0, x1)), self.group))


# DEVICES
class Island:
    """One diffusion: strips of source or drain nets with a gate between each two."""

    def __init__(self, width, length, strips, gates, lvt=False):
        assert len(strips) == len(gates) + 1
        self.width = width
        self.length = length
        self.strips = strips
        self.gates = gates
        self.lvt = lvt

    def span(self):
        return len(self.gates) * (self.length + STRIP) + STRIP

    def pad(self):
        return max(self.length, 0.27)

    def staggered(self):
        return self.length + STRIP - self.pad() < 0.21

    def mirrored(self):
        return Island(self.width, self.length, [SWAP.get(net, net) for net in reversed(self.strips)],
                      [SWAP.get(net, net) for net in reversed(self.gates)], self.lvt)


def paired(nets):
    """Each net of the A half followed at once by its B partner, so that both see the same
    neighbours."""
    ordered = []
    for net in nets:
        if net in ordered:
            continue
        ordered.append(net)
        if SWAP.get(net) in nets:
            ordered.append(SWAP[net])
    return ordered


class Row:
    """One row of devices: islands of diffusion side by side, gates contacted below on met1
    buses, sources and drains strapped in met1 up to met2 tracks, all inside a tap ring."""

    def __init__(self, name, kind, islands, ring_net, gap=0.8):
        self.name = name
        self.kind = kind              # n, p or native
        self.islands = islands        # left to right
        self.ring_net = ring_net
        self.gap = gap

    def width(self):
        inner = sum(island.span() for island in self.islands) + self.gap * (len(self.islands) - 1)
        return inner + 2 * (RING + 0.6)

    def draw(self, drawing, xc, y0):
        width = self.width()
        xr0 = snap(xc - width / 2)
        xr1 = xr0 + width

        bus_nets = []
        track_nets = []
        for island in self.islands:
            for net in island.gates:
                if net not in bus_nets:
                    bus_nets.append(net)
            for net in island.strips:
                if net not in track_nets:
                    track_nets.append(net)

        track_nets = paired(track_nets)
        levels = 2 if any(island.staggered() for island in self.islands) else 1
        bus_y = {net: y0 + RING + 0.6 + BUS / 2 + index * BUS_PITCH for index, net in enumerate(bus_nets)}
        top_bus = y0 + RING + 0.6 + BUS / 2 + (len(bus_nets) - 1) * BUS_PITCH
        licon_low = top_bus + BUS / 2 + 0.35          # lowest gate contact
        licon_high = licon_low + 0.6 * (levels - 1)
        yd = licon_high + 0.17 + 0.3                     # diffusion bottom
        track_y = {net: yd + 0.3 + index * TRACK_PITCH for index, net in enumerate(track_nets)}
        top_diff = max(island.width for island in self.islands)
        content_top = max(yd + top_diff + 0.13, max(track_y.values()) + TRACK / 2)
        yr1 = content_top + 0.6 + RING                  # ring top

        # GATES, STRIPS AND STRAPS
        x = xr0 + RING + 0.6
        diff_boxes = []
        for island in self.islands:
            w, length = island.width, island.length
            x_start = x
            for index, net in enumerate(island.strips):
                sx = x + STRIP / 2
                self.strip(drawing, sx, yd, w, net, track_y[net])
                if index < len(island.gates):
                    gx = x + STRIP
                    if island.staggered():
                        licon_bottom = licon_high - 0.6 * (index % 2)
                    else:
                        licon_bottom = licon_high
                    net = island.gates[index]
                    self.gate(drawing, gx, length, yd, w, licon_bottom, bus_y[net], island.pad())
                    x = gx + length
            x_end = x + STRIP
            drawing.box(DIFF, x_start, yd, x_end, yd + w)
            diff_boxes.append((x_start, x_end, w))
            if island.lvt:
                drawing.box(LVTN, x_start - 0.18, yd - 0.18, x_end + 0.18, yd + w + 0.18)
            x = x_end + self.gap

        dx0 = diff_boxes[0][0]
        dx1 = diff_boxes[-1][1]
        implant = PSDM if self.kind == "p" else NSDM
        for x_start, x_end, w in diff_boxes:
            drawing.box(implant, x_start - 0.125, yd - 0.125, x_end + 0.125, yd + w + 0.125)
        drawing.box(NPC, dx0 - 0.1, licon_low - 0.1, dx1 + 0.1, licon_high + 0.27)
        if self.kind == "native":
            for layer in (HVI, LVTN, LVID):
                drawing.box(layer, dx0 - 0.3, licon_low - 0.3, dx1 + 0.3, yd + top_diff + 0.4)

        # BUSES AND TRACKS
        for net, y in bus_y.items():
            drawing.box(MET1, xr0 + RING, y - BUS / 2, xr1 - RING, y + BUS / 2)
            drawing.line(net, MET1, y, xr0 + RING, xr1 - RING)
        for net, y in track_y.items():
            drawing.box(MET2, xr0 + RING, y - TRACK / 2, xr1 - RING, y + TRACK / 2)
            drawing.line(net, MET2, y, xr0 + RING, xr1 - RING)

        # RING
        self.ring(drawing, xr0, y0, xr1, yr1)
        if self.kind == "p":
            drawing.box(NWELL, xr0 - 0.18, y0 - 0.18, xr1 + 0.18, yr1 + 0.18)
        return yr1

    def strip(self, drawing, sx, yd, w, net, ty):
        first, last = drawing.column(LICON, sx, yd + 0.06, yd + w - 0.06, 0.17, 0.17)
        li0, li1 = first - 0.085 - 0.08, last + 0.085 + 0.08
        drawing.box(LI, sx - 0.085, li0, sx + 0.085, li1)
        m_first, m_last = drawing.column(MCON, sx, li0, li1, 0.17, 0.19)
        drawing.box(MET1, sx - STRAP / 2, min(m_first - 0.145, ty - 0.16), sx + STRAP / 2,
                    max(m_last + 0.145, ty + 0.16))
        drawing.square(VIA1, sx, ty, 0.15)

    def gate(self, drawing, gx, length, yd, w, licon_bottom, by, pad):
        cx = gx + length / 2
        drawing.box(POLY, gx, licon_bottom - 0.08, gx + length, yd + w + 0.13)
        drawing.box(POLY, cx - pad / 2, licon_bottom - 0.08, cx + pad / 2, licon_bottom + 0.25)
        drawing.square(LICON, cx, licon_bottom + 0.085, 0.17)
        drawing.box(LI, cx - 0.085, by - 0.085, cx + 0.085, licon_bottom + 0.25)
        drawing.square(MCON, cx, by, 0.17)

    def ring(self, drawing, x0, y0, x1, y1):
        implant = NSDM if self.kind == "p" else PSDM
        sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
                 (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]
        for bx0, by0, bx1, by1 in sides:
            drawing.box(TAP, bx0, by0, bx1, by1)
            drawing.box(LI, bx0, by0, bx1, by1)
            drawing.box(implant, bx0 - 0.125, by0 - 0.125, bx1 + 0.125, by1 + 0.125)
        for y in (y0 + RING / 2, y1 - RING / 2):
            drawing.row_of(LICON, y, x0 + 0.5, x1 - 0.5, 0.17, 0.17)
            drawing.row_of(MCON, y, x0 + 0.5, x1 - 0.5, 0.17, 0.19)
            drawing.box(MET1, x0, y - RING / 2, x1, y + RING / 2)
        for x in (x0 + RING / 2, x1 - RING / 2):
            drawing.column(LICON, x, y0 + 0.5, y1 - 0.5, 0.17, 0.17)
        drawing.line(self.ring_net, MET1, y0 + RING / 2, x0, x1)
        drawing.line(self.ring_net, MET1, y1 - RING / 2, x0, x1)


def switch_pair(width, source, first, second):
    """Two single-finger switches on a shared source: (gate, drain) of each."""
    return Island(width, 0.15, [first[1], source, second[1]], [first[0], second[0]])


SWAP = {}
for left, right in (("SUMP", "SUMN"), ("GATEP", "GATEN"), ("DRAINA", "DRAINB"), ("FOLDA", "FOLDB"),
                    ("SOURCEA", "SOURCEB"), ("TOPA", "TOPB"), ("OUTN", "OUTP"),
                    ("SENSEN", "SENSEP"), ("BASEN", "BASEP")):
    SWAP[left], SWAP[right] = right, left


def pair_island(cross):
    """Twenty fingers of each pair device in AABB order (BBAA in the other row), on TAIL sources,
    with a shorted dummy at each end."""
    order = ["DRAINB", "DRAINA"] if cross else ["DRAINA", "DRAINB"]
    strips, gates = ["TAIL", "TAIL"], ["TAIL"]
    for group in range(10):
        drain = order[group % 2]
        gate = "GATEP" if drain == "DRAINA" else "GATEN"
        strips += [drain, "TAIL"]
        gates += [gate, gate]
    strips.append("TAIL")
    gates.append("TAIL")
    return Island(7.5, 1.5, strips, gates, lvt=True)


def sink_island():
    """Sinks in ABBA order with drains at the ends, so both devices share one centroid."""
    strips = []
    for index in range(11):
        strips.append("DRAINA" if index % 2 == 0 else "DRAINB")
        if index < 10:
            strips.append("VSS")
    return Island(2.0, 2.0, strips, ["CMC"] * 20)


def mirror_island():
    """Tail units on VBP on both sides and the top sources on VBPO in the middle, in AABBBBAA
    groups, with a shorted dummy at each end."""
    strips = ["VDD", "VDD"]
    for _ in range(3):
        strips += ["TAIL", "VDD"]
    for _ in range(4):
        for drain in ("TOPA", "TOPB", "TOPB", "TOPA"):
            strips += [drain, "VDD"]
    for _ in range(3):
        strips += ["TAIL", "VDD"]
    strips.append("VDD")
    return Island(2.0, 1.0, strips, ["VDD"] + ["VBP"] * 6 + ["VBPO"] * 32 + ["VBP"] * 6 + ["VDD"])


def cascode_island(width, length, fingers, source, drain, gate, lvt=False):
    strips = [source]
    for index in range(fingers):
        strips.append(drain if index % 2 == 0 else source)
    return Island(width, length, strips, [gate] * fingers, lvt)


def cmfb_islands():
    """The P half of the CMFB switches from the centre outwards, then mirrored for the N half."""
    right = [
        Island(0.6, 0.5, ["CMC", "CMC"], ["P1B"]),
        Island(0.84, 0.5, ["CMC", "BASEP", "VBN"], ["P1", "P2"]),
        Island(0.6, 0.5, ["BASEP", "BASEP"], ["P2B"]),
        Island(0.84, 0.5, ["OUTP", "SENSEP", "VCMO"], ["P1", "P2"]),
    ]
    return [island.mirrored() for island in reversed(right)] + right


def halves(*islands):
    """Islands of the A half from the outside in, followed by their mirror images."""
    return list(islands) + [island.mirrored() for island in reversed(islands)]


ROWS = [
    Row("cmfb", "native", cmfb_islands(), "VSS", gap=0.9),
    Row("sinks", "n", [sink_island()], "VSS"),
    Row("n_core", "n", halves(
        cascode_island(8.0, 2.0, 4, "FOLDA", "OUTN", "VCN"),
        switch_pair(10.0, "DRAINA", ("CHOPB", "FOLDA"), ("CHOP", "FOLDB")),
        switch_pair(4.0, "SUMP", ("CHOPB", "GATEP"), ("CHOP", "GATEN"))), "VSS"),
    Row("pair_bottom", "p", [pair_island(False)], "TAIL"),
    Row("pair_top", "p", [pair_island(True)], "TAIL"),
    Row("mirror", "p", [mirror_island()], "VDD"),
    Row("p_core", "p", halves(
        cascode_island(20.0, 1.0, 4, "SOURCEA", "OUTN", "VCP", lvt=True),
        switch_pair(20.0, "SOURCEA", ("CHOP", "TOPA"), ("CHOPB", "TOPB"))), "VDD"),
]

# Rows on one well share a ring side. Where the well changes, the space keeps nwell spacing.
WELL_GAP = 2.0
ROW_GAP = -RING

# MIM CAPACITORS
# (instance, top plate, bottom plate, side) in the order drawn, N half on the left
CAPS = [("XCSN", "SENSEN", "BASEN", 10.5), ("XCCN", "CMC", "OUTN", 8.6),
        ("XCCP", "CMC", "OUTP", 8.6), ("XCSP", "SENSEP", "BASEP", 10.5)]
CAP_GAP = 2.4


def draw_caps(drawing, y0):
    nets = []
    for _, top, bottom, _ in CAPS:
        for net in (bottom, top):
            if net not in nets:
                nets.append(net)
    track_y = {net: y0 + 0.5 + index * TRACK_PITCH for index, net in enumerate(nets)}
    channel_top = max(track_y.values()) + TRACK / 2
    yc = channel_top + 2.4                              # capm bottom
    total = sum(side for *_, side in CAPS) + CAP_GAP * (len(CAPS) - 1)
    x = -total / 2
    x0, x1 = x - 1.0, x + total + 1.0
    for net, y in track_y.items():
        drawing.box(MET2, x0, y - TRACK / 2, x1, y + TRACK / 2)
        drawing.line(net, MET2, y, x0, x1)
    for _, top, bottom, side in CAPS:
        drawing.box(CAPM, x, yc, x + side, yc + side)
        drawing.box(MET3, x - 0.14, yc - 0.14, x + side + 0.14, yc + side + 0.14)
        drawing.box(MET4, x, yc, x + side, yc + side)
        pitch = 0.8
        count = int((side - 0.8) / pitch) + 1
        start = x + side / 2 - (count - 1) * pitch / 2
        for i in range(count):
            for j in range(count):
                drawing.square(VIA3, start + i * pitch, yc + side / 2 - (count - 1) * pitch / 2 + j * pitch, 0.2)

        # bottom plate down to its track
        bx = x + 1.0
        drawing.box(MET3, bx - 0.3, track_y[bottom] - 0.2, bx + 0.3, yc)
        drawing.square(VIA2, bx, track_y[bottom], 0.2)

        # top plate out through met4 and via3, then down to its track
        tx = x + side - 1.0
        ty = yc - 1.34 - 0.14 - 0.35
        drawing.box(MET4, tx - 0.3, ty - 0.25, tx + 0.3, yc + 0.5)
        drawing.square(VIA3, tx, ty, 0.2)
        drawing.box(MET3, tx - 0.25, track_y[top] - 0.2, tx + 0.25, ty + 0.25)
        drawing.square(VIA2, tx, track_y[top], 0.2)
        x += side + CAP_GAP
    return yc + max(side for *_, side in CAPS) + 0.14


# SPINES
def draw_spines(drawing):
    """Every net used in more than one row gets met3 trunks beside the rows; a horizontal line of
    that net ends on its trunk with a via stack. Lines of other nets stay where they are."""
    groups = {}
    for net, *_, group in drawing.lines:
        groups.setdefault(net, set()).add(group)
    both = ["VSS", "VDD", "TAIL", "CMC", "CHOP", "CHOPB"]
    shared = sorted(net for net in groups if (len(groups[net]) > 1 or net in PROBED) and net not in both)
    for net in shared:
        if net not in LEFT and net not in RIGHT:
            raise SystemExit(f"net {net} has no side")
        if SWAP[net] not in shared:
            raise SystemExit(f"net {net} has a trunk but {SWAP[net]} has none")
    left = [net for net in both if net in groups] + [net for net in shared if net in LEFT]
    right = [SWAP.get(net, net) for net in left]
    row_left = min(line[3] for line in drawing.lines)
    row_right = max(line[4] for line in drawing.lines)
    trunk_x = {}
    for index, net in enumerate(left):
        trunk_x.setdefault(net, []).append(snap(row_left - 1.0 - index * TRUNK_PITCH))
    for index, net in enumerate(right):
        trunk_x.setdefault(net, []).append(snap(row_right + 1.0 + index * TRUNK_PITCH))

    for net, xs in trunk_x.items():
        y_low = min(line[2] for line in drawing.lines if line[0] == net) - 0.5
        y_high = max(line[2] for line in drawing.lines if line[0] == net) + 0.5
        for x in xs:
            drawing.box(MET3, x - TRUNK / 2, y_low, x + TRUNK / 2, y_high)
            drawing.labels.append((net, MET3, x, y_high - 0.3))

    for net, layer, y, x0, x1, _ in drawing.lines:
        width = BUS if layer == MET1 else (TRACK if layer == MET2 else RING)
        if net not in trunk_x:
            continue
        for x in trunk_x[net]:
            reach0, reach1 = (x - 0.2, x0) if x < x0 else (x1, x + 0.2)
            drawing.box(layer, reach0, y - width / 2, reach1, y + width / 2)
            if layer == MET1:
                drawing.square(VIA1, x, y, 0.15)
                drawing.square(MET2, x, y, 0.37)
            drawing.square(VIA2, x, y, 0.2)

    # row-local nets keep their label on their own line
    for net in PORTS + PROBED:
        if net in trunk_x:
            continue
        for line_net, layer, y, x0, x1, _ in drawing.lines:
            if line_net == net:
                drawing.labels.append((net, layer, x0 + 0.3, y))
                break
        else:
            raise SystemExit(f"net {net} is not drawn")


def build():
    drawing = Drawing("ota")
    drawing.group = "caps"
    y = draw_caps(drawing, 0.0) + 1.6
    previous = "caps"
    for row in ROWS:
        well = "n" if row.kind != "p" else row.ring_net
        if previous != well:
            y += WELL_GAP
        else:
            y += ROW_GAP
        drawing.group = row.name
        y = row.draw(drawing, 0.0, y)
        previous = well
    draw_spines(drawing)
    for net, layer, x, y in drawing.labels:
        layer_text = TEXT[layer]
        drawing.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=layer_text[0], texttype=layer_text[1]))
    library = gdstk.Library("ota", unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    return library


if __name__ == "__main__":
    build().write_gds(sys.argv[1])
