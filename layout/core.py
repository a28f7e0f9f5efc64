"""The iroboost core: the power stage with both pump comparators under it.

Comparator 1 (gate G1, input X1) stands left of the axis and comparator 2 is
its mirror image, so that both drivers face the axis and the power stage's
gate pins. A channel between the comparators and the power stage carries
the fourteen links on met3 straps with met4 risers, and a channel under the
comparators joins their shared ports. `python3 layout/core.py [FOLDER]`
writes the GDS files, which are generated and not committed.
"""

import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

import comparator  # noqa: E402
import power_stage  # noqa: E402
from devices import label, rect, snap, via  # noqa: E402

AXIS_GAP = 3.0          # from the axis to each comparator's driver end
TOP_CHANNEL = 31.0      # from the comparators' top edge to the power stage
STRAP_PITCH = 1.6

# comparator port -> power stage pin, for comparator 1; comparator 2 takes
# the mirror image of each pin
LINKS = [
    ("G", "G1", 1.0), ("GO", "G2", 1.0), ("X", "X1", 2.0),
    ("RFY", "RFP", 1.0), ("RFX", "RFN", 1.0), ("VRECT", "VRECT", 1.0), ("VSS", "VSS", 2.0),
]
MIRROR = {"G1": "G2", "G2": "G1", "X1": "X2", "RFP": "RFN", "RFN": "RFP", "VRECT": "VRECT_R",
          "VSS": "VSS_R"}

# comparator ports shared by both comparators, joined under them
SHARED = ["VSS", "VDDA", "EN", "SKIP"]
# comparator ports of each comparator's own, as core ports
OWN = {"IB": "IB{}", "SN": "SN{}", "T0": "T{}_0", "T1": "T{}_1", "T2": "T{}_2", "T3": "T{}_3"}


def mark(cell, layer, name, box):
    """a core port: a piece of metal in the top cell over the pin, labelled"""
    x0, y0, x1, y1 = box
    rect(cell, layer, x0, y0, x1, y1)
    label(cell, layer, name, (x0 + x1) / 2, (y0 + y1) / 2)


def draw(lib):
    core = lib.new_cell("core")
    stage, pins = power_stage.draw(lib)
    comp, ports, (cx0, cy0, cx1, cy1) = comparator.draw(lib)
    core.add(gdstk.Reference(stage, (0, 0)))

    # comparator 1 left of the axis, comparator 2 mirrored about it
    oy = snap(-TOP_CHANNEL - cy1)
    left_x = snap(-AXIS_GAP - cx1)
    right_x = snap(AXIS_GAP + cx1)
    core.add(gdstk.Reference(comp, (left_x, oy)))
    core.add(gdstk.Reference(comp, (right_x, oy), rotation=math.pi, x_reflection=True))

    def place(port, side, edge="down"):
        layer, x0, y0, x1, y1 = ports[edge][port]
        if side > 0:
            x0, x1 = -x1, -x0
            return layer, right_x + x0, oy + y0, right_x + x1, oy + y1
        return layer, left_x + x0, oy + y0, left_x + x1, oy + y1

    # links to the power stage: a met4 riser from the port, a met3 strap, a
    # met4 riser to a stack under the pin
    risers = []
    level = -2.0
    for side in (-1, 1):
        for port, pin, width in LINKS:
            target = pin if side < 0 else MIRROR[pin]
            _, px0, _, px1, ptop = place(port, side, "up")
            player, tx0, _, tx1, _ = pins[target]
            px, tx = snap((px0 + px1) / 2), snap((tx0 + tx1) / 2)
            y = snap(level - width / 2)
            level -= width + 0.6
            hw = width / 2
            rect(core, "m3", min(px, tx) - hw, y - hw, max(px, tx) + hw, y + hw)
            rect(core, "m4", px - 0.17, ptop - 0.6, px + 0.17, y + hw)
            rect(core, "via3", px - 0.1, y - 0.1, px + 0.1, y + 0.1)
            rect(core, "m4", tx - hw, y - hw, tx + hw, -0.6)
            rect(core, "via3", tx - 0.1, y - 0.1, tx + 0.1, y + 0.1)
            # into the pin's own layer just under the power stage
            if player != "m4":
                via(core, tx, -1.0, player, "m4")
            rect(core, player, tx - min(hw, 0.5), -1.3, tx + min(hw, 0.5), 0.5)
            risers.append((px - 0.17, px + 0.17, ptop, y))
            risers.append((tx - hw, tx + hw, y, 0.0))
    assert level > -TOP_CHANNEL + 1.0, "the links overfill the channel"
    for i, a in enumerate(risers):
        for b in risers[i + 1:]:
            apart = a[1] + 0.3 <= b[0] or b[1] + 0.3 <= a[0]
            overlap = min(a[3], b[3]) < max(a[2], b[2]) and max(a[2], a[3]) > min(b[2], b[3])
            assert apart or not overlap, f"risers {a} and {b} meet"

    # shared ports joined on met3 under both comparators
    bottom = oy + cy0
    for k, net in enumerate(SHARED):
        y = snap(bottom - 1.5 - 1.6 * k)
        xs = []
        for side in (-1, 1):
            layer, x0, y0, x1, y1 = place(net, side)
            x = snap((x0 + x1) / 2)
            xs.append(x)
            rect(core, "m2", x - 0.14, y - 0.5, x + 0.14, y0 + 0.3)
            rect(core, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        rect(core, "m3", min(xs) - 0.5, y - 0.5, max(xs) + 0.5, y + 0.5)
        mark(core, "m3", net, (min(xs) - 0.5, y - 0.5, min(xs) + 1.5, y + 0.5))

    # every other core port on its own pin
    for side, n in ((-1, 1), (1, 2)):
        for port, name in OWN.items():
            layer, x0, y0, x1, y1 = place(port, side)
            mark(core, layer, name.format(n), (x0, y0, x1, y1))
    for name in ("RFP", "RFN", "X1", "X2", "G1", "G2", "VRECT"):
        layer, x0, y0, x1, y1 = pins[name]
        mark(core, layer, name, (x0, y0, x1, min(y1, y0 + 2.0)))
    return core


def main():
    """core.gds, and power_stage.gds and comparator.gds with the same cells,
    in the folder given (build/layout by default)"""
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    folder.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    core = draw(lib)
    lib.write_gds(str(folder / "core.gds"))
    for name in ("power_stage", "comparator"):
        cell = next(c for c in lib.cells if c.name == name)
        part = gdstk.Library(unit=1e-6, precision=1e-9)
        part.add(cell, *cell.dependencies(True))
        part.write_gds(str(folder / f"{name}.gds"))
    (x0, y0), (x1, y1) = core.bounding_box()
    print(f"core: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0) / 1e6:.3f} mm2")


if __name__ == "__main__":
    main()
