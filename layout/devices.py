"""The few SKY130 devices that the iroboost core uses, drawn in gdstk.

Only what the core needs: MOS transistors with their gate strap on top and
their source and drain on met1 stripes, substrate and well taps, the high-Rs
poly resistor and the met3 MIM capacitor, and via stacks. Sizes are in um and
every edge falls on the kit's 5 nm grid. The rule that sets each figure is
named beside it (the kit's periphery rules).
"""

import math

import gdstk

LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "polyres": (66, 13), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "lvtn": (125, 44), "capm": (89, 44),
}
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PIN = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}

GRID = 0.005


def snap(v):
    """the nearest point of the 5 nm grid"""
    return round(round(v / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    """a rectangle on a named layer, corners in any order"""
    lay, dt = LAYER[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=lay, datatype=dt))
    return (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))


def label(cell, layer, text, x, y):
    """a port label on metal; Magic names the net under it"""
    lay, tt = LABEL[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=lay, texttype=tt))


def cuts(n_len, size, space):
    """offsets of n cuts of one size and spacing, centred on zero"""
    pitch = size + space
    return [(i - (n_len - 1) / 2) * pitch for i in range(n_len)]


def fit(length, size, space, margin):
    """how many cuts of a size and spacing fit in a length less its margins"""
    room = length - 2 * margin
    if room < size - 1e-9:
        return 0
    return int(math.floor((room - size) / (size + space) + 1e-9)) + 1


# Via stacks. Each pad meets the enclosure in both directions, so any via
# can sit on any line: mcon 0.17 (met1 0.03 and 0.06 one way, ct.4, m1.4a),
# via1 0.15 (0.055 and 0.085 one way, via.4a, m2.4), via2 0.20 (met2 0.04
# and 0.085, met3 0.065), via3 0.20 (met3 0.06 and 0.09, met4 0.065).
CUT = {"mcon": 0.17, "via1": 0.15, "via2": 0.20, "via3": 0.20}
SPACE = {"mcon": 0.19, "via1": 0.17, "via2": 0.20, "via3": 0.20}
BELOW = {"mcon": ("li", 0.0), "via1": ("m1", 0.085), "via2": ("m2", 0.085), "via3": ("m3", 0.09)}
ABOVE = {"mcon": ("m1", 0.06), "via1": ("m2", 0.085), "via2": ("m3", 0.065), "via3": ("m4", 0.065)}
STACK = ["li", "m1", "m2", "m3", "m4"]
VIA_OF = {"li": "mcon", "m1": "via1", "m2": "via2", "m3": "via3"}


def via_array(cell, cut, x0, y0, x1, y1):
    """as many cuts as fit in a box, with both metals drawn over the box
    grown by their enclosures; returns the box"""
    size, space = CUT[cut], SPACE[cut]
    lo, elo = BELOW[cut]
    hi, ehi = ABOVE[cut]
    e = max(elo, ehi)
    nx = max(1, fit(x1 - x0, size, space, e))
    ny = max(1, fit(y1 - y0, size, space, e))
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    for ox in cuts(nx, size, space):
        for oy in cuts(ny, size, space):
            rect(cell, cut, cx + ox - size / 2, cy + oy - size / 2, cx + ox + size / 2, cy + oy + size / 2)
    span_x = (nx - 1) * (size + space) + size
    span_y = (ny - 1) * (size + space) + size
    for lay, enc in ((lo, elo), (hi, ehi)):
        rect(cell, lay, min(x0, cx - span_x / 2 - enc), min(y0, cy - span_y / 2 - enc),
             max(x1, cx + span_x / 2 + enc), max(y1, cy + span_y / 2 + enc))
    return (x0, y0, x1, y1)


def via(cell, x, y, lo, hi):
    """one cut of each via from layer lo up to layer hi, centred at x, y"""
    i, j = STACK.index(lo), STACK.index(hi)
    for k in range(i, j):
        cut = VIA_OF[STACK[k]]
        h = CUT[cut] / 2
        rect(cell, cut, x - h, y - h, x + h, y + h)
        for lay, enc in (BELOW[cut], ABOVE[cut]):
            if lay == "li":
                continue
            w = h + enc
            # met3 pads stand upright for met3's least area (met3.6, 0.24 um2)
            t = max(w, 0.33) if lay == "m3" else w
            rect(cell, lay, x - w, y - t, x + w, y + t)


