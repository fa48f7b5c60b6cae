"""Gain-stage core layout"""
import pathlib
import sys

import gdstk

GRID = 0.005

LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0),
    "psd": (14, 0), "metal2": (10, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0),
    "nwell": (31, 0), "mim": (36, 0), "thickox": (44, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0), "vmim": (129, 0),
}
PIN, TEXT = 2, 25

CONTACT, CONTACT_SPACE, CONTACT_ENCLOSURE = 0.16, 0.18, 0.07
VIA = 0.19
METAL1_WIDTH, WIRE = 0.22, 0.26
TRACK_PITCH = 0.6
ROW_GAP = 0.6
TAP_GAP = 0.8

# Sides of the divider's capacitors in um, position 1 (TAP to VSS) first
# Each side is matched to the extracted wiring and the wells' junction capacitance, so that the capacitive
# share of every node at release equals its diode share.
CAPACITOR_SIDES = (14.0, 14.0, 14.0, 14.0, 14.0, 14.0, 14.0, 14.0, 14.0, 21.57)
BALANCE_SIDES = {"n2": 2.24, "n3": 3.11, "n4": 3.97, "n5": 4.94, "n6": 6.15, "n7": 7.74, "n8": 10.43}


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1, datatype=None):
    number, kind = LAYER[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=number, datatype=kind if datatype is None else datatype))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Part:
    """What a drawn piece leaves for wiring: stubs that rise on Metal2 and drops that fall on Metal4."""

    def __init__(self):
        self.stubs = []
        self.drops = []
        self.extent = None

    def grow(self, x0, y0, x1, y1):
        if self.extent is None:
            self.extent = [x0, y0, x1, y1]
        else:
            self.extent = [min(self.extent[0], x0), min(self.extent[1], y0),
                           max(self.extent[2], x1), max(self.extent[3], y1)]


def contact_column(cell, x, y0, y1):
    """Contacts centred on x between y0 and y1, under a Metal1 column. Returns the column's top."""
    count = max(1, int((y1 - y0 - 2 * CONTACT_ENCLOSURE + CONTACT_SPACE) / (CONTACT + CONTACT_SPACE) + 1e-6))
    span = count * (CONTACT + CONTACT_SPACE) - CONTACT_SPACE
    start = (y0 + y1 - span) / 2
    for index in range(count):
        bottom = start + index * (CONTACT + CONTACT_SPACE)
        box(cell, "cont", x - CONTACT / 2, bottom, x + CONTACT / 2, bottom + CONTACT)
    low = start - 0.05
    high = max(start + span + 0.05, low + 0.5)
    box(cell, "metal1", x - METAL1_WIDTH / 2, low, x + METAL1_WIDTH / 2, high)
    return high


def contact_row(cell, x0, x1, y):
    """Contacts centred on y between x0 and x1, under a Metal1 strip."""
    count = max(1, int((x1 - x0 - 2 * CONTACT_ENCLOSURE + CONTACT_SPACE) / (CONTACT + CONTACT_SPACE) + 1e-6))
    span = count * (CONTACT + CONTACT_SPACE) - CONTACT_SPACE
    start = (x0 + x1 - span) / 2
    for index in range(count):
        left = start + index * (CONTACT + CONTACT_SPACE)
        box(cell, "cont", left, y - CONTACT / 2, left + CONTACT, y + CONTACT / 2)
    box(cell, "metal1", start - 0.05, y - METAL1_WIDTH / 2, start + span + 0.05, y + METAL1_WIDTH / 2)


def via1(cell, x, y):
    square(cell, "via1", x, y, VIA)


def mos(cell, part, x, y, w, l, nets, pmos=False, thick=False):
    """One single-finger device with its gate contact above the channel. nets = (drain, gate, source)."""
    drain, gate, source = nets
    # Stretch short devices' diffusion, so that the three stubs stay one Metal2 pitch apart
    extension = snap(max(0.34, 0.7 - l / 2))
    length = device_length(l)
    box(cell, "activ", x, y, x + length, y + w)

    # gate and its contact
    gate_x = x + extension + l / 2
    gate_y = y + w + 0.25
    box(cell, "gatpoly", x + extension, y - 0.18, x + extension + l, gate_y + 0.15)
    box(cell, "gatpoly", gate_x - 0.15, gate_y - 0.15, gate_x + 0.15, gate_y + 0.15)
    square(cell, "cont", gate_x, gate_y, CONTACT)
    square(cell, "metal1", gate_x, gate_y, 0.32)
    via1(cell, gate_x, gate_y)
    part.stubs.append((gate, gate_x, gate_y))

    # source and drain columns
    for net, column in ((source, x + 0.15), (drain, x + length - 0.15)):
        top = contact_column(cell, column, y, y + w)
        via1(cell, column, top - 0.145)
        part.stubs.append((net, column, top - 0.145))

    # pSD.i1 asks 0.4 um around a thick-oxide PFET gate
    if pmos:
        margin = 0.45 if thick else 0.3
        box(cell, "psd", x - margin, y - margin, x + length + margin, y + w + margin)
    part.grow(x, y - 0.18, x + length, gate_y + 0.16)
    return x + length


