"""iroboost power stage layout, mirror symmetric about x = 0 with pins on the bottom edge."""

import os

import gdstk

from devices import cuts, label, mim, mos, rect, tap, via, via_array

FINGER = 5.0
LENGTH = 0.15

# rows, in um from the bottom edge
GUARD_Y = 1.5                  # bottom side of the VSS guard ring
VRECT_BUS = (3.0, 4.5)         # met1 tie between the two VRECT pins
BAR_LOW = (5.5, 11.5)          # X bar of the left charge device, met4
BAR_HIGH = (12.5, 18.5)        # X bar of the right charge device, met3
DIFF_Y = 21.0                  # bottom of every device's diffusion
GATE_Y = DIFF_Y + FINGER + 0.32
CAP_Y = DIFF_Y + 12.5          # bottom of both capm boxes
CAP_SIZE = 168.0

# columns, as distance from the axis
CHARGE_U = 4.5
GATE_PIN_U = (36.3, 37.3)
PUMP_U = 39.0
X_PIN_U = (39.2, 41.2)
VRECT_PIN_U = (42.5, 46.5)
RF_PIN_U = (49.0, 53.0)
DNWELL_U = 52.0
CLAMP_U = 55.0
VSS_PIN_U = (76.0, 86.0)
STRAP_U = (5.0, 12.0)          # X straps from the capacitor top plates
GUARD_U = 115.1
CAP_U = 4.0

# source and drain straps over the 5 um fingers
LOW_BAND = (DIFF_Y + 0.3, DIFF_Y + 2.3)
HIGH_BAND = (DIFF_Y + 2.7, DIFF_Y + 4.7)
LOW_TOP = DIFF_Y + 2.3
HIGH_BOTTOM = DIFF_Y + 2.6

# Gate lines above the gate bars. The two clamp gate lines cross the axis
# at different heights, each ending on the far side's coil-terminal sheet.
GATE_LINE = (GATE_Y - 0.1, GATE_Y + 0.6)
CLAMP_LINE = {-1: (GATE_Y + 0.9, GATE_Y + 1.9), 1: (GATE_Y + 2.3, GATE_Y + 3.3)}

NETS = {
    -1: {"rf": "RFP", "rf_other": "RFN", "x": "X1", "x_other": "X2", "gate": "G1"},
    1: {"rf": "RFN", "rf_other": "RFP", "x": "X2", "x_other": "X1", "gate": "G2"},
}

# The X bars cross the axis on different layers, met3 and met4, which have
# the same sheet resistance, so both charge paths see the same wiring.
BAR = {-1: ("m4", BAR_LOW), 1: ("m3", BAR_HIGH)}


def span(side, u0, u1):
    a, b = side * u0, side * u1
    return min(a, b), max(a, b)


def box(cell, layer, side, u0, y0, u1, y1):
    x0, x1 = span(side, u0, u1)
    return rect(cell, layer, x0, y0, x1, y1)


def device_width(nf):
    return 0.29 + nf * (LENGTH + 0.33)


def place(cell, side, u0, kind, nf, **options):
    """a device whose diffusion spans u0 to u0 + its width on one side"""
    width = device_width(nf)
    x = u0 if side > 0 else -(u0 + width)
    dev = mos(cell, x, DIFF_Y, kind, FINGER * nf, LENGTH, nf=nf, **options)
    dev["x"] = (x, x + width)
    return dev


# strap rows over the fingers

def low_vias(cell, stripes):
    n = int((LOW_BAND[1] - LOW_BAND[0] - 0.15) / 0.32) + 1
    middle = sum(LOW_BAND) / 2
    for x0, _, x1, _ in stripes:
        cx = (x0 + x1) / 2
        for dy in cuts(n, 0.15, 0.17):
            rect(cell, "via1", cx - 0.075, middle + dy - 0.075, cx + 0.075, middle + dy + 0.075)


def high_vias(cell, stripes):
    n1 = int((HIGH_BAND[1] - HIGH_BAND[0] - 0.15) / 0.32) + 1
    n2 = int((HIGH_BAND[1] - HIGH_BAND[0] - 0.2) / 0.4) + 1
    middle = sum(HIGH_BAND) / 2
    for x0, _, x1, _ in stripes:
        cx = (x0 + x1) / 2
        for dy in cuts(n1, 0.15, 0.17):
            rect(cell, "via1", cx - 0.075, middle + dy - 0.075, cx + 0.075, middle + dy + 0.075)
        rect(cell, "m2", cx - 0.15, HIGH_BAND[0] - 0.08, cx + 0.15, HIGH_BAND[1] + 0.08)
        for dy in cuts(n2, 0.2, 0.2):
            rect(cell, "via2", cx - 0.1, middle + dy - 0.1, cx + 0.1, middle + dy + 0.1)


def gate_vias(cell, dev, every=2):
    """via1 up from the met1 gate bar, on pads raised clear of the stripes"""
    cols = dev["cols"]
    gates = [(cols[i] + cols[i + 1]) / 2 for i in range(len(cols) - 1)]
    for g in gates[::every]:
        rect(cell, "m1", g - 0.16, GATE_Y - 0.115, g + 0.16, GATE_Y + 0.205)
        rect(cell, "via1", g - 0.075, GATE_Y - 0.03, g + 0.075, GATE_Y + 0.12)


