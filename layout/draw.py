import gdstk

GRID = 0.005

LAYER = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "thickgateox": (44, 0),
    "salblock": (28, 0),
    "polyres": (128, 0),
    "extblock": (111, 0),
    "metal1": (8, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "mim": (36, 0),
    "vmim": (129, 0),
}
TEXT = {
    "metal1": (8, 25),
    "metal2": (10, 25),
    "metal3": (30, 25),
    "metal4": (50, 25),
    "metal5": (67, 25),
    "topmetal1": (126, 25),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS = ["via1", "via2", "via3", "via4"]

# RULE VALUES (um)
CONT = 0.16
CONT_SPACE = 0.18
CONT_TO_GATE = 0.11
CONT_IN_ACTIV = 0.07
ENDCAP = 0.18
VIA = 0.19
VIA_PITCH = 0.41
TRACK = 0.30          # Metal2 track and Metal3 column width
TRACK_PITCH = 0.56
COLUMN_PITCH = 0.60
PAD = 0.29            # Metal1 landing pad under a Via1


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Canvas:
    """One top cell, with rectangles on named layers."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.origin = (0.0, 0.0)

    def rect(self, layer, x0, y0, x1, y1):
        dx, dy = self.origin
        x0, x1 = sorted((snap(x0 + dx), snap(x1 + dx)))
        y0, y1 = sorted((snap(y0 + dy), snap(y1 + dy)))
        if x1 <= x0 or y1 <= y0:
            return
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def box(self, layer, cx, cy, width, height):
        self.rect(layer, cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2)

    def label(self, layer, text, x, y):
        number, texttype = TEXT[layer]
        dx, dy = self.origin
        self.cell.add(gdstk.Label(text, (snap(x + dx), snap(y + dy)), layer=number, texttype=texttype))

    def via(self, lower, cx, cy, columns=1, rows=1):
        """A via array from metal `lower` to the metal above, with square pads on both."""
        index = METALS.index(lower)
        pitch = VIA_PITCH if min(columns, rows) <= 3 else 0.5
        width = VIA + (columns - 1) * pitch
        height = VIA + (rows - 1) * pitch
        x0 = cx - width / 2
        y0 = cy - height / 2
        for i in range(columns):
            for j in range(rows):
                self.rect(VIAS[index], x0 + i * pitch, y0 + j * pitch,
                          x0 + i * pitch + VIA, y0 + j * pitch + VIA)
        # pads large enough for the minimum metal areas when they stand alone
        low = 0.12 if lower == "metal1" else 0.2
        self.box(lower, cx, cy, width + low, height + low)
        self.box(METALS[index + 1], cx, cy, width + 0.2, height + 0.2)

    def via_fill(self, lower, x0, y0, x1, y1):
        """As many vias as fit in the overlap box of two wide metals, 0.1 um in from its edges."""
        index = METALS.index(lower)
        columns = max(1, int((x1 - x0 - 0.2 - VIA) / 0.5) + 1)
        rows = max(1, int((y1 - y0 - 0.2 - VIA) / 0.5) + 1)
        span_x = VIA + (columns - 1) * 0.5
        span_y = VIA + (rows - 1) * 0.5
        sx = (x0 + x1 - span_x) / 2
        sy = (y0 + y1 - span_y) / 2
        for i in range(columns):
            for j in range(rows):
                self.rect(VIAS[index], sx + i * 0.5, sy + j * 0.5, sx + i * 0.5 + VIA, sy + j * 0.5 + VIA)

    def stack(self, lower, upper, cx, cy, columns=1, rows=1):
        for level in range(METALS.index(lower), METALS.index(upper)):
            self.via(METALS[level], cx, cy, columns, rows)

    def contacts_in(self, x0, y0, x1, y1, along="y"):
        """A single column (or row) of contacts centred in a box."""
        if along == "y":
            count = max(1, int((y1 - y0 - 2 * CONT_IN_ACTIV - CONT) / (CONT + CONT_SPACE) + 1e-6) + 1)
            span = count * CONT + (count - 1) * CONT_SPACE
            start = snap((y0 + y1 - span) / 2)
            cx = (x0 + x1) / 2
            for k in range(count):
                y = start + k * (CONT + CONT_SPACE)
                self.rect("cont", cx - CONT / 2, y, cx + CONT / 2, y + CONT)
        else:
            count = max(1, int((x1 - x0 - 2 * CONT_IN_ACTIV - CONT) / (CONT + CONT_SPACE) + 1e-6) + 1)
            span = count * CONT + (count - 1) * CONT_SPACE
            start = snap((x0 + x1 - span) / 2)
            cy = (y0 + y1) / 2
            for k in range(count):
                x = start + k * (CONT + CONT_SPACE)
                self.rect("cont", x, cy - CONT / 2, x + CONT, cy + CONT / 2)


# ELEMENTS
# An element is drawn with its own origin at the lower left of its body. Its pins
# are (x, net, side): a Metal1 stub leaves a "below" pin downwards from self.bottom and
# an "above" pin upwards from self.top, to a Metal2 track of the row's channel.

class Mos:
    """A row of gate fingers on one diffusion, each with its own gate and
    source/drain nets, so that interleaved and dummy fingers come from one strip."""

    def __init__(self, kind, w, l, gates, regions, strap=None):
        assert len(regions) == len(gates) + 1
        self.kind = kind
        self.w = snap(w)
        self.l = snap(l)
        self.gates = gates
        self.regions = regions
        self.pitch = snap(self.l + CONT + 2 * CONT_TO_GATE)
        self.width = snap(len(gates) * self.pitch + CONT + 2 * CONT_IN_ACTIV)
        self.strap = strap if strap is not None else len(set(gates)) == 1
        self.bottom = 0.0
        self.top = snap(self.w + (0.53 if self.strap else 0.48))
        self.extent = (-0.4, self.top + 0.4)

    def region_x(self, i):
        return snap(i * self.pitch + CONT_IN_ACTIV + CONT / 2)

    def gate_x(self, i):
        return snap(i * self.pitch + CONT_IN_ACTIV + CONT + CONT_TO_GATE + self.l / 2)

    def pins(self):
        pins = [(self.region_x(i), net, "below") for i, net in enumerate(self.regions)]
        if self.strap:
            middle = len(self.gates) // 2
            pins.append((self.gate_x(middle), self.gates[0], "above"))
        else:
            pins += [(self.gate_x(i), net, "above") for i, net in enumerate(self.gates)]
        return pins

    def draw(self, canvas, x, y):
        w, l = self.w, self.l
        canvas.rect("activ", x, y, x + self.width, y + w)
        for i in range(len(self.regions)):
            cx = x + self.region_x(i)
            canvas.contacts_in(cx - 0.15, y, cx + 0.15, y + w)
            canvas.rect("metal1", cx - CONT / 2, y, cx + CONT / 2, y + w)
        for i in range(len(self.gates)):
            gx = x + self.gate_x(i)
            if self.strap:
                canvas.rect("gatpoly", gx - l / 2, y - ENDCAP, gx + l / 2, y + w + 0.25)
                canvas.rect("cont", gx - CONT / 2, y + w + 0.32, gx + CONT / 2, y + w + 0.48)
            else:
                canvas.rect("gatpoly", gx - l / 2, y - ENDCAP, gx + l / 2, y + w + 0.48)
                canvas.rect("cont", gx - CONT / 2, y + w + 0.25, gx + CONT / 2, y + w + 0.41)
                canvas.rect("metal1", gx - CONT / 2, y + w + 0.20, gx + CONT / 2, y + w + 0.48)
        if self.strap:
            first = x + self.gate_x(0)
            last = x + self.gate_x(len(self.gates) - 1)
            canvas.rect("gatpoly", first - l / 2, y + w + 0.25, last + l / 2, y + w + 0.55)
            canvas.rect("metal1", first - 0.13, y + w + 0.27, last + 0.13, y + w + 0.53)
        if self.kind == "p":
            canvas.rect("psd", x - 0.18, y - 0.40, x + self.width + 0.18, y + w + 0.40)


class Rppd:
    """A straight rppd bar with a ContBar head at each end, after the kit's PCell."""

    def __init__(self, w, l, bottom_net, top_net):
        self.w = snap(w)
        self.l = snap(l)
        self.width = self.w
        self.bottom = -0.43
        self.top = snap(self.l + 0.43)
        self.extent = (-0.61, self.l + 0.61)
        self.nets = (bottom_net, top_net)

    def pins(self):
        return [(snap(self.w / 2), self.nets[0], "below"), (snap(self.w / 2), self.nets[1], "above")]

    def draw(self, canvas, x, y):
        w, l = self.w, self.l
        canvas.rect("gatpoly", x, y - 0.43, x + w, y + l + 0.43)
        canvas.rect("polyres", x, y, x + w, y + l)
        canvas.rect("salblock", x - 0.2, y, x + w + 0.2, y + l)
        canvas.rect("psd", x - 0.18, y - 0.61, x + w + 0.18, y + l + 0.61)
        canvas.rect("extblock", x - 0.18, y - 0.61, x + w + 0.18, y)
        canvas.rect("extblock", x - 0.2, y, x + w + 0.2, y + l)
        canvas.rect("extblock", x - 0.18, y + l, x + w + 0.18, y + l + 0.61)
        for head in (y - 0.36, y + l + 0.20):
            canvas.rect("cont", x + 0.07, head, x + w - 0.07, head + CONT)
        canvas.rect("metal1", x + 0.02, y - 0.43, x + w - 0.02, y - 0.13)
        canvas.rect("metal1", x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43)


class Cmim:
    """A cap_cmim after the kit's PCell, with via stacks from both plates down to
    Metal1: the bottom plate (Metal5) leaves below, the top plate (TopMetal1) above."""

    m5 = True

    def __init__(self, w, l, top_net, bottom_net):
        self.w = snap(w)
        self.l = snap(l)
        self.nets = (top_net, bottom_net)
        self.width = snap(self.w + 1.2)
        self.cx = snap(self.width / 2)
        self.bottom = -2.0 - PAD / 2
        self.top = snap(self.l + 2.1 + PAD / 2)
        self.extent = (-2.5, self.l + 2.9)
        self.m3_blocks = [(self.cx - 0.3, self.cx + 0.3)]

    def pins(self):
        return [(self.cx, self.nets[1], "below"), (self.cx, self.nets[0], "above")]

    def draw(self, canvas, x, y):
        w, l, cx = self.w, self.l, x + self.cx
        canvas.rect("mim", x + 0.6, y, x + 0.6 + w, y + l)
        canvas.rect("metal5", x, y - 0.6, x + w + 1.2, y + l + 0.6)
        canvas.rect("topmetal1", x + 0.56, y - 0.04, x + w + 0.64, y + l + 0.04)
        count_x = int((w - 0.76 - 0.42) / 1.26) + 1
        count_y = int((l - 0.76 - 0.42) / 1.26) + 1
        sx = x + 0.6 + (w - (count_x - 1) * 1.26 - 0.42) / 2
        sy = y + (l - (count_y - 1) * 1.26 - 0.42) / 2
        for i in range(count_x):
            for j in range(count_y):
                canvas.rect("vmim", sx + i * 1.26, sy + j * 1.26, sx + i * 1.26 + 0.42, sy + j * 1.26 + 0.42)
        # bottom plate down to Metal1
        canvas.rect("metal5", cx - 0.5, y - 2.5, cx + 0.5, y - 0.6)
        canvas.stack("metal1", "metal5", cx, y - 2.0)
        # top plate through TopVia1 to a Metal5 island, then down to Metal1
        canvas.rect("topmetal1", cx - 1.0, y + l, cx + 1.0, y + l + 2.9)
        canvas.rect("metal5", cx - 0.5, y + l + 1.6, cx + 0.5, y + l + 2.6)
        canvas.box("topvia1", cx, y + l + 2.1, 0.42, 0.42)
        canvas.stack("metal1", "metal5", cx, y + l + 2.1)


class OwnWell:
    """A PMOS element in an n-well of its own, for a bulk that is not vdd, with an
    n-well tie bar on each side. It sits in a row of a substrate group."""

    BAR = 0.42
    BAR_GAP = 0.5
    WELL = 0.62

    def __init__(self, inner, body):
        self.inner = inner
        self.body = body
        self.offset = self.WELL + self.BAR + self.BAR_GAP
        self.width = snap(inner.width + 2 * self.offset)
        self.bottom = inner.bottom
        self.top = inner.top
        self.extent = (-self.WELL, max(inner.extent[1], inner.w + self.WELL))

    def bars(self):
        return [self.WELL + self.BAR / 2, self.width - self.WELL - self.BAR / 2]

    def pins(self):
        pins = [(snap(dx + self.offset), net, side) for dx, net, side in self.inner.pins()]
        return pins + [(snap(bx), self.body, "below") for bx in self.bars()]

    def draw(self, canvas, x, y):
        self.inner.draw(canvas, x + self.offset, y)
        w = self.inner.w
        canvas.rect("nwell", x, y - self.WELL, x + self.width, y + w + self.WELL)
        for bx in self.bars():
            canvas.rect("activ", x + bx - self.BAR / 2, y, x + bx + self.BAR / 2, y + w)
            canvas.rect("metal1", x + bx - self.BAR / 2, y, x + bx + self.BAR / 2, y + w)
            canvas.contacts_in(x + bx - self.BAR / 2, y, x + bx + self.BAR / 2, y + w)


class Tap:
    """A well or substrate tie bar in a row."""

    BAR = 0.42

    def __init__(self, kind, net, height):
        self.kind = kind
        self.net = net
        self.w = snap(max(height, 1.0))
        self.width = self.BAR
        self.bottom = 0.0
        self.top = self.w
        self.extent = (-0.1, self.w + 0.1)

    def pins(self):
        return [(snap(self.BAR / 2), self.net, "below")]

    def draw(self, canvas, x, y):
        canvas.rect("activ", x, y, x + self.BAR, y + self.w)
        canvas.rect("metal1", x, y, x + self.BAR, y + self.w)
        canvas.contacts_in(x, y, x + self.BAR, y + self.w)
        if self.kind == "n":
            canvas.rect("psd", x - 0.1, y - 0.1, x + self.BAR + 0.1, y + self.w + 0.1)


class Spacer:
    """Empty room in a row."""

    def __init__(self, width):
        self.width = width
        self.bottom = 0.0
        self.top = 0.0
        self.extent = (0.0, 0.0)

    def pins(self):
        return []

    def draw(self, canvas, x, y):
        pass


# ROWS, GROUPS AND THE CELL PLAN

class Row:
    def __init__(self, elements, gap=1.2):
        self.elements = elements
        self.gap = gap
        self.width = sum(e.width for e in elements) + gap * (len(elements) - 1)


class Group:
    """Rows of one well type inside one guard ring: a substrate-tie ring for "n",
    an n-well with its tie ring for "p". `body` is the ring's net. Rows in an
    n-well get a tie at each end as well, to keep every PMOS within the 20 um
    latch-up distance of a tie."""

    def __init__(self, kind, body, rows):
        self.kind = kind
        self.body = body
        self.rows = rows
        if kind == "p":
            for row in rows:
                height = min(4.0, max(getattr(e, "w", 1.0) for e in row.elements))
                row.elements = [Tap("p", body, height)] + row.elements + [Tap("p", body, height)]
                row.width = sum(e.width for e in row.elements) + row.gap * (len(row.elements) - 1)


RING = 0.42           # tie ring diffusion width
RING_MARGIN = 1.2     # ring inner edge to the rows and channels
GROUP_GAP = {("n", "n"): 1.0, ("n", "p"): 2.0, ("p", "n"): 2.0, ("p", "p"): 3.4}


class Plan:
    """Places groups bottom to top at a common width, then wires every net
    with Metal1 stubs, Metal2 tracks (one channel below and one above each row)
    and one Metal3 column per net that spans channels."""

    def __init__(self, name, groups, ports, width=None):
        self.name = name
        self.groups = groups
        self.ports = ports
        inner = max(row.width for g in groups for row in g.rows)
        self.inner = snap(max(inner, width or 0))
        self.canvas = Canvas(name)

    # channel bookkeeping: a channel is a list of (x, net) pins; rings take a slot too
    def build(self, canvas=None):
        if canvas is not None:
            self.canvas = canvas
        canvas = self.canvas
        x_inner0 = RING + RING_MARGIN
        x_inner1 = x_inner0 + self.inner
        self.x_inner = (x_inner0, x_inner1)

        channels = []           # dicts: pins, kind, group, row
        placements = []         # (group index, row index, element, x)
        blocks = []             # Metal3 inside elements: x0, x1, channel below, channel above
        for gi, group in enumerate(self.groups):
            channels.append({"pins": [], "kind": "ring", "group": gi, "side": "bottom"})
            for ri, row in enumerate(group.rows):
                below = {"pins": [], "kind": "below", "group": gi, "row": ri}
                above = {"pins": [], "kind": "above", "group": gi, "row": ri}
                x = x_inner0 + (self.inner - row.width) / 2
                for element in row.elements:
                    x = snap(x)
                    placements.append((gi, ri, element, x))
                    for bx0, bx1 in getattr(element, "m3_blocks", []):
                        blocks.append((x + bx0, x + bx1, len(channels), len(channels) + 1))
                    for dx, net, side in element.pins():
                        (below if side == "below" else above)["pins"].append((snap(x + dx), net))
                    x += element.width + row.gap
                channels.append(below)
                channels.append(above)
            channels.append({"pins": [], "kind": "ring", "group": gi, "side": "top"})

        # nets and the channels they touch
        span = {}
        for ci, channel in enumerate(channels):
            for _, net in channel["pins"]:
                low, high = span.get(net, (ci, ci))
                span[net] = (min(low, ci), max(high, ci))
        for gi, group in enumerate(self.groups):
            ring_ci = next(ci for ci, c in enumerate(channels)
                           if c["kind"] == "ring" and c["group"] == gi and c["side"] == "bottom")
            low, high = span.get(group.body, (ring_ci, ring_ci))
            span[group.body] = (min(low, ring_ci), max(high, ring_ci))

        needs_column = [net for net, (low, high) in span.items() if high > low or net in self.ports]

        # columns: nearest free slot to the pins' median
        slots = []
        x = x_inner0 + 0.4
        while x <= x_inner1 - 0.4:
            slots.append(snap(x))
            x += COLUMN_PITCH
        taken = {}              # slot -> list of (low, high)
        self.column_x = {}
        order = sorted(needs_column, key=lambda n: -(span[n][1] - span[n][0]))
        for net in order:
            xs = sorted(px for c in channels for px, pn in c["pins"] if pn == net)
            want = xs[len(xs) // 2] if xs else (x_inner0 + x_inner1) / 2
            low, high = span[net]
            best = None
            for slot in sorted(slots, key=lambda s: abs(s - want)):
                if not all(h < low - 1 or l > high + 1 for l, h in taken.get(slot, [])):
                    continue
                if any(low <= below < above <= high and bx0 - 0.5 < slot < bx1 + 0.5
                       for bx0, bx1, below, above in blocks):
                    continue
                best = slot
                break
            if best is None:
                raise RuntimeError(f"{self.name}: no column for {net}")
            taken.setdefault(best, []).append((low, high))
            self.column_x[net] = best

        # tracks: left-edge packing inside each channel
        for channel in channels:
            intervals = {}
            for px, net in channel["pins"]:
                intervals.setdefault(net, []).append(px)
            spans = []
            for net, xs in intervals.items():
                if net in self.column_x:
                    xs = xs + [self.column_x[net]]
                x0, x1 = min(xs) - 0.15, max(xs) + 0.15
                if x1 - x0 < 0.5:
                    x0, x1 = (x0 + x1) / 2 - 0.25, (x0 + x1) / 2 + 0.25
                spans.append((x0, x1, net))
            spans.sort()
            tracks = []         # each: list of spans
            assignment = {}
            for x0, x1, net in spans:
                for ti, track in enumerate(tracks):
                    if track[-1][1] + 0.3 <= x0:
                        track.append((x0, x1, net))
                        assignment[net] = ti
                        break
                else:
                    tracks.append([(x0, x1, net)])
                    assignment[net] = len(tracks) - 1
            channel["tracks"] = tracks
            channel["assignment"] = assignment

        # vertical placement
        self.bands = []
        y = 0.0
        group_box = []
        row_y = {}
        track_y = {}            # (channel index, track index) -> y
        ring_y = {}
        ci = 0
        previous_kind = None
        for gi, group in enumerate(self.groups):
            if previous_kind is not None:
                y += GROUP_GAP[(previous_kind, group.kind)]
            previous_kind = group.kind
            y0 = y
            ring_y[(gi, "bottom")] = y + RING / 2
            y += RING + RING_MARGIN
            ci += 1
            for ri, row in enumerate(group.rows):
                below, above = channels[ci], channels[ci + 1]
                bottom = min(e.bottom for e in row.elements)
                top = max(e.top for e in row.elements)
                high_extent = max(e.extent[1] for e in row.elements)
                # below: track 0 nearest the row
                count = len(below["tracks"])
                nearest = y + TRACK / 2 + (count - 1) * TRACK_PITCH
                for ti in range(count):
                    track_y[(ci, ti)] = snap(nearest - ti * TRACK_PITCH)
                start = y
                if count:
                    y = nearest + TRACK / 2 + 0.45
                low_extent = min(e.extent[0] for e in row.elements)
                origin = snap(max(y - bottom, start - low_extent))
                row_y[(gi, ri)] = origin
                self.bands.append((origin + low_extent, origin + high_extent,
                                   any(getattr(e, "m5", False) for e in row.elements)))
                count = len(above["tracks"])
                nearest = origin + top + 0.45
                for ti in range(count):
                    track_y[(ci + 1, ti)] = snap(nearest + ti * TRACK_PITCH)
                y = nearest + (count - 1) * TRACK_PITCH + TRACK / 2 if count else origin + top
                y = max(y, origin + high_extent) + 0.8
                ci += 2
            y += RING_MARGIN - 0.8
            ring_y[(gi, "top")] = y + RING / 2
            y += RING
            ci += 1
            group_box.append((y0, y))
        self.height = y
        self.width = x_inner1 + RING_MARGIN + RING
        self.group_box = group_box

        # draw elements
        for gi, ri, element, x in placements:
            element.draw(canvas, x, row_y[(gi, ri)])

        # stubs and tracks
        net_track_y = {}
        for ci, channel in enumerate(channels):
            if channel["kind"] == "ring":
                continue
            gi, ri = channel["group"], channel["row"]
            elements = [(e, x) for g, r, e, x in placements if g == gi and r == ri]
            for ti, track in enumerate(channel["tracks"]):
                ty = track_y[(ci, ti)]
                for x0, x1, net in track:
                    canvas.rect("metal2", x0, ty - TRACK / 2, x1, ty + TRACK / 2)
                    net_track_y.setdefault(net, []).append(ty)
            for element, ex in elements:
                for dx, net, side in element.pins():
                    if side != channel["kind"]:
                        continue
                    px = snap(ex + dx)
                    ty = track_y[(ci, channel["assignment"][net])]
                    start = row_y[(gi, ri)] + (element.bottom if side == "below" else element.top)
                    if side == "below":
                        canvas.rect("metal1", px - CONT / 2, ty - PAD / 2, px + CONT / 2, start + 0.01)
                    else:
                        canvas.rect("metal1", px - CONT / 2, start - 0.01, px + CONT / 2, ty + PAD / 2)
                    canvas.box("metal1", px, ty, PAD, PAD)
                    canvas.box("via1", px, ty, VIA, VIA)

        self.track_y = {net: list(ys) for net, ys in net_track_y.items()}

        # rings
        for gi, group in enumerate(self.groups):
            self.draw_ring(gi, group, ring_y[(gi, "bottom")] - RING / 2, ring_y[(gi, "top")] + RING / 2)
            net_track_y.setdefault(group.body, []).append(("ring", ring_y[(gi, "bottom")]))

        # columns
        self.column_span = {}
        for net, cx in self.column_x.items():
            ys = [v if not isinstance(v, tuple) else v[1] for v in net_track_y.get(net, [])]
            for v in net_track_y.get(net, []):
                if isinstance(v, tuple):
                    canvas.box("via1", cx, v[1], VIA, VIA)
                    canvas.box("metal2", cx, v[1], 0.36, 0.42)
                    canvas.box("via2", cx, v[1], VIA, VIA)
                else:
                    canvas.box("via2", cx, v, VIA, VIA)
            y0, y1 = min(ys), max(ys)
            if y1 - y0 < 0.2:
                y0, y1 = (y0 + y1) / 2 - 0.05, (y0 + y1) / 2 + 0.05
            canvas.rect("metal3", cx - TRACK / 2, y0 - 0.2, cx + TRACK / 2, y1 + 0.2)
            self.column_span[net] = (y0 - 0.2, y1 + 0.2)

        for port in self.ports:
            cx = self.column_x[port]
            y0, y1 = self.column_span[port]
            canvas.label("metal3", port, cx, (y0 + y1) / 2)

        canvas.rect("thickgateox", -0.6, -0.6, self.width + 0.6, self.height + 0.6)
        return canvas

    def draw_ring(self, gi, group, y0, y1):
        ring(self.canvas, group.kind, 0.0, y0, self.width, y1)


def ring(canvas, kind, x0, y0, x1, y1):
    """A tie ring: substrate ties in pSD for "n", n-well ties inside their n-well for "p"."""
    sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
             (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        canvas.rect("activ", sx0, sy0, sx1, sy1)
        canvas.rect("metal1", sx0, sy0, sx1, sy1)
    canvas.contacts_in(x0 + RING, y0, x1 - RING, y0 + RING, along="x")
    canvas.contacts_in(x0 + RING, y1 - RING, x1 - RING, y1, along="x")
    canvas.contacts_in(x0, y0, x0 + RING, y1, along="y")
    canvas.contacts_in(x1 - RING, y0, x1, y1, along="y")
    if kind == "n":
        canvas.rect("psd", x0 - 0.1, y0 - 0.1, x1 + 0.1, y0 + RING + 0.1)
        canvas.rect("psd", x0 - 0.1, y1 - RING - 0.1, x1 + 0.1, y1 + 0.1)
        canvas.rect("psd", x0 - 0.1, y0 - 0.1, x0 + RING + 0.1, y1 + 0.1)
        canvas.rect("psd", x1 - RING - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    else:
        canvas.rect("nwell", x0 - 0.62, y0 - 0.62, x1 + 0.62, y1 + 0.62)


class PowerArray:
    """An output device and its replica finger: rows of two-finger units (drain,
    gate, source, gate, drain), each unit on a diffusion of its own, so that every
    finger has the same surroundings. The replica is one finger of one unit, whose
    other finger is an ordinary output finger; only its drain metal differs. Unit
    codes: OO two output fingers, OR output and replica, DO dummy and output, DD dummy.

    Per row, bottom to top: a tie strip under the source bus (Metal3), the gate
    strap (poly bus and Metal1, fed from both ends by Metal4 lines), the fingers,
    and the drain bus (Metal3). Source and drain strips run up and down on Metal2."""

    GAP = 0.40
    BUS = 3.0

    def __init__(self, kind, w, l, rows, nets):
        self.kind = kind
        self.w = snap(w)
        self.l = snap(l)
        self.rows = rows
        self.nets = nets
        self.pitch = snap(self.l + CONT + 2 * CONT_TO_GATE)
        self.unit = snap(2 * self.pitch + CONT + 2 * CONT_IN_ACTIV)
        self.unit_pitch = snap(self.unit + self.GAP)
        longest = max(len(r) for r in rows) * self.unit_pitch - self.GAP
        self.feed_left = snap(RING + 0.8 + 0.25)
        self.x0 = snap(self.feed_left + 1.45)
        self.x1 = snap(self.x0 + longest)
        self.feed_right = snap(self.x1 + 1.45)
        self.width = snap(self.feed_right + 1.05 + RING)
        self.row_pitch = snap(self.BUS + 0.9 + self.w + 1.0 + self.BUS + 1.0)
        self.height = snap(2 * (RING + 1.0) + len(rows) * self.row_pitch - 1.0)

    def draw(self, canvas, x, y):
        """Draws at (x, y); returns buses [(net, x0, y0, x1, y1)], replica points and feed lines."""
        w, l = self.w, self.l
        nets = self.nets
        buses = []
        replicas = []
        ring(canvas, "n" if self.kind == "n" else "p", x, y, x + self.width, y + self.height)
        for r, codes in enumerate(self.rows):
            base = y + RING + 1.0 + r * self.row_pitch
            active = base + self.BUS + 0.9
            row_width = len(codes) * self.unit_pitch - self.GAP
            start = x + self.x0 + (self.x1 - self.x0 - row_width) / 2

            # tie strip and its vias up to the source bus
            canvas.rect("activ", x, base + 0.3, x + self.width, base + 0.72)
            canvas.rect("metal1", x, base + 0.3, x + self.width, base + 0.72)
            canvas.contacts_in(x + RING, base + 0.3, x + self.width - RING, base + 0.72, along="x")
            if self.kind == "n":
                canvas.rect("psd", x, base + 0.2, x + self.width, base + 0.82)
            tx = x + self.x0 + 1.0
            while tx < x + self.x1 - 1.0:
                canvas.via("metal1", tx, base + 0.51)
                canvas.via("metal2", tx, base + 0.51)
                tx += 3.0
            canvas.rect("metal3", x + self.x0, base, x + self.x1, base + self.BUS)
            buses.append((nets["source"], x + self.x0, base, x + self.x1, base + self.BUS))
            top_bus = active + w + 1.0
            canvas.rect("metal3", x + self.x0, top_bus, x + self.x1, top_bus + self.BUS)
            buses.append((nets["drain"], x + self.x0, top_bus, x + self.x1, top_bus + self.BUS))

            if self.kind == "p":
                canvas.rect("psd", start - 0.18, active - 0.40, start + row_width + 0.18, active + w + 0.40)

            # gate strap with its feeds
            strap = active - 0.40
            canvas.rect("metal1", x + self.feed_left - 0.25, strap - 0.13, x + self.feed_right + 0.25, strap + 0.13)
            for fx in (self.feed_left, self.feed_right):
                canvas.stack("metal1", "metal4", x + fx, strap)
            real_gates = []

            for u, code in enumerate(codes):
                ux = start + u * self.unit_pitch
                canvas.rect("activ", ux, active, ux + self.unit, active + w)
                roles = {"OO": "DSD", "OR": "DSR", "DO": "SSD", "DD": "SSS"}[code]
                dummies = {"OO": (), "OR": (), "DO": (0,), "DD": (0, 1)}[code]
                for k, role in enumerate(roles):
                    cx = ux + CONT_IN_ACTIV + CONT / 2 + k * self.pitch
                    canvas.contacts_in(cx - 0.15, active, cx + 0.15, active + w)
                    canvas.rect("metal1", cx - 0.15, active, cx + 0.15, active + w)
                    count = int((w - 0.2 - VIA) / VIA_PITCH) + 1
                    vy = active + (w - (count - 1) * VIA_PITCH - VIA) / 2
                    for n in range(count):
                        canvas.rect("via1", cx - VIA / 2, vy + n * VIA_PITCH, cx + VIA / 2, vy + n * VIA_PITCH + VIA)
                    if role == "D":
                        canvas.rect("metal2", cx - 0.15, active, cx + 0.15, top_bus + self.BUS - 0.1)
                        self.via_column(canvas, "via2", cx, top_bus + 0.1, top_bus + self.BUS - 0.1)
                    elif role == "S":
                        canvas.rect("metal2", cx - 0.15, base + 1.3, cx + 0.15, active + w)
                        self.via_column(canvas, "via2", cx, base + 1.4, base + self.BUS - 0.1)
                    else:
                        canvas.rect("metal2", cx - 0.15, active, cx + 0.15, active + w)
                        canvas.via("metal2", cx, active + w / 2)
                        canvas.via("metal3", cx, active + w / 2)
                        canvas.via("metal4", cx, active + w / 2)
                        replicas.append((cx, active + w / 2))
                    if dummies and k <= max(dummies) + 1:
                        canvas.rect("metal1", cx - 0.15, active + w, cx + 0.15, active + w + 0.48)
                for j in range(2):
                    gx = ux + CONT_IN_ACTIV + CONT + CONT_TO_GATE + l / 2 + j * self.pitch
                    if j in dummies:
                        canvas.rect("gatpoly", gx - l / 2, active - ENDCAP, gx + l / 2, active + w + 0.48)
                        canvas.rect("cont", gx - CONT / 2, active + w + 0.25, gx + CONT / 2, active + w + 0.41)
                    else:
                        canvas.rect("gatpoly", gx - l / 2, active - 0.25, gx + l / 2, active + w + ENDCAP)
                        canvas.rect("cont", gx - CONT / 2, strap - CONT / 2, gx + CONT / 2, strap + CONT / 2)
                        real_gates.append(gx)
                if dummies:
                    last = max(dummies) + 1
                    canvas.rect("metal1", ux, active + w + 0.20,
                                ux + CONT_IN_ACTIV + CONT / 2 + last * self.pitch + 0.15, active + w + 0.48)
            canvas.rect("gatpoly", min(real_gates) - l / 2, active - 0.55, max(real_gates) + l / 2, active - 0.25)

        if self.kind == "p":
            canvas.rect("nwell", x - 0.62, y - 0.62, x + self.width + 0.62, y + self.height + 0.62)
        feeds = [(x + fx, y + RING + 0.5, y + self.height - RING - 0.5) for fx in (self.feed_left, self.feed_right)]
        for fx, fy0, fy1 in feeds:
            canvas.rect("metal4", fx - 0.3, fy0, fx + 0.3, fy1)
        return buses, replicas, feeds

    @staticmethod
    def via_column(canvas, layer, cx, y0, y1):
        count = int((y1 - y0 - VIA) / VIA_PITCH) + 1
        vy = (y0 + y1 - (count - 1) * VIA_PITCH - VIA) / 2
        for n in range(count):
            canvas.rect(layer, cx - VIA / 2, vy + n * VIA_PITCH, cx + VIA / 2, vy + n * VIA_PITCH + VIA)