def device_length(l):
    return 2 * snap(max(0.34, 0.7 - l / 2)) + l


def substrate_tap(cell, part, x0, x1, y, net):
    """A pSD tie strip under a row, with its stub at the left end."""
    box(cell, "activ", x0, y, x1, y + 0.3)
    box(cell, "psd", x0 - 0.2, y - 0.2, x1 + 0.2, y + 0.5)
    contact_row(cell, x0, x1, y + 0.15)
    via1(cell, x0 + 0.2, y + 0.15)
    box(cell, "metal1", x0 + 0.05, y + 0.15 - 0.145, x0 + 0.35, y + 0.15 + 0.145)
    part.stubs.append((net, x0 + 0.2, y + 0.15))
    part.grow(x0 - 0.2, y - 0.2, x1 + 0.2, y + 0.5)


def well_tap(cell, part, x0, x1, y, net):
    """An nSD well tie strip, with its stub at the left end."""
    box(cell, "activ", x0, y, x1, y + 0.3)
    contact_row(cell, x0, x1, y + 0.15)
    via1(cell, x0 + 0.2, y + 0.15)
    box(cell, "metal1", x0 + 0.05, y + 0.15 - 0.145, x0 + 0.35, y + 0.15 + 0.145)
    part.stubs.append((net, x0 + 0.2, y + 0.15))


def well_tap_column(cell, part, x, y0, y1, net):
    """An nSD well tie beside a device, with its stub on top."""
    box(cell, "activ", x, y0, x + 0.36, y1)
    top = contact_column(cell, x + 0.18, y0, y1)
    via1(cell, x + 0.18, top - 0.145)
    part.stubs.append((net, x + 0.18, top - 0.145))


def cap_cmim(cell, part, x, y, w, l, top_net, bottom_net):
    """A MIM capacitor with Vmim over the plate; both plates drop to Metal4 below the cell's bottom edge."""
    box(cell, "mim", x, y, x + w, y + l)
    box(cell, "metal5", x - 0.6, y - 0.6, x + w + 0.6, y + l + 0.6)

    # Vmim array as the kit's cap_cmim draws it
    pitch, size, margin = 1.26, 0.42, 0.36
    count_x = int((w - 2 * margin + 0.84) / pitch + 1e-9)
    count_y = int((l - 2 * margin + 0.84) / pitch + 1e-9)
    offset_x = snap((w - (count_x * pitch - 0.84 + 2 * margin)) / 2)
    offset_y = snap((l - (count_y * pitch - 0.84 + 2 * margin)) / 2)
    for row in range(count_y):
        for column in range(count_x):
            left = x + offset_x + margin + column * pitch
            bottom = y + offset_y + margin + row * pitch
            box(cell, "vmim", left, bottom, left + size, bottom + size)
    plate_x0 = x + offset_x + margin - 0.42
    plate_x1 = x + offset_x + margin + (count_x - 1) * pitch + size + 0.42
    plate_y1 = y + offset_y + margin + (count_y - 1) * pitch + size + 0.42
    plate_y0 = y + offset_y + margin - 0.42

    # Widen a small capacitor's plate over its strap, so that no TopMetal1 is narrower than 1.64 um
    strap_x = x + w - 1.64 - 0.2
    if plate_x1 - plate_x0 < 2.6 or plate_y1 - plate_y0 < 2.6:
        plate_x0, plate_x1 = min(plate_x0, strap_x), max(plate_x1, strap_x + 1.64)
        plate_y0, plate_y1 = min(plate_y0, y), max(plate_y1, plate_y0 + 1.64)

    # Cover the strap's whole width where it passes the Vmim array's edge, so that no notch is left
    plate_x1 = max(plate_x1, strap_x + 1.64)
    box(cell, "topmetal1", plate_x0, plate_y0, plate_x1, plate_y1)

    # top plate strap out to its own Metal5 island
    island_y = y - 0.6 - 0.4 - 0.5
    box(cell, "topmetal1", strap_x, island_y - 0.21 - 0.42, strap_x + 1.64, y + 1.0)
    box(cell, "metal5", strap_x + 0.82 - 0.5, island_y - 0.5, strap_x + 0.82 + 0.5, island_y + 0.5)
    square(cell, "topvia1", strap_x + 0.82, island_y, 0.42)
    square(cell, "via4", strap_x + 0.82, island_y, VIA)
    square(cell, "metal4", strap_x + 0.82, island_y, 0.4)
    part.drops.append((top_net, strap_x + 0.82, island_y))

    # bottom plate
    square(cell, "via4", x - 0.3, y - 0.3, VIA)
    square(cell, "metal4", x - 0.3, y - 0.3, 0.4)
    part.drops.append((bottom_net, x - 0.3, y - 0.3))
    part.grow(x - 0.6, island_y - 0.7, x + w + 0.6, y + l + 0.6)