def mos(cell, x, y, kind, w, l, nf=1, lvt=False, well=True, pitch=0.0):
    """A MOS transistor of nf fingers with the lower left of its diffusion at
    x, y. Gates meet in a poly strap above the diffusion, contacted to a met1
    bar; each source and drain column is a met1 stripe. Columns alternate
    source, drain, source from the left. Returns the pins and the outline.

    kind is "n" or "p"; lvt adds the low-threshold implant. The implant box
    encloses the diffusion by 0.125 (nsd.5a), the lvt box the gate by 0.18
    (lvtn.4b), and a PMOS's own n-well the diffusion by 0.18 (nwell.5)."""
    wf = snap(w / nf)
    assert wf >= 0.42 - 1e-9, "finger under 0.42 um"
    # contact, 0.08 to each gate (licon.11 0.055), or wider where the columns above need room
    pitch = snap(max(l + 0.17 + 2 * 0.08, pitch))
    enc = 0.06                                 # diffusion past an end contact (licon.5c)
    xs = [snap(x + enc + 0.085 + i * pitch) for i in range(nf + 1)]
    x1 = snap(xs[-1] + 0.085 + enc)
    y1 = snap(y + wf)
    rect(cell, "diff", x, y, x1, y1)
    gates = [snap((xs[i] + xs[i + 1]) / 2) for i in range(nf)]
    # poly: 0.13 past the diffusion (poly.8), strap 0.155 above it
    strap0, strap1 = snap(y1 + 0.155), snap(y1 + 0.485)
    for g in gates:
        rect(cell, "poly", g - l / 2, y - 0.13, g + l / 2, strap0)
    sx0 = min(gates[0] - l / 2, gates[0] - 0.165)
    sx1 = max(gates[-1] + l / 2, gates[-1] + 0.165)
    rect(cell, "poly", sx0, strap0, sx1, strap1)
    yc = snap((strap0 + strap1) / 2)
    for g in gates:
        rect(cell, "licon", g - 0.085, yc - 0.085, g + 0.085, yc + 0.085)
    rect(cell, "npc", gates[0] - 0.185, yc - 0.185, gates[-1] + 0.185, yc + 0.185)
    gx0, gx1 = snap(gates[0] - 0.2), snap(gates[-1] + 0.2)
    rect(cell, "li", gx0, yc - 0.085, gx1, yc + 0.085)
    for g in gates:
        rect(cell, "mcon", g - 0.085, yc - 0.085, g + 0.085, yc + 0.085)
    gbar = rect(cell, "m1", min(gx0, gates[0] - 0.145) - 0.06, yc - 0.115,
                max(gx1, gates[-1] + 0.145) + 0.06, yc + 0.115)
    # source and drain columns: licon at 0.34 pitch, 0.04 inside the ends
    n = max(1, fit(wf, 0.17, 0.17, 0.04))
    cys = [snap((y + y1) / 2 + o) for o in cuts(n, 0.17, 0.17)]
    li_len = (n - 1) * 0.34 + 0.17 + 2 * 0.08
    nm = max(1, fit(min(wf, li_len), 0.17, 0.19, 0.0))
    mys = [snap((y + y1) / 2 + o) for o in cuts(nm, 0.17, 0.19)]
    stripes = []
    for cx in xs:
        for cy in cys:
            rect(cell, "licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        # li covers the mcon column too, which can run past the last licon
        rect(cell, "li", cx - 0.085, min(cys[0] - 0.165, mys[0] - 0.085),
             cx + 0.085, max(cys[-1] + 0.165, mys[-1] + 0.085))
        for my in mys:
            rect(cell, "mcon", cx - 0.085, my - 0.085, cx + 0.085, my + 0.085)
        top = min(mys[-1] + 0.145, y1 + 0.06)
        # at least 0.36 long for met1's least area (m1.6)
        stripes.append(rect(cell, "m1", cx - 0.13, min(mys[0] - 0.145, top - 0.36), cx + 0.13, top))
    imp = "nsdm" if kind == "n" else "psdm"
    rect(cell, imp, x - 0.125, y - 0.125, x1 + 0.125, y1 + 0.125)
    if lvt:
        rect(cell, "lvtn", gates[0] - l / 2 - 0.18, y - 0.18, gates[-1] + l / 2 + 0.18, y1 + 0.18)
    if kind == "p" and well:
        rect(cell, "nwell", x - 0.18, y - 0.18, x1 + 0.18, strap1 + 0.2)
    return {
        "g": gbar,
        "s": stripes[0::2],
        "d": stripes[1::2],
        "cols": xs,
        "box": (x - 0.125, y - 0.18, x1 + 0.125, strap1 + 0.2),
    }


def tap(cell, x0, y0, x1, y1, kind):
    """A tap strip: p+ into the substrate or a p-well (kind "p"), n+ into an
    n-well (kind "n"), contacted to li and met1 along its length. The caller
    draws the n-well around an n tap, enclosing it by 0.18 (nwell.5)."""
    rect(cell, "tap", x0, y0, x1, y1)
    imp = "psdm" if kind == "p" else "nsdm"
    rect(cell, imp, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    horiz = (x1 - x0) >= (y1 - y0)
    if horiz:
        n = max(1, fit(x1 - x0, 0.17, 0.17, 0.12))
        cy = (y0 + y1) / 2
        for o in cuts(n, 0.17, 0.17):
            cx = (x0 + x1) / 2 + o
            rect(cell, "licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        span = (n - 1) * 0.34 + 0.17
        rect(cell, "li", (x0 + x1) / 2 - span / 2 - 0.08, cy - 0.085, (x0 + x1) / 2 + span / 2 + 0.08, cy + 0.085)
        nm = max(1, fit(span + 0.16, 0.17, 0.19, 0.0))
        for o in cuts(nm, 0.17, 0.19):
            cx = (x0 + x1) / 2 + o
            rect(cell, "mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        mspan = (nm - 1) * 0.36 + 0.17
        return rect(cell, "m1", (x0 + x1) / 2 - mspan / 2 - 0.06, cy - 0.115,
                    (x0 + x1) / 2 + mspan / 2 + 0.06, cy + 0.115)
    n = max(1, fit(y1 - y0, 0.17, 0.17, 0.12))
    cx = (x0 + x1) / 2
    for o in cuts(n, 0.17, 0.17):
        cy = (y0 + y1) / 2 + o
        rect(cell, "licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    span = (n - 1) * 0.34 + 0.17
    rect(cell, "li", cx - 0.085, (y0 + y1) / 2 - span / 2 - 0.08, cx + 0.085, (y0 + y1) / 2 + span / 2 + 0.08)
    nm = max(1, fit(span + 0.16, 0.17, 0.19, 0.0))
    for o in cuts(nm, 0.17, 0.19):
        cy = (y0 + y1) / 2 + o
        rect(cell, "mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    mspan = (nm - 1) * 0.36 + 0.17
    return rect(cell, "m1", cx - 0.115, (y0 + y1) / 2 - mspan / 2 - 0.06,
                cx + 0.115, (y0 + y1) / 2 + mspan / 2 + 0.06)


def res_high_po(cell, x, y, l):
    """A 0.35 um high-Rs poly resistor standing upright, its body from y to
    y + l with x as its centre line. Each head is a 2.0 um poly contact
    (licon 0.19 x 2.0, the kit's resistor contact), 0.08 past the body
    marker as the kit's own layout draws it. Returns the met1 pad of each
    end (bottom, top) and the outline."""
    hw = 0.175
    y0, y1 = y, snap(y + l)
    rect(cell, "poly", x - hw, y0 - 2.08, x + hw, y1 + 2.08)
    rect(cell, "polyres", x - hw, y0, x + hw, y1)
    rect(cell, "rpm", x - 0.635, y0 - 2.28, x + 0.635, y1 + 2.28)
    rect(cell, "psdm", x - 0.635, y0 - 2.28, x + 0.635, y1 + 2.28)
    rect(cell, "npc", x - 0.27, y0 - 2.175, x + 0.27, y1 + 2.175)
    pads = []
    for top in (False, True):
        a, b = (y1, y1 + 2.0) if top else (y0 - 2.0, y0)
        rect(cell, "licon", x - 0.095, a, x + 0.095, b)
        la, lb = (y1 - 0.08, y1 + 2.08) if top else (y0 - 2.08, y0 + 0.08)
        rect(cell, "li", x - hw, la, x + hw, lb)
        ma, mb = (y1 + 0.01, y1 + 1.98) if top else (y0 - 1.98, y0 - 0.01)
        n = fit(mb - ma, 0.17, 0.19, 0.0)
        for o in cuts(n, 0.17, 0.19):
            cy = (ma + mb) / 2 + o
            rect(cell, "mcon", x - 0.085, cy - 0.085, x + 0.085, cy + 0.085)
        span = (n - 1) * 0.36 + 0.17
        pads.append(rect(cell, "m1", x - 0.125, (ma + mb) / 2 - span / 2 - 0.06,
                         x + 0.125, (ma + mb) / 2 + span / 2 + 0.06))
    return {"a": pads[0], "b": pads[1], "box": (x - 0.635, y0 - 2.28, x + 0.635, y1 + 2.28)}


def mim(cell, x, y, w, l, via_pitch=0.4):
    """A cap_mim_m3_1 of w x l with the lower left of its capm at x, y. The
    bottom plate is met3, 0.2 beyond the capm (capm.3 0.14); the top plate is
    met4, 0.195 inside it, with via3 at 0.4 pitch 0.3 inside the capm edge
    (capm.4 0.14 and via3 rules); a large plate may take a sparser grid. The bottom plate is reached on met3 to the
    left and right of the capm. Returns the plates and the outline."""
    x1, y1 = snap(x + w), snap(y + l)
    rect(cell, "capm", x, y, x1, y1)
    bot = rect(cell, "m3", x - 0.2, y - 0.2, x1 + 0.2, y1 + 0.2)
    top = rect(cell, "m4", x + 0.195, y + 0.195, x1 - 0.195, y1 - 0.195)
    gap = via_pitch - 0.2
    nx = fit(w, 0.2, gap, 0.3)
    ny = fit(l, 0.2, gap, 0.3)
    for ox in cuts(nx, 0.2, gap):
        for oy in cuts(ny, 0.2, gap):
            cx, cy = (x + x1) / 2 + ox, (y + y1) / 2 + oy
            rect(cell, "via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
    return {"bot": bot, "top": top, "box": bot}
