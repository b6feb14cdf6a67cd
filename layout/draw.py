import pya

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

GRID = 0.005
WIRE = 0.2  # Metal2 to Metal4 tracks and stubs
PAD = 0.4  # Metal2 to Metal5 landing pads, above the minimum area
PAD_M1 = 0.31  # Metal1 landing pads, above the minimum area
CUT = 0.19
CONT = 0.16
TRACK_PITCH = 0.5
COLUMN_PITCH = 0.6


def snap(value):
    return round(value / GRID) * GRID


class Block:
    """One top cell drawn from the kit's PCells, with its own wires."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layer_index = {}

    def layer(self, name, datatype=None):
        number, default = LAYERS[name]
        key = (number, default if datatype is None else datatype)
        if key not in self.layer_index:
            self.layer_index[key] = self.layout.layer(*key)
        return self.layer_index[key]

    def box(self, layer, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layer(layer)).insert(box)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"PCell {name} did not build")
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
        return cell

    def shapes_of(self, cell, layer):
        index = self.layer(layer)
        return [shape.dbox for shape in cell.shapes(index).each()]

    def label(self, layer, x, y, text, half=0.1):
        # pin shape and text, as the kit's layer map has them
        self.box_on(layer, 2, x - half, y - half, x + half, y + half)
        number, _ = LAYERS[layer]
        index = self.layout.layer(number, 25)
        self.top.shapes(index).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))

    def box_on(self, layer, datatype, x1, y1, x2, y2):
        box = pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        self.top.shapes(self.layer(layer, datatype)).insert(box)

    def via(self, lower, x, y):
        """Cut between lower metal (1 to 4) and the next, with landing pads on both."""
        self.square(VIAS[lower - 1], x, y, CUT)
        self.square(METALS[lower - 1], x, y, PAD_M1 if lower == 1 else PAD)
        self.square(METALS[lower], x, y, PAD)

    def cut(self, lower, x, y):
        """Cut alone, where the wires on both sides already enclose it."""
        self.square(VIAS[lower - 1], x, y, CUT)

    def stack(self, lower, upper, x, y):
        for level in range(lower, upper):
            self.via(level, x, y)

    def write(self, path):
        self.layout.write(path)


class Mos:
    """A PCell transistor with its gate contact above the active and pads below each strip."""

    def __init__(self, block, kind, w, l, ng, x, y):
        self.block = block
        self.kind = kind
        self.x = x
        self.y = y
        cell = block.pcell(kind, {"w": w, "l": l, "ng": str(ng)}, x, y)
        active = cell.dbbox_per_layer(block.layer("Activ"))
        self.width = active.width()
        self.height = active.height()
        strips = sorted(block.shapes_of(cell, "Metal1"), key=lambda box: box.left)
        gates = sorted(block.shapes_of(cell, "GatPoly"), key=lambda box: box.left)
        self.strips = sorted({round(x + box.center().x, 3) for box in strips})
        if len(self.strips) != ng + 1:
            raise RuntimeError(f"{kind} {w} {l} ng={ng}: {len(self.strips)} strips")
        self.gates = [(x + box.left, x + box.right) for box in gates]
        self.top = y + self.height
        self.gate_y = self.top + 0.5
        self.pad_y = y - 0.5

        # gate bar and contact
        left = min(g[0] for g in self.gates)
        right = max(g[1] for g in self.gates)
        middle = (self.gates[0][0] + self.gates[0][1]) / 2
        left = min(left, middle - 0.15)
        right = max(right, middle + 0.15)
        for g_left, g_right in self.gates:
            block.box("GatPoly", g_left, self.top, g_right, self.gate_y + 0.15)
        block.box("GatPoly", left, self.gate_y - 0.15, right, self.gate_y + 0.15)
        self.gate_x = middle
        block.square("Cont", middle, self.gate_y, CONT)
        block.square("Metal1", middle, self.gate_y, PAD_M1)

        # strip extensions down to their pads
        for sx in self.strips:
            block.box("Metal1", sx - 0.08, self.pad_y, sx + 0.08, y + 0.1)

    @property
    def right(self):
        return self.x + self.width



# ROWS AND CHANNELS
# Rows are placed from the top down. Gates and taps rise on Metal4 into the channel above their
# row, source and drain strips drop on Metal2 into the channel below. Each channel gives every
# net that enters it one Metal3 track. A net that enters several channels is joined by a
# Metal2 column on the right, or by a Metal4 column placed among its own devices.

GROUP_GAP = 3.0  # keeps wells of different nets 1.8 um apart
DEVICE_GAP = 0.6
TAP_HEIGHT = 1.0


class Device:
    def __init__(self, name, w, l, ng, strips, gate, at=None):
        self.name = name
        self.at = at  # left edge of the active, where it must line up with another row
        self.w = w
        self.l = l
        self.ng = ng
        self.strip_nets = strips
        self.gate_net = gate
        self.mos = None


class Group:
    def __init__(self, kind, well, devices, shift=0.0):
        self.kind = kind
        self.well = well
        self.devices = devices
        self.shift = shift  # extra space before the group


class Floorplan:
    def __init__(self, block, rows, direct=(), x0=0.0, ends=None, column_order=(), local=()):
        self.block = block
        self.rows = rows
        self.direct = set(direct)
        self.ends = ends or {}  # channel -> (nets at the top, nets at the bottom), to keep nets apart
        self.column_order = list(column_order)
        self.local = set(local)  # nets joined by a Metal4 column among their own devices
        self.local_columns = {}
        self.column_span = {}
        self.x0 = x0
        self.up = [[] for _ in range(len(rows) + 1)]  # channel -> [(net, x, y)]
        self.down = [[] for _ in range(len(rows) + 1)]
        self.direct_pads = {}
        self.tracks = {}  # (channel, net) -> y
        self.columns = {}

    def heights(self, row):
        return max(float(device.w.rstrip("u")) / device.ng for group in row for device in group.devices)

    def channel_nets(self, index):
        nets = []
        if index > 0:
            for group in self.rows[index - 1]:
                for device in group.devices:
                    nets += [n for n in device.strip_nets if n not in self.direct]
        if index < len(self.rows):
            for group in self.rows[index]:
                nets.append(group.well)
                nets += [device.gate_net for device in group.devices]
        ordered = []
        for net in nets:
            if net not in ordered:
                ordered.append(net)
        first, last = self.ends.get(index, ((), ()))
        first = [net for net in first if net in ordered or net is None]
        last = [net for net in last if net in ordered or net is None]
        middle = [net for net in ordered if net not in first and net not in last]
        return first + middle + last  # None leaves a track empty

    def place(self, top_y=0.0, min_tracks=3):
        block = self.block
        y_cursor = top_y
        for index in range(len(self.rows) + 1):
            nets = self.channel_nets(index)
            count = max(len(nets), min_tracks)
            first = y_cursor - 0.4
            for k, net in enumerate(nets):
                if net is not None:
                    self.tracks[(index, net)] = first - k * TRACK_PITCH
            bottom = first - (count - 1) * TRACK_PITCH - 0.4
            self.channel_bottom = bottom
            if index == len(self.rows):
                break
            row = self.rows[index]
            height = self.heights(row)
            y = bottom - 0.4 - TAP_HEIGHT - 1.0 - height
            self.place_row(index, row, y, height)
            y_cursor = y - 0.5 - 0.3
        self.bottom = self.channel_bottom

    def place_row(self, index, row, y, height):
        block = self.block
        x = self.x0
        tap_y = y + height + 1.0
        for group in row:
            x += group.shift
            start = None
            for device in group.devices:
                if device.at is not None:
                    x = device.at
                start = x if start is None else start
                mos = Mos(block, group.kind, device.w, f"{device.l}u", device.ng, x, y)
                device.mos = mos
                x = mos.right + DEVICE_GAP
                self.up[index].append((device.gate_net, mos.gate_x, mos.gate_y))
                if len(device.strip_nets) != len(mos.strips):
                    raise RuntimeError(f"{device.name}: strip nets do not match")
                for net, sx in zip(device.strip_nets, mos.strips):
                    if net in self.direct:
                        self.direct_pads.setdefault(net, []).append((sx, mos.pad_y))
                    else:
                        self.down[index + 1].append((net, sx, mos.pad_y))
            end = x - DEVICE_GAP

            # tap strip above the gates
            tap_left = start - 1.0
            tap = "ntap1" if group.kind == "pmos" else "ptap1"
            block.pcell(tap, {"w": f"{end - tap_left:.3f}u", "l": f"{TAP_HEIGHT}u"}, tap_left, tap_y)
            self.up[index].append((group.well, tap_left + 0.4, tap_y + TAP_HEIGHT / 2))
            if group.kind == "pmos":
                block.box("NWell", tap_left - 0.4, y - 0.45, end + 0.45, tap_y + TAP_HEIGHT + 0.35)
                block.box("pSD", start - 0.3, y - 0.3, end + 0.3, y + height + 0.3)
            x = end + GROUP_GAP
        self.right = max(getattr(self, "right", 0.0), x)

    def wire(self, labels=()):
        block = self.block
        spans = self.spans = {}
        for index in range(len(self.rows) + 1):
            for net, x, y in self.up[index]:
                track = self.tracks[(index, net)]
                block.stack(1, 4, x, y)
                block.box("Metal4", x - WIRE / 2, y, x + WIRE / 2, track + 0.15)
                block.cut(3, x, track)
                spans.setdefault((index, net), []).append(x)
            for net, x, y in self.down[index]:
                track = self.tracks[(index, net)]
                block.square("Metal1", x, y, PAD_M1)
                block.cut(1, x, y)
                block.box("Metal2", x - WIRE / 2, y + 0.15, x + WIRE / 2, track - 0.15)
                block.cut(2, x, track)
                spans.setdefault((index, net), []).append(x)

        # columns for nets in several channels, and for labelled nets
        channels = {}
        for (index, net) in spans:
            channels.setdefault(net, []).append(index)
        for net in sorted(self.local):
            if net in channels:
                self.local_columns[net] = self.free_x(net, channels[net], spans)
        x_column = self.right + 1.0
        def rank(net):
            if net in self.column_order:
                return (0, self.column_order.index(net), net)
            return (1 if net in labels else 2, 0, net)

        for net in sorted(channels, key=rank):
            if net in self.local_columns:
                continue
            if len(channels[net]) > 1 or net in labels:
                self.columns[net] = x_column
                x_column += COLUMN_PITCH
        self.column_right = x_column

        for (index, net), xs in spans.items():
            track = self.tracks[(index, net)]
            right = max(xs)
            left = min(xs)
            if net in self.columns:
                right = self.columns[net]
                block.cut(2, right, track)
            if net in self.local_columns:
                x = self.local_columns[net]
                left, right = min(left, x), max(right, x)
                block.cut(3, x, track)
            right = max(right, left + 0.5)  # minimum area
            block.box("Metal3", left - 0.15, track - WIRE / 2, right + 0.15, track + WIRE / 2)

        for net, x in self.local_columns.items():
            ys = [self.tracks[(index, net)] for index in channels[net]]
            self.column_span[net] = (min(ys), max(ys))
            top = max(max(ys) + 0.15, min(ys) + 0.6)
            block.box("Metal4", x - WIRE / 2, min(ys) - 0.15, x + WIRE / 2, top)

        for net, x in self.columns.items():
            ys = [self.tracks[(index, net)] for index in channels[net]]
            self.column_span[net] = (min(ys), max(ys))
            top = max(max(ys) + 0.15, min(ys) + 0.6)  # a lone junction still needs the minimum area
            block.box("Metal2", x - WIRE / 2, min(ys) - 0.15, x + WIRE / 2, top)

        # short drops between aligned strips of neighbouring rows
        for net, pads in self.direct_pads.items():
            xs = {round(x, 3) for x, _ in pads}
            if len(pads) != 2 or len(xs) != 1:
                raise RuntimeError(f"direct net {net} is not two aligned strips")
            x = pads[0][0]
            for _, y in pads:
                block.square("Metal1", x, y, PAD_M1)
                block.cut(1, x, y)
            low = min(y for _, y in pads)
            high = max(y for _, y in pads)
            block.box("Metal2", x - WIRE / 2, low - 0.15, x + WIRE / 2, high + 0.15)

    def free_x(self, net, indices, spans):
        """An x near the net's own strips and gates where a Metal4 column meets no other Metal4."""
        xs = [x for index in indices for x in spans[(index, net)]]
        centre = sum(xs) / len(xs)
        first, last = min(indices), max(indices)
        low = self.tracks[(last, net)] - 0.5
        high = self.tracks[(first, net)] + 0.5
        blocked = []
        for index in range(first, last + 1):
            for net_up, x, y in self.up[index]:
                if y <= high and self.tracks[(index, net_up)] >= low:
                    blocked.append(x)
        blocked += list(self.local_columns.values())
        for step in range(0, 20000):
            for x in (centre + step * GRID * 2, centre - step * GRID * 2):
                if x < self.x0 or x > self.right:
                    continue
                if all(abs(x - other) > 0.52 for other in blocked):
                    return snap(x)
        raise RuntimeError(f"no free column for {net}")

    def extend_column(self, net, y):
        """Run a column down (or up) to y, for a connection outside the rows."""
        low, high = self.column_span[net]
        x = self.columns[net]
        self.block.box("Metal2", x - WIRE / 2, min(low, y) - 0.15, x + WIRE / 2, max(high, y) + 0.15)

    def label_ports(self, ports):
        for net in ports:
            low, high = self.column_span[net]
            if net in self.local_columns:
                self.block.label("Metal4", self.local_columns[net], high, net)
            else:
                self.block.label("Metal2", self.columns[net], high, net)
