import hashlib
import json
import math
import os
import subprocess
import tempfile
from collections import defaultdict
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
DEVICES = ROOT / "build" / "pcells"
GRID = 0.005

# GDS LAYERS
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0), "nwell": (31, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
TEXT = 25  # the kit's text datatype on every metal
OUTLINE = (189, 4)  # a standard cell's boundary

# RULES USED WHILE DRAWING
CUT = 0.19                  # Via1 to Via4
CONTACT = 0.16
POLY_PAD = 0.30             # poly around one contact
PAD = 0.30                  # Metal1 around a contact or a via (area 0.09 um2)
UPPER_PAD = 0.38            # Metal2 to Metal5 alone (area 0.144 um2)
POLY_TO_ACTIV = 0.25        # gate bar from the channel's end
WIRE = 0.3                  # Metal2 and Metal3 lines


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def where(strips, letters):
    """Indices of the strips whose letter is one of letters."""
    return [index for index, letter in enumerate(strips) if letter in letters]


def mirrored(fingers, strips):
    """The row seen in a mirror, with A and B exchanged."""
    swap = str.maketrans("ABab", "BAba")
    return fingers[::-1].translate(swap), strips[::-1].translate(swap)


def paired(pattern):
    """Fingers and strips of two-finger groups sharing a drain, in the order of pattern, with a dummy at each end."""
    fingers = "-" + "".join(side * 2 for side in pattern) + "-"
    strips = "ss" + "".join(side.lower() + "s" for side in pattern) + "s"
    return fingers, strips


# PCELLS, ONE KLAYOUT RUN EACH

def generate(kind, **params):
    """A kit PCell drawn by KLayout into its own GDS file under build/pcells, reused while its parameters stay."""
    text = json.dumps({key: str(value) for key, value in sorted(params.items())})
    name = f"{kind}_{hashlib.sha1((kind + text).encode()).hexdigest()[:10]}"
    path = DEVICES / f"{name}.gds"
    if not path.exists():
        DEVICES.mkdir(parents=True, exist_ok=True)
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
        part = path.with_name(f"{name}.{os.getpid()}.part.gds")
        command = ["klayout", "-zz", "-r", str(Path(__file__).with_name("pcell.py")),
                   "-rd", f"kind={kind}", "-rd", f"params={text}", "-rd", f"out={part}", "-rd", f"name={name}"]
        # The kit's PCell library writes and deletes a fixed file under TMPDIR, so each call gets a
        # folder of its own, and two layout runs side by side cannot break each other.
        with tempfile.TemporaryDirectory(prefix="pcell_") as private:
            env = dict(os.environ, KLAYOUT_PATH=str(kit), TMPDIR=private)
            done = subprocess.run(command, env=env, capture_output=True, text=True)
        if done.returncode != 0 or not part.exists():
            raise RuntimeError(f"KLayout could not draw {kind} {text}: {done.stdout[-400:]}{done.stderr[-400:]}")
        os.replace(part, path)
    return name, path


@dataclass
class Device:
    """One PCell read back with its labels removed, and where its channels and contact strips lie."""

    cell: gdstk.Cell
    active: tuple           # (x0, y0, x1, y1)
    strips: list            # centres of the Metal1 source and drain strips, left to right
    gates: list             # (x0, x1) of each finger

    @classmethod
    def make(cls, kind, **params):
        name, path = generate(kind, **params)
        library = gdstk.read_gds(str(path))
        cell = next(one for one in library.cells if one.name == name)
        cell.remove(*cell.labels)
        cell.flatten()
        shapes = {}
        for polygon in cell.polygons:
            shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.bounding_box())
        if kind == "cmim":
            (x0, y0), (x1, y1) = max(shapes[(36, 0)], key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
            return cls(cell, (x0, y0, x1, y1), [], [])
        (x0, y0), (x1, y1) = max(shapes[LAYERS["activ"]], key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
        strips = sorted({snap((box[0][0] + box[1][0]) / 2) for box in shapes.get(LAYERS["metal1"], [])})
        gates = sorted({(snap(box[0][0]), snap(box[1][0])) for box in shapes.get(LAYERS["poly"], [])})
        return cls(cell, (snap(x0), snap(y0), snap(x1), snap(y1)), strips, gates)

    @property
    def width(self):
        return self.active[2] - self.active[0]

    @property
    def height(self):
        return self.active[3] - self.active[1]


# KIT STANDARD CELLS

KIT_CELLS = {}


def standard_cell(name):
    """A cell of the kit's standard-cell GDS, labels removed, boxed by its outline."""
    if not KIT_CELLS:
        path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"
        KIT_CELLS.update((cell.name, cell) for cell in gdstk.read_gds(str(path)).cells)
    cell = KIT_CELLS[name]
    cell.remove(*cell.labels)
    (x0, y0), (x1, y1) = next(one for one in cell.polygons if (one.layer, one.datatype) == OUTLINE).bounding_box()
    return Device(cell, (snap(x0), snap(y0), snap(x1), snap(y1)), [], [])


@dataclass
class Placed:
    """A device where it lies in the drawing, in absolute coordinates."""

    device: Device
    x: float
    y: float
    mirror: bool = False    # flipped left to right, so strips and gates are still counted from the left

    def _x(self, x):
        return snap(self.x - x if self.mirror else self.x + x)

    @property
    def box(self):
        x0, y0, x1, y1 = self.device.active
        left, right = sorted((self._x(x0), self._x(x1)))
        return (left, self.y + y0, right, self.y + y1)

    @property
    def strips(self):
        return sorted(self._x(x) for x in self.device.strips)

    @property
    def gates(self):
        return sorted(tuple(sorted((self._x(x0), self._x(x1)))) for x0, x1 in self.device.gates)


# DRAWING HELPERS

class Drawing:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell(name)
        self.used = {}

    def place(self, device, x, y, mirror=False):
        """Put the device with the lower left corner of its active area at (x, y)."""
        if device.cell.name not in self.used:
            self.used[device.cell.name] = device.cell
            self.library.add(device.cell)
        dy = snap(y - device.active[1])
        if mirror:
            dx = snap(x + device.active[2])
            self.top.add(gdstk.Reference(device.cell, (dx, dy), rotation=math.pi, x_reflection=True))
        else:
            dx = snap(x - device.active[0])
            self.top.add(gdstk.Reference(device.cell, (dx, dy)))
        return Placed(device, dx, dy, mirror)

    def part(self, name):
        """A drawing of its own cell in the same library, to be placed with instance."""
        part = Drawing.__new__(Drawing)
        part.library, part.used = self.library, self.used
        part.top = self.library.new_cell(name)
        return part

    def instance(self, part, x, y, mirror=False):
        """Place a part with its origin at (x, y), mirrored left to right about that origin if asked."""
        self.top.add(gdstk.Reference(part.top, (snap(x), snap(y)), rotation=math.pi if mirror else 0, x_reflection=mirror))

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hline(self, layer, x0, x1, y, width):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, x, y0, y1, width):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)

    def via(self, x, y, low, high, pads=True):
        """Cuts from metal low up to metal high at (x, y), with a pad on each metal in between."""
        first, last = METALS.index(low), METALS.index(high)
        for index in range(first, last):
            self.square(f"via{index + 1}", x, y, CUT)
        if pads:
            for index in range(first, last + 1):
                self.square(METALS[index], x, y, PAD if index == 0 else UPPER_PAD)

    def poly_contact(self, x, y):
        self.square("poly", x, y, POLY_PAD)
        self.square("cont", x, y, CONTACT)
        self.square("metal1", x, y, PAD)

    def label(self, text, layer, x, y):
        number, _ = LAYERS[layer]
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=TEXT))

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.library.write_gds(str(path))

    # DEVICE WIRING

    def gate_bar(self, placed, fingers, y, at=None):
        """Join the fingers' poly beyond the channel, on the side where y lies, into a bar contacted at its middle
        at height y, or at x = at beyond the fingers. Returns the contact's x."""
        x0 = min([placed.gates[f][0] for f in fingers] + ([at] if at is not None else []))
        x1 = max([placed.gates[f][1] for f in fingers] + ([at] if at is not None else []))
        _, bottom, _, top = placed.box
        if y > top:
            assert y >= top + POLY_TO_ACTIV + POLY_PAD / 2 - 1e-6, "gate bar too close to the channel"
        else:
            assert y <= bottom - POLY_TO_ACTIV - POLY_PAD / 2 + 1e-6, "gate bar too close to the channel"
        edge = top if y > top else bottom
        for f in fingers:
            self.box("poly", placed.gates[f][0], edge, placed.gates[f][1], y)
        self.box("poly", x0, y - POLY_PAD / 2, x1, y + POLY_PAD / 2)
        x = snap((x0 + x1) / 2) if at is None else snap(at)
        self.poly_contact(x, y)
        return x

    def strap(self, placed, strips, y, width=0.3, x0=None, x1=None, layer="metal2"):
        """A horizontal wire over the channel that joins the given source or drain strips through vias, with pads
        on the metals in between."""
        xs = [placed.strips[s] for s in strips]
        low = min(xs) - width / 2 if x0 is None else x0
        high = max(xs) + width / 2 if x1 is None else x1
        self.hline(layer, low, high, y, width)
        for x in xs:
            self.box("metal1", x - 0.105, y - PAD / 2, x + 0.105, y + PAD / 2)
            self.via(x, y, "metal1", layer, pads=False)
            for metal in METALS[1:METALS.index(layer)]:
                self.square(metal, x, y, UPPER_PAD)

    def extend(self, placed, strips, y, width=0.16):
        """Run strips on Metal1 beyond the channel to height y, where a rail or a via waits."""
        _, bottom, _, top = placed.box
        for s in strips:
            x = placed.strips[s]
            if y < bottom:
                self.vline("metal1", x, y, bottom, width)
            else:
                self.vline("metal1", x, top, y, width)

    def tap(self, kind, x0, y0, x1, y1):
        """A ptap1 or ntap1 over the box, with its Metal1 on top."""
        device = Device.make(kind, w=f"{snap(x1 - x0)}u", l=f"{snap(y1 - y0)}u")
        return self.place(device, x0, y0)

    # ROWS AND LINES

    def row(self, device, fingers, strips, x, y, heights, plain=()):
        """Place a multi-finger device. fingers has one letter a finger ('-' for a dummy, tied to the strip outside
        it), strips one letter a source or drain strip. Runs of equal fingers share a gate bar at heights[letter],
        with a via to Metal2 unless the letter is in plain. Returns the device and the x of each letter's contacts."""
        assert len(fingers) == len(device.gates) and len(strips) == len(device.strips), (fingers, strips)
        placed = self.place(device, x, y)
        pads = defaultdict(list)
        start = 0
        while start < len(fingers):
            end = start
            while end + 1 < len(fingers) and fingers[end + 1] == fingers[start]:
                end += 1
            letter = fingers[start]
            if letter == "-":
                for finger in range(start, end + 1):
                    self.tie(placed, finger, 0 if finger == 0 else len(strips) - 1, heights["-"])
            else:
                pad = self.gate_bar(placed, list(range(start, end + 1)), heights[letter])
                if letter not in plain:
                    self.via(pad, heights[letter], "metal1", "metal2")
                pads[letter].append(pad)
            start = end + 1
        return placed, pads

    def tie(self, placed, finger, strip, y):
        """Gate bar of a dummy finger at height y, joined on Metal1 to one of its strips."""
        x = self.gate_bar(placed, [finger], y)
        strip_x = placed.strips[strip]
        edge = placed.box[3] if y > placed.box[3] else placed.box[1]
        self.vline("metal1", strip_x, edge, y + (0.15 if y > edge else -0.15), 0.16)
        self.hline("metal1", min(x, strip_x) - 0.08, max(x, strip_x) + 0.08, y, 0.3)

    def line(self, y, xs, layer="metal2"):
        """A horizontal line over every x in xs, with room for a via at each end."""
        self.hline(layer, min(xs) - 0.19, max(xs) + 0.19, y, WIRE)

    def column(self, x, y0, y1, label=None, layer="metal3"):
        """A vertical column from y0 to y1, Metal3 unless told, with room for a via at each end."""
        self.vline(layer, x, min(y0, y1) - 0.2, max(y0, y1) + 0.2, WIRE)
        if label:
            self.label(label, layer, x, (y0 + y1) / 2)

    def drop(self, x, y, high="metal3"):
        """A via from a Metal2 line to the column over it, with pads on the metals in between."""
        last = METALS.index(high)
        for index in range(1, last):
            self.square(f"via{index + 1}", x, y, CUT)
        for index in range(2, last):
            self.square(METALS[index], x, y, UPPER_PAD)


