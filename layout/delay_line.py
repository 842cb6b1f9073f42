#!/usr/bin/env python3
# ============================================================================
# layout/delay_line.py    delay line drawn from the kit's PCells
# ============================================================================

import os
import re
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

# ============================================================================
# Placement and wiring table
# ============================================================================

# Devices from left to right. "n/p" stacks an NMOS under a PMOS on the same
# columns, which works where their stubs to the channel never meet on
# different nets; "@name" keeps a column free over the whole height.
CELL  = ["xna1/xpa1", "xna2/xpa2", "xna3/xpa3", "@loadn", "xnb1/xpb1", "xnb2/xpb2", "xnb3/xpb3",
         "xkna/xkpa", "xknb/xkpb", "xdummy/xkickn", "xkickp", "xrestn/xsp", "xsn/xrestp", "xrst"]
BALUN = ["xne/xpe1", "xpe2", "@e", "xneb1/xpeb", "xneb2", "@eb", "@loadp"]

# Next-stage inverters on the phantom balun's outputs, after its balun
LOAD  = ["xload7n/xload7p", "xloadb7n/xloadb7p"]

# Metal2 tracks, bottom to top: under the NMOS row, in the channel between
# the rows, and over the PMOS row. A net that only NMOS reach runs under its
# row, and one that only PMOS reach over it, so the channel stays narrow.
BELOW   = ["rst", "vw", "loadn"]
CHANNEL = ["ina", "outb", "e", "eb", "outa", "inb"]
ABOVE   = ["loadp", "vwp"]

# Balun nets to track names, as it sits on its cell's outputs
BALUN_NETS = {"ra": "outa", "rb": "outb"}
LOAD_NETS  = {"e7": "e", "eb7": "eb"}

# cap_cmim: free column of its top-plate drop, and the strap its bottom plate sits on
CAPS = {"xcn": ("@loadn", "vss"), "xcp": ("@loadp", "vdd")}

SLOTS   = 8      # lead cell, six delay cells, phantom cell
OUTPUTS = 7      # labelled E and EB ports, all but the phantom's

# ============================================================================
# Rules, in um
# ============================================================================

GRID   = 0.005
COLUMN = 0.55     # between stub columns
GATE   = 0.40     # gate contact column left of the active
PAD    = 0.29     # metal pad around a 0.19 via
STUB   = 0.20     # Metal3 stub
TRACK  = 0.20     # Metal2 track
PITCH  = 0.60     # track pitch
STRAP  = 1.20     # vdd and vss straps
ROW    = 0.85     # device row to the nearest track, past the gate pads
MARGIN = 1.00     # block edge to the first column
TAP    = 3.00     # well and substrate taps, every 5 um

LAYERS = {"poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
          "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
          "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
          "tv1": (125, 0), "tm1": (126, 0)}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_stack(cell, x, y, low, high, track=False):
    """Vias and pads from metal `low` up to metal `high` at one point; a track needs no pad."""
    for metal in range(low, high + 1):
        # pads long enough for the minimum area of a lone pad
        length = 0.36 if metal == 1 else 0.50
        if not (track and metal == low):
            box(cell, f"m{metal}", x - PAD / 2, y - length / 2, x + PAD / 2, y + length / 2)
        if metal < high:
            square(cell, f"v{metal}", x, y, 0.19)

# ============================================================================
# Schematic
# ============================================================================