def thick_oxide(cell, extent):
    x0, y0, x1, y1 = extent
    box(cell, "thickox", x0 - 0.34, y0 - 0.34, x1 + 0.34, y1 + 0.34)


class Layout:
    """A cell built of rows, each with a channel of Metal3 tracks above it."""

    def __init__(self, name, ports, order=None):
        self.cell = gdstk.Cell(name)
        self.ports = ports
        self.order = order
        self.channels = []
        self.top = 0.0
        self.right = 0.0

    def channel(self, part, extra=(), order=None):
        """Tracks above a part for every net that it reaches, and the Metal2 stubs up to them."""
        order = order or self.order
        nets = []
        for net, _, _ in list(part.stubs) + list(extra):
            if net not in nets:
                nets.append(net)
        if order:
            nets.sort(key=order.index)
        base = part.extent[3] + 0.6
        tracks = {net: base + 0.13 + index * TRACK_PITCH for index, net in enumerate(nets)}
        for net, x, y in part.stubs:
            box(self.cell, "metal2", x - WIRE / 2, y - 0.145, x + WIRE / 2, tracks[net] + 0.145)
            square(self.cell, "via2", x, tracks[net], VIA)
        channel = {"tracks": tracks, "points": {net: [] for net in nets}}
        for net, x, _ in part.stubs:
            channel["points"][net].append(x)
        self.channels.append(channel)
        self.top = max(self.top, base + len(nets) * TRACK_PITCH)
        self.right = max(self.right, part.extent[2])
        return channel

    def drop(self, channel, part):
        """Metal4 from each capacitor plate down to its track in the channel below."""
        for net, x, y in part.drops:
            track = channel["tracks"][net]
            box(self.cell, "metal4", x - WIRE / 2, track - 0.145, x + WIRE / 2, y)
            square(self.cell, "via3", x, track, VIA)
            channel["points"][net].append(x)
        self.top = max(self.top, part.extent[3])
        self.right = max(self.right, part.extent[2])

    def finish(self):
        """Join every net's tracks across channels on Metal4 at the right, draw the tracks and label the ports."""
        rows = {}
        for channel in self.channels:
            for net in channel["tracks"]:
                rows.setdefault(net, []).append(channel)
        columns = {}
        column_x = self.right + 1.0
        for net, channels in sorted(rows.items(), key=lambda item: self.order.index(item[0]) if self.order else 0):
            if len(channels) > 1:
                columns[net] = column_x
                column_x += TRACK_PITCH
        for net, channels in rows.items():
            for channel in channels:
                track = channel["tracks"][net]
                points = channel["points"][net] + ([columns[net]] if net in columns else [])
                # A track with one via would break M3.d, so every track is at least 0.7 um long
                right = max(max(points) + 0.2, min(points) + 0.5)
                box(self.cell, "metal3", min(points) - 0.2, track - WIRE / 2, right, track + WIRE / 2)
                if net in columns:
                    square(self.cell, "via3", columns[net], track, VIA)
            if net in columns:
                low = min(channel["tracks"][net] for channel in channels)
                high = max(channel["tracks"][net] for channel in channels)
                box(self.cell, "metal4", columns[net] - WIRE / 2, low - 0.145, columns[net] + WIRE / 2, high + 0.145)

        # port labels on the first track of each port
        for port in self.ports:
            if port not in rows:
                raise ValueError(f"{self.cell.name}: port {port} reaches no track")
            channel = rows[port][0]
            track = channel["tracks"][port]
            left = min(channel["points"][port]) - 0.2
            number = LAYER["metal3"][0]
            box(self.cell, "metal3", left, track - WIRE / 2, left + 0.4, track + WIRE / 2, datatype=PIN)
            self.cell.add(gdstk.Label(port, (snap(left + 0.2), snap(track)), layer=number, texttype=TEXT))
        return self.cell