# CHANNEL ROUTING
# Rows of devices hang over channels. Every pin of a row drops on Metal1 (a kit cell's on Metal3) into the
# channel below the row, each net runs along one Metal2 track there, and Metal3 trunks join a net's tracks in
# several channels. Only the trunks and the kit cells' drops use Metal3 below the top plates, so nothing crosses.

PITCH = 0.6             # Metal2 tracks and Metal3 trunks
FIRST_TRACK = 1.0       # a row's lower edge to the first track below it
LAST_TRACK = 0.7        # the last track to the next row's upper edge
GATE_DROP = 0.4         # a row's lower edge to its gate bars
CONTACT_OUT = 0.45      # a gate contact's outer edge beyond the channel's side
ITEM_GAP = 0.6
WELL_GAP = 0.9          # between a well's devices and a neighbour outside it


@dataclass
class Pin:
    net: str
    x: float
    y: float                # where the drop leaves the row, above the row's lower edge
    layer: str = "metal1"


@dataclass
class Trunk:
    net: str
    x: float = None         # wanted place, near the net's pins unless given
    fixed: bool = False     # x is kept as given
    lo: int = None          # first and last channel passed
    hi: int = None
    reach: list = field(default_factory=list)   # heights beyond the tracks, such as a via stack


class Row:
    """Devices side by side with their lower edges aligned, gate bars below and strips dropping downwards."""

    def __init__(self, drawing, x):
        self.drawing = drawing
        self.x = x              # left edge of the next item
        self.items = []         # (draw, pins, x0, x1, height)
        self.wells = []
        self.height = 0
        self.y = None

    def _add(self, draw, pins, x0, x1, height, right):
        self.items.append((draw, pins, x0, x1, height))
        self.height = max(self.height, height)
        self.x = snap(right + ITEM_GAP)

    def mos(self, kind, width, length, fingers, drain, gate, source, flip=False, left=False):
        """A transistor whose strips alternate source and drain from the left (drain first if flip), contacted
        beyond its right side (left side if asked)."""
        device = Device.make(kind, w=f"{snap(width)}u", l=f"{length}u", ng=fingers)
        x = snap(self.x + (CONTACT_OUT if left else 0))
        contact = snap(x - 0.3 if left else x + device.width + 0.3)
        nets = [drain if (index % 2 == 1) != flip else source for index in range(len(device.strips))]
        pins = [Pin(net, snap(x + strip - device.active[0]), 0.1) for net, strip in zip(nets, device.strips)]
        pins.append(Pin(gate, contact, -GATE_DROP))

        def draw(y):
            placed = self.drawing.place(device, x, y)
            self.drawing.gate_bar(placed, range(len(placed.gates)), y - GATE_DROP, at=contact)

        self._add(draw, pins, x, x + device.width, device.height, x + device.width + (0 if left else CONTACT_OUT))

    def tap(self, kind, net, width=1.0, length=0.5):
        """A ptap1 or ntap1. An ntap1 in a wide well should be as tall as the well's devices, because the deck
        grows a buried layer inside such a well that must merge with the tap's own along a side (NBL.a)."""
        x = self.x
        self._add(lambda y: self.drawing.tap(kind, x, y, x + width, y + length), [Pin(net, snap(x + width / 2), 0.25)],
                  x, x + width, length, x + width)

    def kit(self, name, pins):
        """A kit standard cell, its lower rail on the row's edge. pins: (net, x, y, layer) from the cell's origin,
        Metal3 ones standing on a via stack from Metal1."""
        device = standard_cell(name)
        x, rail = snap(self.x + 0.3), 0.22
        placed_pins = [Pin(net, snap(x + px), snap(rail + py), layer) for net, px, py, layer in pins]

        def draw(y):
            self.drawing.place(device, x, y + rail)
            for pin in placed_pins:
                if pin.layer == "metal3":
                    self.drawing.via(pin.x, y + pin.y, "metal1", "metal3")

        self._add(draw, placed_pins, x, x + device.width, device.height + 2 * rail, x + device.width + 0.3)

    @contextmanager
    def well(self):
        """An n-well around the devices added inside, which must hold its ntap1."""
        if self.items:
            self.x = snap(self.x + WELL_GAP - ITEM_GAP)
        start = len(self.items)
        yield
        inside = self.items[start:]
        self.wells.append((min(item[2] for item in inside), max(item[3] for item in inside), max(item[4] for item in inside)))
        self.x = snap(self.x + WELL_GAP - ITEM_GAP)

    @property
    def pins(self):
        return [pin for item in self.items for pin in item[1]]

    def draw(self):
        for draw, *_ in self.items:
            draw(self.y)
        for x0, x1, height in self.wells:
            self.drawing.box("nwell", x0 - 0.31, self.y - 0.31, x1 + 0.31, self.y + height + 0.31)