def body_tap(cell, dev, kind):
    """a tap strip under the diffusion with via1 to the met2 above it"""
    x0, x1 = dev["x"]
    y0, y1 = DIFF_Y - 1.1, DIFF_Y - 0.6
    tap(cell, x0, y0, x1, y1, kind)
    n = int((x1 - x0 - 0.8) / 1.0) + 1
    for dx in cuts(n, 0.0, 1.0):
        via(cell, (x0 + x1) / 2 + dx, (y0 + y1) / 2, "m1", "m2")
    if kind == "n":
        rect(cell, "nwell", x0 - 0.18, y0 - 0.18, x1 + 0.18, DIFF_Y)


def ring(cell, x0, y0, x1, y1, kind, width=0.6):
    """a closed tap ring contacted to met1 all round; returns the met1 sides"""
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    implant = "psdm" if kind == "p" else "nsdm"
    for a, b, c, d in sides:
        rect(cell, "tap", a, b, c, d)
        rect(cell, implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        rect(cell, "li", a, b, c, d)
        rect(cell, "m1", a, b, c, d)
    half = width / 2
    for a, b, c, d in sides:
        horizontal = (c - a) > (d - b)
        length = (c - a if horizontal else d - b) - 2.0
        centre = ((a + c) / 2, (b + d) / 2)
        for size, space, layer in ((0.17, 0.17, "licon"), (0.17, 0.19, "mcon")):
            n = int((length - size) / (size + space)) + 1
            for o in cuts(n, size, space):
                cx, cy = (centre[0] + o, b + half) if horizontal else (a + half, centre[1] + o)
                rect(cell, layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
    return sides


def vias_along(cell, side, u0, u1, y, pitch=1.0):
    n = int((u1 - u0) / pitch) + 1
    for du in cuts(n, 0.0, pitch):
        via(cell, side * ((u0 + u1) / 2 + du), y, "m1", "m2")


def draw_half(cell, side):
    nets = NETS[side]
    pins = {}

    # devices
    charge = place(cell, side, CHARGE_U, "p", 64)
    pump = place(cell, side, PUMP_U, "p", 16)
    clamp = place(cell, side, CLAMP_U, "n", 112)
    charge_u = (CHARGE_U, CHARGE_U + device_width(64))
    pump_u = (PUMP_U, PUMP_U + device_width(16))
    clamp_u = (CLAMP_U, CLAMP_U + device_width(112))
    body_tap(cell, charge, "n")
    body_tap(cell, pump, "n")
    body_tap(cell, clamp, "p")

    # clamp in its own deep n-well, ringed by VRECT n-well
    dn = (DNWELL_U, DIFF_Y - 3.1, clamp_u[1] + 3.0, DIFF_Y + 8.1)
    box(cell, "dnwell", side, dn[0], dn[1], dn[2], dn[3])
    outer = (dn[0] - 0.5, dn[1] - 0.5, dn[2] + 0.5, dn[3] + 0.5)
    inner = (dn[0] + 1.5, dn[1] + 1.5, dn[2] - 1.5, dn[3] - 1.5)
    for a, b, c, d in ((outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
                       (outer[0], outer[1], inner[0], outer[3]), (inner[2], outer[1], outer[2], outer[3])):
        box(cell, "nwell", side, a, b, c, d)
    x0, x1 = span(side, outer[0] + 0.7, outer[2] - 0.7)
    ring(cell, x0, outer[1] + 0.7, x1, outer[3] - 0.7, "n")
    ring_u = outer[0] + 1.0

    # straps over the fingers: lower row on met2, upper row on met3
    low_vias(cell, charge["d"])
    high_vias(cell, charge["s"])
    low_vias(cell, pump["d"])
    high_vias(cell, pump["s"])
    low_vias(cell, clamp["s"])
    high_vias(cell, clamp["d"])

    # coil terminal: one met3 sheet over the charge device and the clamp into the bottom plate
    box(cell, "m3", side, charge_u[0] - 0.2, HIGH_BOTTOM, charge_u[1] + 0.2, CAP_Y)
    box(cell, "m3", side, clamp_u[0] - 0.2, HIGH_BOTTOM, clamp_u[1] + 0.2, CAP_Y)
    box(cell, "m3", side, charge_u[0] - 0.2, DIFF_Y + 6.0, clamp_u[1] + 0.2, CAP_Y)
    pins[nets["rf"]] = ("m3",) + box(cell, "m3", side, RF_PIN_U[0], 0.0, RF_PIN_U[1], DIFF_Y + 6.5)

    # pump: X on met3 up to a met4 strap, VRECT on met2 down to the pin
    box(cell, "m3", side, pump_u[0] - 0.2, HIGH_BOTTOM, pump_u[1] + 0.2, HIGH_BAND[1] + 0.1)
    x0, x1 = span(side, pump_u[0], pump_u[1])
    via_array(cell, "via3", x0, HIGH_BAND[0] + 0.05, x1, HIGH_BAND[1] - 0.05)
    box(cell, "m4", side, pump_u[0] - 0.2, HIGH_BOTTOM, pump_u[1] + 0.2, CAP_Y + 0.6)
    pins[nets["x"]] = ("m4",) + box(cell, "m4", side, X_PIN_U[0], 0.0, X_PIN_U[1], HIGH_BOTTOM + 0.5)
    box(cell, "m2", side, pump_u[0] - 0.2, DIFF_Y - 1.5, pump_u[1] + 0.2, LOW_TOP)
    pins["VRECT"] = ("m2",) + box(cell, "m2", side, VRECT_PIN_U[0], 0.0, VRECT_PIN_U[1], DIFF_Y - 1.0)
    vias_along(cell, side, VRECT_PIN_U[0] + 0.5, VRECT_PIN_U[1] - 0.5, sum(VRECT_BUS) / 2)
    box(cell, "m2", side, VRECT_PIN_U[1] - 0.5, DIFF_Y - 1.5, ring_u + 0.3, DIFF_Y - 0.5)
    via(cell, side * ring_u, DIFF_Y - 1.0, "m1", "m2")

    # clamp source: met2 sheet down over the rings to the VSS pin
    box(cell, "m2", side, clamp_u[0] - 0.2, GUARD_Y, clamp_u[1] + 0.2, LOW_TOP)
    pins["VSS"] = ("m2",) + box(cell, "m2", side, VSS_PIN_U[0], 0.0, VSS_PIN_U[1], GUARD_Y + 0.6)
    vias_along(cell, side, clamp_u[0] + 0.5, clamp_u[1] - 0.5, GUARD_Y + 0.3)

    # gate of the charge and pump devices
    gate_vias(cell, charge)
    gate_vias(cell, pump)
    box(cell, "m2", side, charge_u[0], GATE_LINE[0], pump_u[1], GATE_LINE[1])
    pins[nets["gate"]] = ("m2",) + box(cell, "m2", side, GATE_PIN_U[0], 0.0, GATE_PIN_U[1], GATE_LINE[1])

    # clamp gate, from the other coil terminal across the axis
    gate_vias(cell, clamp)
    line = CLAMP_LINE[side]
    box(cell, "m2", side, clamp_u[0], GATE_LINE[0], clamp_u[1], GATE_LINE[1])
    box(cell, "m2", side, clamp_u[0], GATE_LINE[0], clamp_u[0] + 1.0, line[1])
    box(cell, "m2", side, -6.2, line[0], clamp_u[0] + 1.0, line[1])
    x0, x1 = span(side, -6.0, -4.8)
    via_array(cell, "via2", x0, line[0], x1, line[1])

    # charge device drain and body to the other side's X, across the axis
    layer, bar = BAR[side]
    box(cell, "m2", side, charge_u[0] - 0.2, bar[0], charge_u[1] + 0.2, LOW_TOP)
    box(cell, layer, side, -STRAP_U[1], bar[0], charge_u[1] + 0.2, bar[1])
    x0, x1 = span(side, charge_u[0], charge_u[1])
    via_array(cell, "via2", x0, bar[0] + 0.3, x1, bar[1] - 0.3)
    if layer == "m4":
        via_array(cell, "via3", x0, bar[0] + 0.3, x1, bar[1] - 0.3)

    # this side's X strap down to the other side's bar
    layer, bar = BAR[-side]
    box(cell, "m4", side, STRAP_U[0], bar[0], STRAP_U[1], CAP_Y + 0.6)
    if layer == "m3":
        x0, x1 = span(side, STRAP_U[0] + 0.3, STRAP_U[1] - 0.3)
        via_array(cell, "via3", x0, bar[0] + 0.3, x1, bar[1] - 0.3)

    # flying capacitor, bottom plate on the coil terminal
    x0, _ = span(side, CAP_U, CAP_U + CAP_SIZE)
    mim(cell, x0, CAP_Y, CAP_SIZE, CAP_SIZE, via_pitch=2.0)

    return pins


def draw(lib):
    cell = lib.new_cell("power_stage")
    pins = {}
    for side in (-1, 1):
        half = draw_half(cell, side)
        for name, pin in half.items():
            pins[name if side < 0 or name not in ("VRECT", "VSS") else name + "_R"] = pin

    # VSS guard ring round both halves, and the VRECT tie between the pins
    ring(cell, -GUARD_U, GUARD_Y, GUARD_U, DIFF_Y + 10.6, "p")
    rect(cell, "m1", -VRECT_PIN_U[1], VRECT_BUS[0], VRECT_PIN_U[1], VRECT_BUS[1])

    for name, (layer, x0, y0, x1, y1) in pins.items():
        label(cell, layer, name.split("_")[0], (x0 + x1) / 2, y0 + 0.5)
    return cell, pins


if __name__ == "__main__":
    library = gdstk.Library("iroboost")
    draw(library)
    os.makedirs("build/layout", exist_ok=True)
    library.write_gds("build/layout/power_stage.gds")
