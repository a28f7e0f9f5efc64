"""The pump comparator, drawn from its schematic as two device rows over one
wiring channel.

The upper row holds the PMOS, the MIM capacitors and the poly resistors,
and also the NMOS of the slow, high-impedance nodes, so that those nets stay
in one row. The lower row holds the other NMOS. Devices go in the order of
PLAN. Every pin drops a column into the channel between the rows: met4 from
the upper row, met2 from the lower one. Each net owns one met3 track over the
span of its columns, and tracks whose spans do not overlap share a height.
Nets of the upper row alone take the tracks nearest it, and those of the
lower row the tracks nearest theirs, which keeps the columns short. Columns
and tracks run on different layers, so nothing needs to search its way
around anything else.
"""

import re
from pathlib import Path

import gdstk

from devices import label, mim, mos, rect, res_high_po, snap, tap, via

SCHEMATIC = Path(__file__).resolve().parent.parent / "cells" / "comparator.sp"

# The slices, left to right; the driver end faces the core's axis. Each
# lists its upper row and its lower row. "name/a" and "name/b" are the two
# halves of a device split for matching, "dummy" a shorted VRECT device and
# "port:NET" a column to the cell's top (upper row) or bottom (lower row).
PLAN = [
    # enable delay and the bias capacitors
    (["XEDCAP", "XCB", "XCBS", "XENP", "XEDD", "XEDC", "XEDS", "XEI1P", "XEI2P1", "XEI2P2"],
     ["port:VSS", "port:VDDA", "port:EN", "XENN", "XEDB", "XEDR", "XEI1N", "XEI2N1", "XEI2N2",
      "port:IB", "XMB"]),
    # the common-gate branches in common centroid with their sinks and first
    # inverters, then the trim ladder and its switches
    (["XRS", "port:VRECT", "dummy", "XMOF/a", "XMSN/a", "XMON/a", "XMR/a", "XMR/b",
      "XMON/b", "XMSN/b", "XMOF/b", "dummy", "XMRS", "XMONS", "XMSNS", "XMOFS",
      "XI1N", "XI3N", "XI4N", "XI1P", "XI3P", "XI4P", "port:X", "XR0", "XR1", "XR2", "XR3",
      "XMT0", "XMT1", "XMT2", "XMT3", "XMT0P", "XMT1P", "XMT2P", "XMT3P"],
     ["port:T0", "port:T1", "port:T2", "port:T3", "XMT0N", "XMT1N", "XMT2N", "XMT3N"]),
    # second inverters
    (["XI2P", "XI5P"],
     ["XI2N", "XI5N", "port:SN"]),
    # arm latch and set
    (["XA0P1", "XA0P2", "XA1P1", "XA1P2", "XA2P1", "XA2P2", "XA3P1", "XA3P2",
      "XS1P1", "XS1P2", "XS1P3"],
     ["XA0N1", "XA0N2", "XA1N1", "XA1N2", "XA2N1", "XA2N2", "XA3N1", "XA3N2",
      "XS1N1", "XS1N2", "XS1N3", "port:SKIP"]),
    # reset and switch state
    (["XR1P1", "XR1P2", "XR3P1", "XR3P2", "XR2P1", "XR2P2", "XR2P3",
      "XQ1P1", "XQ1P2", "XQ2P1", "XQ2P2"],
     ["XR1N1", "XR1N2", "XR3N1", "XR3N2", "XR2N1", "XR2N2", "XR2N3",
      "XQ1N1", "XQ1N2", "XQ2N1", "XQ2N2"]),
    # blanking and the delayed state, whole in the upper row
    (["XBP1", "XBP2", "XQDP", "XBN1", "XBN3", "XBN2", "XBC", "XQDN",
      "XFN1", "XFN2", "XFC", "XQFN", "XFP", "XQFP"],
     []),
    # driver logic and non-overlap
    (["XD4P1", "XD4P2", "XD4P3", "XD6P1", "XD6P2", "XD6P3", "XD7P", "XD8P1", "XD8P2", "XD9P"],
     ["XD4N1", "XD4N2", "XD4N3", "XD6N1", "XD6N2", "XD6N3", "XD7N", "XD8N1", "XD8N2", "XD9N"]),
    # output pair and start-up switches
    (["port:RFY", "XSGP", "XSWP", "port:RFX", "port:VSS", "XDOP", "port:G", "port:GO"],
     ["XSGN", "XSWN", "XDON"]),
]
SPLIT = {"XMR", "XMON", "XMSN", "XMOF"}

# Slow nodes on microamps: the common-gate outputs, the trim ladder and the
# starved delays. Each keeps the tracks beside it free over its span.
QUIET = {"ONO", "SNO", "OFO", "XT", "XL1", "XL2", "XL3", "BN", "FN"}