def value_um(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([unpm]?)", text.lower())
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_subckt(path, name):
    """Instances of one subcircuit: name -> (nodes, model, parameters)."""
    lines, inside, devices = [], False, {}
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=") for word in words[1:] if "=" in word)
            devices[words[0].lower()] = (nodes[:-1], nodes[-1], parameters)
    return devices

# ============================================================================
# Kit PCells
# ============================================================================


def make_pcells(requests):
    """Draws every requested PCell once with KLayout and reads it back into gdstk."""
    # The kit's library writes scratch modules to the temporary folder, so
    # give this run a folder of its own.
    tempfile.tempdir = tempfile.mkdtemp(prefix="delay_line_")
    python = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
    sys.path[:0] = [python, os.path.join(python, "pycell4klayout-api/source/python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = pya.Layout()
    layout.dbu = 0.001
    for name, (pcell, parameters) in requests.items():
        wrapper = layout.create_cell(name)
        device = layout.create_cell(pcell, "SG13_dev", parameters)
        wrapper.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
        wrapper.flatten(True)
    path = Path(tempfile.tempdir) / "pcells.gds"
    layout.write(str(path))
    library = gdstk.read_gds(str(path))
    return {cell.name: cell for cell in library.cells if cell.name in requests}

# ============================================================================
# Devices
# ============================================================================


class Mos:
    def __init__(self, name, nodes, model, parameters):
        self.name = name
        self.drain, self.gate, self.source, self.body = nodes
        self.p = model.endswith("pmos")
        self.w, self.l = value_um(parameters["w"]), value_um(parameters["l"])
        self.ng = int(parameters.get("ng", 1))
        self.finger = self.w / self.ng
        # contacted strips sit l + 0.38 um apart in the kit's PCells
        self.pitch = self.l + 0.38
        # The kit's PCells leave out the contacts of such a finger.
        if self.finger < 0.3 and abs(self.finger * 100 - round(self.finger * 100)) > 1e-6:
            sys.exit(f"{name}: finger of {self.finger:.4f} um is under 0.3 um and off the 10 nm grid")
        self.key = f"{'pmos' if self.p else 'nmos'}_w{self.w:g}_l{self.l:g}_ng{self.ng}".replace(".", "p")
        self.request = ("pmos" if self.p else "nmos",
                        {"w": f"{self.w:g}u", "l": f"{self.l:g}u", "ng": self.ng})

    def strips(self):
        """Source and drain strips from left to right, as (x, net)."""
        return [(0.15 + self.pitch * i, self.source if i % 2 == 0 else self.drain) for i in range(self.ng + 1)]


class Cap:
    def __init__(self, name, nodes, parameters):
        self.name = name
        self.top, self.bottom = nodes
        self.w, self.l = value_um(parameters["w"]), value_um(parameters["l"])
        self.key = f"cmim_w{self.w:g}_l{self.l:g}".replace(".", "p")
        self.request = ("cmim", {"w": f"{self.w:g}u", "l": f"{self.l:g}u"})


def load_block(path, name, order, nets):
    devices, caps = {}, {}
    for instance, (nodes, model, parameters) in read_subckt(path, name).items():
        nodes = [nets.get(node, node) for node in nodes]
        if not model.startswith(("sg13_lv_", "cap_cmim")):
            continue
        if model == "cap_cmim":
            caps[instance] = Cap(instance, nodes, parameters)
        else:
            devices[instance] = Mos(instance, nodes, model, parameters)
    placed = [name for item in order if not item.startswith("@") for name in item.split("/")]
    missing = set(devices) ^ set(placed)
    if missing or set(caps) - set(CAPS):
        sys.exit(f"{name}: the placement table does not match the schematic ({', '.join(sorted(missing | set(caps)))})")
    return devices, caps

# ============================================================================
# Drawing
# ============================================================================


class Line:
    def __init__(self):
        self.cell_devices, self.caps = load_block(ROOT / "circuits/delay_cell.sp", "delay_cell", CELL, {})
        self.balun_devices, _ = load_block(ROOT / "circuits/balun.sp", "balun", BALUN, BALUN_NETS)
        self.load_devices, _ = load_block(ROOT / "circuits/delay_line.sp", "delay_line", LOAD, LOAD_NETS)
        everything = [*self.cell_devices.values(), *self.balun_devices.values(),
                      *self.load_devices.values(), *self.caps.values()]
        requests = {item.key: item.request for item in everything}
        requests["ptap"] = ("ptap1", {"w": f"{TAP:g}u", "l": "1u"})
        requests["ntap"] = ("ntap1", {"w": f"{TAP:g}u", "l": "1u"})
        self.pcells = make_pcells(requests)
        self.top = gdstk.Cell("delay_line")
        self.spans = {}
        self.rows()

    # ==== Rows ===============================================================

    def rows(self):
        mos = [*self.cell_devices.values(), *self.balun_devices.values(), *self.load_devices.values()]
        nmos = max(device.finger for device in mos if not device.p)
        pmos = max(device.finger for device in mos if device.p)
        self.vss = (0.0, STRAP)
        self.track_y = {}
        y = self.tracks(BELOW, STRAP + 0.6)
        self.nmos_top = y + ROW + nmos
        y = self.tracks(CHANNEL, self.nmos_top + ROW)
        self.pmos_y = y + ROW
        y = self.tracks(ABOVE, self.pmos_y + pmos + ROW)
        self.vdd = (y + 0.6, y + 0.6 + STRAP)

        # Tall loads keep the slot as narrow as the devices, so the rails
        # cross no empty gap; they overhang the straps and take their
        # top-plate drops outside them.
        tallest = max(cap.l for cap in self.caps.values())
        self.height = max(self.vdd[1], tallest + 2.8)

    def tracks(self, nets, y):
        """Stacks some tracks from y up; returns the last one's y."""
        for i, net in enumerate(nets):
            self.track_y[net] = y + PITCH * i
        return self.track_y[nets[-1]]

    def strap_y(self, net):
        low, high = {"vss": self.vss, "vdd": self.vdd}[net]
        return (low + high) / 2

    # ==== One device =========================================================

    def device(self, device, x):
        """Places a MOS with its active's left edge at x; returns its terminals as (x, y, net)."""
        # both rows line up on the channel side, which keeps the stubs short
        y = self.pmos_y if device.p else self.nmos_top - device.finger
        self.top.add(gdstk.Reference(self.pcells[device.key], (snap(x), snap(y))))
        supply = "vdd" if device.p else "vss"
        outer = {supply, *(ABOVE if device.p else BELOW)}

        # edge of the active that faces a net's track, and the way out of it
        def edge(net):
            upward = (net in outer) == device.p
            return (y + device.finger, 1) if upward else (y, -1)

        # gate bar and contact beside the active, on the side of the gate's net
        face, side = edge(device.gate)
        gate_x = x - GATE
        right = x + 0.34 + device.l + device.pitch * (device.ng - 1)
        box(self.top, "poly", gate_x - 0.15, face + side * 0.10, right, face + side * 0.40)
        gate_y = face + side * 0.25
        square(self.top, "cont", gate_x, gate_y, 0.16)
        via_stack(self.top, gate_x, gate_y, 1, 3)
        terminals = [(gate_x, gate_y, device.gate)]

        # strips: own supply straight to the strap in Metal1, others up to Metal3
        for offset, net in device.strips():
            strip_x = x + offset
            face, side = edge(net)
            if net == supply:
                strap = self.vdd[0] + 0.1 if device.p else self.vss[1] - 0.1
                box(self.top, "m1", strip_x - 0.08, face, strip_x + 0.08, strap)
            else:
                pad_y = face - side * PAD / 2
                via_stack(self.top, strip_x, pad_y, 1, 3)
                terminals.append((strip_x, pad_y, net))
        return terminals

    # ==== One block ==========================================================

    def block(self, order, devices, x):
        """Places one cell or balun from column x; returns (terminals, free columns, last column)."""
        terminals, free = [], {}
        for item in order:
            x += COLUMN
            if item.startswith("@"):
                free[item] = x
                continue
            stack = [devices[name] for name in item.split("/")]
            origin = x + GATE
            placed = [self.device(device, origin) for device in stack]
            self.check(item, placed)
            terminals += [terminal for group in placed for terminal in group]
            x = origin + max(device.strips()[-1][0] for device in stack)
        return terminals, free, x

    def check(self, item, placed):
        """Stops where two stacked devices would need one column for two nets."""
        ends = [(x, y, net, self.target(net) if self.tracked(net) else y) for group in placed for x, y, net in group]
        stubs = [(round(x, 3), *sorted((y, end)), net) for x, y, net, end in ends]
        for x, low, high, net in stubs:
            for other_x, other_low, other_high, other_net in stubs:
                if x == other_x and net != other_net and low < other_high + 0.5 and other_low < high + 0.5:
                    sys.exit(f"{item}: {net} and {other_net} meet at x = {x:.2f}, unstack them in the table")

    # ==== Wires ==============================================================

    def stub(self, x, y, net):
        """Metal3 from a terminal to its track or strap."""
        if not self.tracked(net):
            return
        target = self.target(net)
        self.riser(x, y, target)
        self.land(x, net)
        self.reach(net, x)

    def join(self, terminals):
        """Metal3 between the drains of a stacked pair whose net has no track."""
        ends = {}
        for x, y, net in terminals:
            if not self.tracked(net):
                ends.setdefault((round(x, 3), net), []).append(y)
        for (x, net), heights in ends.items():
            self.riser(x, min(heights), max(heights))

    def land(self, x, net):
        """Via from a Metal3 riser down to a Metal2 track or strap."""
        y = self.target(net)
        box(self.top, "m3", x - PAD / 2, y - 0.25, x + PAD / 2, y + 0.25)
        square(self.top, "v2", x, y, 0.19)

    def tracked(self, net):
        return net in self.track_y or net in ("vdd", "vss")

    def target(self, net):
        if net in ("vdd", "vss"):
            return self.strap_y(net)
        if net not in self.track_y:
            sys.exit(f"net {net} has no track, add it to TRACKS")
        return self.track_y[net]

    def riser(self, x, low, high):
        """Vertical Metal3; a short one is as wide as its pads, so no notch is left between them."""
        width = STUB if abs(high - low) > 0.8 else PAD
        box(self.top, "m3", x - width / 2, low, x + width / 2, high)

    def reach(self, net, x):
        if net in self.track_y:
            low, high = self.spans.get(net, (x, x))
            self.spans[net] = (min(low, x), max(high, x))

    def flush(self, nets):
        """Draws the tracks of some nets over their spans and forgets them."""
        for net in nets:
            if net in self.spans:
                low, high = self.spans.pop(net)
                y = self.track_y[net]
                box(self.top, "m2", low - PAD / 2, y - TRACK / 2, high + PAD / 2, y + TRACK / 2)

    def pair(self, first, second):
        """Gives two nets the same span, so their tracks are equally long."""
        spans = [self.spans[net] for net in (first, second) if net in self.spans]
        union = (min(span[0] for span in spans), max(span[1] for span in spans))
        self.spans[first] = self.spans[second] = union

    def cap(self, cap, left, column):
        """cap_cmim from x = left, on the strap of its bottom plate, dropped at a free column."""
        mim = self.pcells[cap.key]
        strap = CAPS[cap.name][1]
        if cap.bottom != strap:
            sys.exit(f"{cap.name}: bottom plate on {cap.bottom}, the table puts it on {strap}")
        if not left + 1.2 <= column <= left + cap.w - 1.2:
            sys.exit(f"{cap.name}: its column at {column:.2f} um lies outside its plate "
                     f"({left:.2f} to {left + cap.w:.2f} um), move it in the table")
        if strap == "vss":
            y = 0.6
            drop = y + cap.l + 0.6 + 0.21 + 0.31
        else:
            y = self.height - 0.6 - cap.l
            drop = y - 0.6 - 0.21 - 0.31
        self.top.add(gdstk.Reference(mim, (snap(left), snap(y))))

        # bottom plate down to its strap
        via_stack(self.top, column, self.strap_y(strap), 2, 5, track=True)

        # top plate out past the bottom plate, then down to Metal3
        inner = y + cap.l - 1.0 if strap == "vss" else y + 1.0
        box(self.top, "tm1", column - 0.82, inner, column + 0.82, drop + (0.63 if strap == "vss" else -0.63))
        square(self.top, "tv1", column, drop, 0.42)
        square(self.top, "m5", column, drop, 0.62)
        via_stack(self.top, column, drop, 3, 5)
        self.stub(column, drop, cap.top)

    # ==== Whole line =========================================================

    def draw(self):
        x = MARGIN - COLUMN
        self.slots = []
        self.reach("ina", PAD / 2)
        self.reach("inb", PAD / 2)
        for index in range(SLOTS):
            start = x

            # cell, its balun, and on the phantom the next stage's inverters
            cell, free, x = self.block(CELL, self.cell_devices, x)
            balun, more, x = self.block(BALUN, self.balun_devices, x)
            free.update(more)
            load = []
            if index == SLOTS - 1:
                load, _, x = self.block(LOAD, self.load_devices, x)
            for column_x, y, net in cell + balun + load:
                self.stub(column_x, y, net)
            self.join(load)
            self.pair("ina", "inb")
            self.flush(["ina", "inb"])
            self.exits(index, free)

            # loads side by side over the slot
            left = start + 0.6
            for cap in self.caps.values():
                self.cap(cap, left, free[CAPS[cap.name][0]])
                left += cap.w + 1.8
            self.flush(["loadn", "loadp"])

            # rails swap on their way to the next cell
            jogb, joga = x + COLUMN, x + 2 * COLUMN
            x = joga
            self.reach("outa", joga)
            self.pair("outa", "outb")
            self.flush(["outa", "outb"])
            for jog_x, low, high in ((joga, "outa", "inb"), (jogb, "outb", "ina")):
                self.riser(jog_x, self.track_y[low], self.track_y[high])
                self.land(jog_x, low)
                self.land(jog_x, high)
                self.reach(high, jog_x)
            # the next slot's first plate keeps 0.6 um from this slot's last one
            x = max(x, left - 0.6)
            self.slots.append((start, x))
        self.pair("ina", "inb")
        self.flush(["ina", "inb"])
        self.width = x + MARGIN
        for net in ("rst", "vw", "vwp"):
            self.spans[net] = (PAD / 2, self.width - PAD / 2)
        self.flush(["rst", "vw", "vwp"])
        self.straps()
        self.labels()

    def exits(self, index, free):
        """E and EB wires from their tracks down to the block's bottom edge, equally long."""
        # The phantom's wires are drawn too but left without a port, so that
        # its balun carries the same wire load as every other.
        self.reach("e", free["@e"])
        self.reach("eb", free["@eb"])
        self.pair("e", "eb")
        self.flush(["e", "eb"])
        top = max(self.track_y["e"], self.track_y["eb"])
        for net in ("e", "eb"):
            column_x = free["@" + net]
            box(self.top, "m3", column_x - PAD / 2, 0.0, column_x + PAD / 2, top + 0.25)
            self.land(column_x, net)
            if index < OUTPUTS:
                self.label(f"{net}{index}", 3, column_x, 0.1)

    def straps(self):
        """vdd and vss straps in Metal1 and Metal2 with their taps, NWell over the PMOS row."""
        # nBuLay under the well taps needs 1.5 um between them
        step = TAP + 2.0
        for net, (low, high) in (("vss", self.vss), ("vdd", self.vdd)):
            box(self.top, "m1", 0.0, low, self.width, high)
            box(self.top, "m2", 0.0, low, self.width, high)
            middle = (low + high) / 2
            tap = self.pcells["ptap" if net == "vss" else "ntap"]
            for start, end in self.slots:
                tap_x = start + 0.3
                while tap_x + TAP + 1.7 <= end:
                    self.top.add(gdstk.Reference(tap, (snap(tap_x), snap(middle - 0.5))))
                    for row in (-0.3, 0.3):
                        square(self.top, "v1", tap_x + TAP + 1.0, middle + row, 0.19)
                    tap_x += step
        lowest = self.pmos_y - 0.40 - 0.31
        box(self.top, "nwell", 0.0, lowest, self.width, self.vdd[1] + 0.3)

    def labels(self):
        for net in ("ina", "inb", "rst", "vw", "vwp", "vdd", "vss"):
            self.label(net, 2, 0.1, self.target(net))

    def label(self, text, metal, x, y):
        number = {2: 10, 3: 30}[metal]
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=25))


def main():
    output = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/gds/delay_line.gds")
    line = Line()
    line.draw()
    library = gdstk.Library("delay_line", unit=1e-6, precision=1e-9)
    library.add(line.top, *line.top.dependencies(True))
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    (left, bottom), (right, top) = line.top.bounding_box()
    print(f"{output}: {right - left:.2f} x {top - bottom:.2f} um")


if __name__ == "__main__":
    main()