class Channels:
    """Rows from the top down at y = top, each over its own channel. order names the nets given the tracks
    nearest their row first, and the nets in alone get a track that no other net shares."""

    def __init__(self, drawing, top, order=(), alone=()):
        self.drawing, self.top, self.order, self.alone = drawing, top, list(order), set(alone)
        self.rows, self.trunks = [], []
        self.tracks = {}        # (channel, net): y
        self.spans = {}         # (channel, net): (x0, x1)

    def row(self, x=0):
        self.rows.append(Row(self.drawing, x))
        return self.rows[-1]

    def trunk(self, net, x=None, fixed=False, lo=None, hi=None):
        """Declare a trunk near x, or at x if fixed. lo and hi widen the channels that it passes to those that its
        reach needs. It joins every channel of its net."""
        self.trunks.append(Trunk(net, x, fixed, lo, hi))
        return self.trunks[-1]

    def route(self):
        pins = [row.pins for row in self.rows]
        channels = defaultdict(set)
        for index, row_pins in enumerate(pins):
            for pin in row_pins:
                channels[pin.net].add(index)
        declared = {trunk.net for trunk in self.trunks}
        self.trunks += [Trunk(net, lo=min(used), hi=max(used)) for net, used in channels.items() if len(used) > 1 and net not in declared]
        for trunk in self.trunks:
            used = channels[trunk.net] | {one for one in (trunk.lo, trunk.hi) if one is not None}
            trunk.lo, trunk.hi = min(used), max(used)

        # TRUNK PLACES
        taken = [(pin.x, index, index) for index, row_pins in enumerate(pins) for pin in row_pins if pin.layer == "metal3"]
        for trunk in (one for one in self.trunks if one.fixed):
            assert all(abs(trunk.x - other) >= PITCH - 1e-6 or trunk.hi < lo or hi < trunk.lo for other, lo, hi in taken), trunk
            taken.append((trunk.x, trunk.lo, trunk.hi))
        for trunk in sorted((one for one in self.trunks if not one.fixed), key=lambda one: (one.x is None, one.lo - one.hi)):
            xs = sorted(pin.x for index in range(trunk.lo, trunk.hi + 1) for pin in pins[index] if pin.net == trunk.net)
            wanted, step = xs[len(xs) // 2] if trunk.x is None else trunk.x, 0
            while True:
                x = snap(wanted + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1))
                if all(abs(x - other) >= PITCH - 1e-6 or trunk.hi < lo or hi < trunk.lo for other, lo, hi in taken):
                    break
                step += 1
            trunk.x = x
            taken.append((x, trunk.lo, trunk.hi))

        # TRACKS, NEAREST THE ROW FIRST, THEN BY LEFT EDGE
        lanes_of = []
        for index, row_pins in enumerate(pins):
            xs = defaultdict(list)
            for pin in row_pins:
                xs[pin.net].append(pin.x)
            for trunk in self.trunks:
                if trunk.net in xs and trunk.lo <= index <= trunk.hi:
                    xs[trunk.net].append(trunk.x)
            spans = {net: (snap(min(one) - 0.19), snap(max(max(one) + 0.19, min(one) + 0.31))) for net, one in xs.items()}
            rank = {net: place for place, net in enumerate(self.order)}
            lanes, chosen = [], {}
            for net in sorted(spans, key=lambda net: (rank.get(net, len(rank)), spans[net][0])):
                x0, x1 = spans[net]
                lane = next((k for k, lane in enumerate(lanes) if all(x1 + 0.3 <= a or b + 0.3 <= x0 for a, b in lane)), len(lanes))
                if net in self.alone:
                    lane = len(lanes)
                if lane == len(lanes):
                    lanes.append([(-math.inf, math.inf)] if net in self.alone else [])
                lanes[lane].append((x0, x1))
                chosen[net] = lane
                self.spans[(index, net)] = (x0, x1)
            lanes_of.append((chosen, max(len(lanes), 1)))

        # HEIGHTS
        y = self.top
        for index, row in enumerate(self.rows):
            row.y = snap(y - row.height)
            chosen, count = lanes_of[index]
            for net, lane in chosen.items():
                self.tracks[(index, net)] = snap(row.y - FIRST_TRACK - lane * PITCH)
            y = row.y - FIRST_TRACK - (count - 1) * PITCH - LAST_TRACK
        self.bottom = snap(y)

        # ROWS, DROPS AND TRACKS
        for index, row in enumerate(self.rows):
            row.draw()
            for pin in pins[index]:
                y_track, y_pin = self.tracks[(index, pin.net)], row.y + pin.y
                if pin.layer == "metal1":
                    self.drawing.vline("metal1", pin.x, y_track, y_pin, 0.16)
                    self.drawing.box("metal1", pin.x - 0.105, y_track - 0.15, pin.x + 0.105, y_track + 0.15)
                    self.drawing.square("via1", pin.x, y_track, CUT)
                else:
                    self.drawing.vline("metal3", pin.x, y_track - 0.2, y_pin, WIRE)
                    self.drawing.square("via2", pin.x, y_track, CUT)
        for (index, net), (x0, x1) in self.spans.items():
            self.drawing.hline("metal2", x0, x1, self.tracks[(index, net)], WIRE)

    def net_trunks(self, net):
        return [trunk for trunk in self.trunks if trunk.net == net]

    def finish(self):
        """Draw the trunks, once every height they must reach is known."""
        for trunk in self.trunks:
            ys = [self.tracks[(index, trunk.net)] for index in range(trunk.lo, trunk.hi + 1) if (index, trunk.net) in self.tracks]
            for y in ys:
                self.drawing.square("via2", trunk.x, y, CUT)
            ys += trunk.reach
            low = min(ys) - 0.2
            self.drawing.vline("metal3", trunk.x, low, max(max(ys) + 0.2, low + 0.6), WIRE)