def row(layout, y, devices, kind, tap_net, thick=False, tap_x=0.0):
    """A row of devices on a common bottom edge, with its tie strip below.

    devices = [(w, l, (drain, gate, source))] or with a fourth item that marks one thick-oxide device.
    """
    cell = layout.cell
    part = Part()
    x = tap_x + 0.8
    groups, previous = [], None
    for device in devices:
        w, l, nets = device[:3]
        oxide = device[3] if len(device) > 3 else thick
        # Keep lv diffusion clear of a thick-oxide group by more than TGO.b
        if previous is not None and oxide != previous:
            x += 0.6
        if oxide:
            if previous is not True:
                groups.append([x, x])
            groups[-1][1] = x + device_length(l)
        x = mos(cell, part, x, y, w, l, nets, pmos=kind == "pmos", thick=oxide) + ROW_GAP
        previous = oxide
    x_end = x - ROW_GAP
    height = max(device[0] for device in devices)
    for left, right in groups:
        thick_oxide(cell, (left, y, right, y + height))
    if kind == "nmos":
        substrate_tap(cell, part, tap_x, x_end, y - TAP_GAP - 0.3, tap_net)
    else:
        well_tap(cell, part, tap_x, x_end, y - TAP_GAP - 0.3, tap_net)
        enclosure = 0.62 if groups else 0.31
        box(cell, "nwell", tap_x - 0.24, y - TAP_GAP - 0.54, x_end + enclosure, y + height + enclosure)
        part.grow(tap_x - 0.24, y - TAP_GAP - 0.54, x_end + enclosure, y + height + enclosure)
    return part


def next_row(layout):
    return layout.top + 1.2


# ---------------------------------------------------------------------------------------------
# gain divider