TRACK_W = 0.34      # met3 over a via2 (0.065) or a via3 (0.06)
TRACK_PITCH = 0.64  # met3 spacing 0.3
UPPER_PITCH = 0.70  # met4 columns over stacks with 0.38 met3 pads
LOWER_PITCH = 0.48  # met2 columns 0.28 wide
RUN_GAP = 1.8       # a new run's body column, and n-well spacing


def parse(path=SCHEMATIC):
    """devices of the schematic: name -> (model, nets, parameters)"""
    devices = {}
    for line in Path(path).read_text().splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        params = dict(re.findall(r"(\w+)=([\d.]+)", line))
        params = {k: float(v) for k, v in params.items()}
        nets = [w for w in words[1:] if "=" not in w]
        model = nets.pop()
        devices[words[0]] = (model, nets, params)
    return devices


class Comparator:
    def __init__(self, lib, name):
        self.cell = lib.new_cell(name)
        self.upper = lib.new_cell(name + "_upper")
        self.devices = parse()
        self.upper_pins = []    # (x, y, net, layer), y in the upper cell
        self.lower_pins = []    # (x, y, net)
        self.upper_ports = []   # (x, net)
        self.lower_ports = []
        self.runs = []          # (x0, x1, kind, body, top) of upper MOS runs
        self.lower_spans = []   # (x0, x1, bottom) of lower NMOS
        self.key = None
        self.upper_straps = []  # (x, y) of pins on their run's body net
        self.lower_straps = []  # (x, y) of lower pins on VSS
        self.tall = 0.0         # top of the capacitors and resistors

    def device(self, item):
        """model, nets, parameters of a row item, halved where split"""
        if item == "dummy":
            return "sky130_fd_pr__pfet_01v8_lvt", ["VRECT"] * 4, {"w": 2, "l": 1}
        name = item.split("/")[0]
        model, nets, params = self.devices[name]
        if name in SPLIT:
            params = dict(params, w=params["w"] / 2)
        return model, nets, params

    def run_key(self, item):
        """(kind, body) of an upper MOS, or None for anything else"""
        if item.startswith("port:"):
            return "port"
        model = self.device(item)[0]
        if "fet" not in model:
            return None
        return ("p" if "pfet" in model else "n", self.device(item)[1][3])

    def place_upper(self, x, item):
        """one upper-row item standing on y = 0 of the upper cell"""
        c = self.upper
        if item.startswith("port:"):
            self.upper_ports.append((snap(x + 0.4), item[5:]))
            return x + 1.1, None
        model, nets, params = self.device(item)
        if "cap_mim" in model:
            w, l = params["w"], params["l"]
            mim(c, x + 0.2, 1.2, w, l)
            # bottom plate tab under the capm, up to met4 by a via3
            rect(c, "m3", x + 0.6, 0.2, x + 1.6, 1.2)
            via(c, x + 1.1, 0.55, "m3", "m4")
            self.upper_pins.append((snap(x + 1.1), 0.55, nets[1], "m4"))
            # top plate column leaves the plate at its foot
            tx = snap(x + 0.2 + w / 2)
            rect(c, "m4", tx - 0.17, 0.55, tx + 0.17, 1.6)
            self.upper_pins.append((tx, 0.55, nets[0], "m4"))
            self.tall = max(self.tall, 1.4 + l)
            return x + w + 1.6, None   # 1.34 from capm to other met3
        if "res_high_po" in model:
            l = params["l"]
            rx = snap(x + 1.2)
            r = res_high_po(c, rx, 2.28, l)
            bot, top = r["a"], r["b"]
            self.upper_pins.append((rx, (bot[1] + bot[3]) / 2, nets[0], "m1"))
            # the upper head jogs right on met1 to a column of its own
            ty = (top[1] + top[3]) / 2
            rect(c, "m1", rx - 0.125, ty - 0.16, rx + 0.86, ty + 0.16)
            self.upper_pins.append((snap(rx + 0.7), ty, nets[1], "m1"))
            self.tall = max(self.tall, 4.56 + l)
            return rx + 2.0, None
        l, nf = params["l"], int(params.get("nf", 1))
        d, g, s, b = nets
        kind = "p" if "pfet" in model else "n"
        dev = mos(c, x, 0.0, kind, params["w"], l, nf, lvt=model.endswith("lvt"),
                  well=False, pitch=UPPER_PITCH)
        right = dev["box"][2] - 0.125
        gx = snap(right + 0.56)
        gb = dev["g"]
        rect(c, "m1", gb[0], gb[1], gx + 0.16, gb[3])
        # pins on the body net strap up to the run's tap strip instead
        pins = [(gx, (gb[1] + gb[3]) / 2, g)]
        for stripes, net in ((dev["s"], s), (dev["d"], d)):
            pins += [((st[0] + st[2]) / 2, (st[1] + st[3]) / 2, net) for st in stripes]
        for px, py, net in pins:
            if net == b:
                self.upper_straps.append((px, py))
            else:
                self.upper_pins.append((px, py, net, "m1"))
        return gx + 0.56, (x, right, kind, b, dev["box"][3])

    def place_lower(self, x, item):
        """an NMOS with its gate bar just under y = 0"""
        c = self.cell
        if item.startswith("port:"):
            self.lower_ports.append((snap(x + 0.3), item[5:]))
            return x + 0.9
        model, nets, params = self.device(item)
        l, nf, w = params["l"], int(params.get("nf", 1)), params["w"]
        d, g, s, b = nets
        y = snap(-0.7 - w / nf)
        dev = mos(c, x, y, "n", w, l, nf, lvt=model.endswith("lvt"))
        right = dev["box"][2] - 0.125
        gx = snap(right + 0.5)
        gb = dev["g"]
        rect(c, "m1", gb[0], gb[1], gx + 0.16, gb[3])
        self.lower_pins.append((gx, (gb[1] + gb[3]) / 2, g))
        for stripes, net in ((dev["s"], s), (dev["d"], d)):
            for st in stripes:
                pin = ((st[0] + st[2]) / 2, (st[1] + st[3]) / 2)
                if net == b:
                    self.lower_straps.append(pin)
                else:
                    self.lower_pins.append(pin + (net,))
        self.lower_spans.append((x, right, y))
        return gx + 0.5

    def place(self):
        x = 0.0
        placed = []
        for upper, lower in PLAN:
            xu = xl = x
            for item in upper:
                key = self.run_key(item)
                if key not in (None, "port") and key != self.key:
                    xu += RUN_GAP
                if key != "port":
                    self.key = key
                xu, p = self.place_upper(xu, item)
                if key != "port":
                    placed.append(p)
            for item in lower:
                xl = self.place_lower(xl, item)
            self.lower_end = snap(xl)
            x = max(xu, xl) + 1.0
        self.width = snap(x)
        # runs of upper MOS of one kind and body, broken by anything else
        run = []
        for p in placed + [None]:
            if p and run and p[2:4] == run[-1][2:4]:
                run.append(p)
                continue
            if run:
                self.runs.append((run[0][0], run[-1][1], run[0][2], run[0][3], max(q[4] for q in run)))
            run = [p] if p else []

    def wells(self):
        """n-wells with an n-tap strip along their top, p-tap strips over the
        upper NMOS and under the lower ones"""
        for x0, x1, kind, body, top in self.runs:
            ty = snap(top + 0.3)
            strip = tap(self.upper, x0 + 0.8, ty, x1, ty + 0.41, "n" if kind == "p" else "p")
            if kind == "p":
                rect(self.upper, "nwell", x0 - 1.3, -0.3, x1 + 0.3, ty + 0.71)
            # body column left of the run's first device, on a met1 spur
            rect(self.upper, "m1", x0 - 1.06, strip[1], x1 + 0.8, strip[3])
            sy = (strip[1] + strip[3]) / 2
            self.upper_pins.append((snap(x0 - 0.9), sy, body, "m1"))
            for px, py in self.upper_straps:
                if x0 - 1.06 < px < x1 + 0.8:
                    self.strap(self.upper, px, py, sy)
        self.top = snap(max([r[4] + 1.2 for r in self.runs] + [self.tall + 0.5]))
        bottom = snap(min(y for _, _, y in self.lower_spans) - 0.45)
        self.tap_y = bottom
        # the lower strip's VSS column stands in the gap at the row's end
        x0, x1 = self.lower_spans[0][0], self.lower_end
        strip = tap(self.cell, x0 + 0.6, bottom - 0.41, x1 - 0.6, bottom, "p")
        rect(self.cell, "m1", x0 - 0.2, strip[1], x1 + 0.16, strip[3])
        sy = (strip[1] + strip[3]) / 2
        self.lower_pins.append((x1, sy, "VSS"))
        for px, py in self.lower_straps:
            self.strap(self.cell, px, py, sy)

    def strap(self, cell, x, y0, y1):
        """a pin tied to a tap strip's met1 by a met2 strap"""
        via(cell, x, y0, "m1", "m2")
        via(cell, x, y1, "m1", "m2")
        rect(cell, "m2", x - 0.14, min(y0, y1), x + 0.14, max(y0, y1))

    def pack(self, nets, spans, base):
        """tracks for a group of nets from height index base up; quiet nets
        keep their neighbours free over their span"""
        used = []
        track = {}

        def clash(i, x0, x1):
            return 0 <= i < len(used) and any(not (x1 + 0.85 < a or x0 - 0.85 > b) for a, b in used[i])

        for net in sorted(nets, key=lambda n: (n not in QUIET, spans[n][0])):
            x0, x1 = spans[net]
            i = 0
            while True:
                near = (i - 1, i, i + 1) if net in QUIET else (i,)
                quiet_near = any(track.get(n) in (i - 1, i + 1) and n in QUIET
                                 and not (x1 + 0.85 < spans[n][0] or x0 - 0.85 > spans[n][1])
                                 for n in track)
                if not any(clash(j, x0, x1) for j in near) and not quiet_near:
                    break
                i += 1
            while len(used) <= i + (1 if net in QUIET else 0):
                used.append([])
            used[i].append((x0, x1))
            track[net] = i
        return {n: base + i for n, i in track.items()}, base + len(used)

    def route(self):
        c = self.cell
        upper = sorted(self.upper_pins + [(x, None, n, "port") for x, n in self.upper_ports])
        lower = sorted(self.lower_pins + [(x, None, n) for x, n in self.lower_ports])
        for pins, pitch in ((upper, UPPER_PITCH), (lower, LOWER_PITCH)):
            for a, b in zip(pins, pins[1:]):
                assert b[0] - a[0] >= pitch - 1e-6, f"columns {a} and {b} too close"
        spans = {}
        for p in upper + lower:
            x0, x1 = spans.get(p[2], (p[0], p[0]))
            spans[p[2]] = (min(x0, p[0]), max(x1, p[0]))

        # lower-row nets at the foot, mixed nets, upper-row nets at the top
        up = {p[2] for p in upper}
        down = {p[2] for p in lower}
        index, n = {}, 0
        for group in (down - up, down & up, up - down):
            got, n = self.pack(group, spans, n)
            index.update(got)
        base = 0.9
        ty = {net: snap(base + TRACK_PITCH * i + TRACK_W / 2) for net, i in index.items()}
        for net, (x0, x1) in spans.items():
            rect(c, "m3", x0 - 0.25, ty[net] - TRACK_W / 2, x1 + 0.25, ty[net] + TRACK_W / 2)
        lift = snap(base + TRACK_PITCH * n + 0.6)
        self.cell.add(gdstk.Reference(self.upper, (0, lift)))
        top_edge = snap(lift + self.top)
        bottom_edge = snap(self.tap_y - 1.0)
        ports = {"up": {}, "down": {}}

        # lower columns: via1 on the pin, met2 up to the track, via2. The
        # column and the track enclose a via on their own.
        for x, y, net in lower:
            t = ty[net]
            if y is None:
                rect(c, "m2", x - 0.14, bottom_edge, x + 0.14, t + 0.185)
                ports["down"].setdefault(net, ("m2", x - 0.14, bottom_edge, x + 0.14, bottom_edge + 0.6))
            else:
                via(c, x, y, "m1", "m2")
                rect(c, "m2", x - 0.14, y - 0.16, x + 0.14, t + 0.185)
            rect(c, "via2", x - 0.1, t - 0.1, x + 0.1, t + 0.1)

        # upper columns: a stack to met4 on the pin, met4 down to the track, via3
        for x, y, net, layer in upper:
            t = ty[net]
            if y is None:
                rect(c, "m4", x - 0.17, t - 0.165, x + 0.17, top_edge)
                ports["up"].setdefault(net, ("m4", x - 0.17, top_edge - 0.6, x + 0.17, top_edge))
            else:
                y = snap(y + lift)
                if layer == "m1":
                    via(c, x, y, "m1", "m4")
                rect(c, "m4", x - 0.17, t - 0.165, x + 0.17, y + 0.17)
            rect(c, "via3", x - 0.1, t - 0.1, x + 0.1, t + 0.1)
        self.box = (-0.5, bottom_edge, self.width, top_edge)
        return ports


def draw(lib, name="comparator"):
    """the comparator cell; returns it, its ports on the top edge ("up") and
    on the bottom edge ("down") as name -> (layer, x0, y0, x1, y1), and its
    outline"""
    comp = Comparator(lib, name)
    comp.place()
    comp.wells()
    ports = comp.route()
    for edge in ("up", "down"):
        for net, (layer, x0, y0, x1, y1) in ports[edge].items():
            label(comp.cell, layer, net, (x0 + x1) / 2, (y0 + y1) / 2)
    return comp.cell, ports, comp.box


if __name__ == "__main__":
    import sys
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell, ports, box = draw(lib)
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/comparator.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    print(f"comparator: {box[2] - box[0]:.1f} x {box[3] - box[1]:.1f} um")