def diode_well(cell, part, x, y, lower, upper, fingers=5, w=3.0, l=0.5):
    """Parallel string devices on shared diffusion in one n-well tied to their source. Returns the well's right edge."""
    well_tap_column(cell, part, x, y, y + w, upper)
    device_x = x + 0.36 + 0.55
    pitch = l + 0.38
    end = device_x + 0.68 + fingers * l + (fingers - 1) * 0.38
    box(cell, "activ", device_x, y, end, y + w)
    box(cell, "psd", device_x - 0.3, y - 0.3, end + 0.3, y + w + 0.3)

    # gates joined by a poly bar above the channel
    bar_y = y + w + 0.3
    for finger in range(fingers):
        left = device_x + 0.34 + finger * pitch
        box(cell, "gatpoly", left, y - 0.18, left + l, bar_y)

    # Source columns fall to a strap below the channel, drain columns rise over the bar to a strap above
    strap_low, strap_high = y - 0.55, y + w + 0.72
    columns = [device_x + 0.34 + index * pitch - 0.19 for index in range(fingers + 1)]
    sources, drains = columns[0::2], columns[1::2]
    box(cell, "gatpoly", device_x + 0.34, bar_y - 0.15, max(device_x + 0.34 + fingers * pitch - 0.38, drains[-1] + 0.15),
        bar_y + 0.15)
    for index, column in enumerate(columns):
        top = contact_column(cell, column, y, y + w)
        if index % 2 == 0:
            box(cell, "metal1", column - METAL1_WIDTH / 2, strap_low, column + METAL1_WIDTH / 2, y + 0.3)
        else:
            square(cell, "cont", column, bar_y, CONTACT)
            box(cell, "metal1", column - METAL1_WIDTH / 2, top - 0.3, column + METAL1_WIDTH / 2, strap_high + 0.26)
    # Extend both straps past their end columns, so that each via has its Metal1 endcap
    box(cell, "metal1", sources[0] - 0.2, strap_low, sources[-1] + 0.2, strap_low + 0.26)
    box(cell, "metal1", drains[0] - 0.2, strap_high, drains[-1] + 0.2, strap_high + 0.26)
    via1(cell, sources[0], strap_low + 0.13)
    part.stubs.append((upper, sources[0], strap_low + 0.13))
    middle = drains[len(drains) // 2]
    via1(cell, middle, strap_high + 0.13)
    part.stubs.append((lower, middle, strap_high + 0.13))

    box(cell, "nwell", x - 0.24, y - 0.31, end + 0.31, y + w + 0.31)
    part.grow(x - 0.24, strap_low, end + 0.31, strap_high + 0.26)
    return end + 0.31


def diode_row(cell, y, positions, nodes):
    """One row of string wells, one a position in the order given. Returns the row's part."""
    part = Part()
    x = 0.0
    for number in positions:
        right = diode_well(cell, part, x, y, nodes[number - 1], nodes[number])
        x = right + 2.0 + 0.24

    # Tie the substrate under the row to VSS, so that the wells' junctions see a driven node
    substrate_tap(cell, part, -1.5, x - 2.0, y - 1.3, "VSS")
    return part


def gain_divider():
    nodes = ["VSS", "TAP"] + [f"n{index}" for index in range(2, 10)] + ["TOP"]
    # Keep every channel's tracks in string order, so that wiring couples neighbouring nodes only
    ports = ["TOP", "TAP", "VSS", "CLEAR"] + nodes[2:10]
    layout = Layout("gain_divider", ports, order=nodes + ["CLEAR"])
    cell = layout.cell

    # clamp switches
    # VSS and CLEAR run between the TAP and TOP tracks, which reach across the cell to the columns.
    clamps = [(0.3, 1.0, ("TAP", "CLEAR", "VSS")), (1.0, 1.0, ("TOP", "CLEAR", "VSS"))]
    layout.channel(row(layout, 0.0, clamps, "nmos", "VSS", thick=True), order=["TAP", "VSS", "CLEAR", "TOP"])

    # two wells a position, mirrored about the row's centre
    base = [9, 7, 5, 3, 1, 2, 4, 6, 8, 10]
    y = next_row(layout) + 1.3 + 0.6
    channel = layout.channel(diode_row(cell, y, base + base[::-1], nodes))

    # one compensation capacitor across each position, in string order
    caps = Part()
    cap_y = layout.top + 3.0
    x = 0.0
    for index, size in enumerate(CAPACITOR_SIDES):
        cap_cmim(cell, caps, x, cap_y, size, size, nodes[index + 1], nodes[index])
        x += size + 3.0

    # balance capacitors from the upper nodes to TOP
    for node, size in BALANCE_SIDES.items():
        cap_cmim(cell, caps, x, cap_y, size, size, "TOP", node)
        x += size + 3.0
    layout.drop(channel, caps)
    return layout.finish()


# ---------------------------------------------------------------------------------------------
# gain OTA

def gain_ota():
    layout = Layout("gain_ota", ["VDDA", "VSS", "INP", "INN", "OUT", "FOLDP", "FOLDN", "VBP", "VBPC"])
    cell = layout.cell

    # self-biased cascodes and folding sinks
    bottom = [(0.5, 10.0, ("mirror", "mirror", "casc_p")), (0.5, 10.0, ("casc_p", "mirror", "FOLDP")),
              (0.5, 10.0, ("OUT", "mirror", "casc_n")), (0.5, 10.0, ("casc_n", "mirror", "FOLDN")),
              (8.0, 2.0, ("FOLDP", "mirror", "VSS"), True), (8.0, 2.0, ("FOLDN", "mirror", "VSS"), True)]
    layout.channel(row(layout, 0.0, bottom, "nmos", "VSS"))

    # input pair, common centroid with a dummy at each end
    y = next_row(layout) + TAP_GAP + 0.6
    dummy = ("tail", "tail", "tail")
    pair = [(10.0, 1.0, dummy), (10.0, 1.0, ("FOLDP", "INP", "tail")), (10.0, 1.0, ("FOLDN", "INN", "tail")),
            (10.0, 1.0, ("FOLDN", "INN", "tail")), (10.0, 1.0, ("FOLDP", "INP", "tail")), (10.0, 1.0, dummy)]
    layout.channel(row(layout, y, pair, "pmos", "tail", thick=True))

    # tail and quarter-unit sources
    y = next_row(layout) + TAP_GAP + 0.6
    sources = [(2.0, 4.0, ("tail_m", "VBP", "VDDA")), (2.0, 1.0, ("tail", "VBPC", "tail_m"))]
    for branch, end in (("a", "mirror"), ("b", "OUT")):
        previous = "VDDA"
        for index in range(4):
            sources.append((2.0, 4.0, (f"src_{branch}{index}", "VBP", previous)))
            previous = f"src_{branch}{index}"
        sources.append((2.0, 1.0, (end, "VBPC", previous)))

    # divider current return at V_SG = 0
    sources += [(3.0, 0.5, ("OUT", "VDDA", "VDDA")) for _ in range(23)] + [(0.4, 0.5, ("OUT", "VDDA", "VDDA"))]
    layout.channel(row(layout, y, sources, "pmos", "VDDA"))
    return layout.finish()


# ---------------------------------------------------------------------------------------------
# trim DAC

def centroid_groups(rows, columns, groups):
    """Spread groups over a grid in point-symmetric pairs, each group reaching every radius."""
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    cells = [(r, c) for r in range(rows) for c in range(columns)]
    pairs, seen = [], set()
    for r, c in sorted(cells, key=lambda p: ((p[0] - centre[0]) ** 2 + (p[1] - centre[1]) ** 2, p)):
        if (r, c) in seen:
            continue
        mirror = (rows - 1 - r, columns - 1 - c)
        seen.update({(r, c), mirror})
        pairs.append(((r, c), mirror))
    need = {name: count for name, count in groups}
    total = dict(need)
    placed = {}
    singles = [name for name, count in groups if count % 2]
    if len(singles) % 2:
        raise ValueError("odd groups must come in twos to share a mirrored pair")
    for first, second in zip(singles[::2], singles[1::2]):
        a, b = pairs.pop(0)
        placed[a], placed[b] = first, second
        need[first] -= 1
        need[second] -= 1
    for a, b in pairs:
        name = max((n for n in need if need[n] > 0), key=lambda n: (need[n] / total[n], -total[n]))
        placed[a] = placed[b] = name
        need[name] -= 2
    if any(need.values()):
        raise ValueError("the grid does not hold the groups")
    return placed


def trim_dac():
    ports = ["VDDA", "VSS", "T0", "T1", "T2", "T3", "T4", "T5", "FOLDP", "FOLDN", "VBP", "VBPC"]
    layout = Layout("trim_dac", ports)
    cell = layout.cell

    # complement inverters, NMOS half
    inverters = [(0.3, 0.13, (f"T{bit}_n", f"T{bit}", "VSS")) for bit in range(6)]
    layout.channel(row(layout, 0.0, inverters, "nmos", "VSS"))

    # steering switches
    y = next_row(layout) + TAP_GAP + 0.6
    switches = []
    for bit in range(6):
        switches.append((1.0, 0.45, ("FOLDP", f"T{bit}", f"sink{bit}")))
        switches.append((1.0, 0.45, ("FOLDN", f"T{bit}_n", f"sink{bit}")))
    layout.channel(row(layout, y, switches, "nmos", "VSS", thick=True))

    # unit array: reference diodes, fixed unit and binary sinks in common centroid
    groups = [("fixed", 1), ("bit0", 1), ("bit1", 2), ("bit2", 4), ("bit3", 8), ("diode", 20),
              ("bit4", 16), ("bit5", 32)]
    rows, columns = 6, 14
    placed = centroid_groups(rows, columns, groups)
    drains = {"fixed": "FOLDN", "diode": "gate"} | {f"bit{bit}": f"sink{bit}" for bit in range(6)}
    for r in range(rows):
        y = next_row(layout) + TAP_GAP + 0.6
        units = [(2.0, 10.0, (drains[placed[(r, c)]], "gate", "VSS")) for c in range(columns)]
        layout.channel(row(layout, y, units, "nmos", "VSS", thick=True))

    # reference chain and the inverters' PMOS half
    y = next_row(layout) + TAP_GAP + 0.6
    chain = []
    previous = "VDDA"
    for index in range(16):
        chain.append((2.0, 4.0, (f"ref_{index}", "VBP", previous)))
        previous = f"ref_{index}"
    chain.append((2.0, 1.0, ("gate", "VBPC", previous)))
    chain += [(0.5, 0.13, (f"T{bit}_n", f"T{bit}", "VDDA")) for bit in range(6)]
    layout.channel(row(layout, y, chain, "pmos", "VDDA"))
    return layout.finish()


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    folder.mkdir(parents=True, exist_ok=True)
    for build in (gain_divider, gain_ota, trim_dac):
        cell = build()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        path = folder / f"{cell.name}.gds"
        library.write_gds(path)
        x0y0, x1y1 = cell.bounding_box()
        print(f"wrote {path}: {x1y1[0] - x0y0[0]:.1f} x {x1y1[1] - x0y0[1]:.1f} um", flush=True)


if __name__ == "__main__":
    main()
