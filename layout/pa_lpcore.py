"""caystack low-power core layout: writes build/gds/pa_lpcore.gds (run from the project's root)."""

import os
import sys

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
}
LABELS = {"met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
METALS = ["met1", "met2", "met3", "met4"]
CUTS = {"met1": ("via", 0.15, 0.17), "met2": ("via2", 0.2, 0.2), "met3": ("via3", 0.2, 0.2)}
PITCH, SD = 0.45, 0.30
WIDTH, HEIGHT = 313.0, 122.0

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("pa_lpcore")


def snap(value):
    return round(value / 0.005) * 0.005


def units(x1, y1, x2, y2):
    return db.Box(*(round(snap(v) / layout.dbu) for v in (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(units(x1, y1, x2, y2))


def label(layer, x, y, text):
    top.shapes(layout.layer(*LABELS[layer])).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def cuts(layer, x1, y1, x2, y2, size, space):
    columns = max(1, int((x2 - x1 + space) / (size + space) + 1e-6))
    rows = max(1, int((y2 - y1 + space) / (size + space) + 1e-6))
    left = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
    bottom = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * (size + space), bottom + j * (size + space)
            box(layer, x, y, x + size, y + size)


def stack(x1, y1, x2, y2, low, high):
    """Metal on every layer from low to high over the box, with cut arrays 0.1 um inside it."""
    first, last = METALS.index(low), METALS.index(high)
    for n in range(first, last + 1):
        box(METALS[n], x1, y1, x2, y2)
        if n < last:
            name, size, space = CUTS[METALS[n]]
            cuts(name, x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, size, space)


def via(x, y):
    box("via", x, y, x + 0.15, y + 0.15)


def top_via(x1, y1, x2, y2):
    box("met4", x1, y1, x2, y2)
    box("met5", x1, y1, x2, y2)
    cuts("via4", x1 + 0.31, y1 + 0.31, x2 - 0.31, y2 - 0.31, 0.8, 0.8)


def tap(x1, y1, x2, y2, kind="p"):
    box("tap", x1, y1, x2, y2)
    box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17)
    box("li", x1, y1, x2, y2)
    cuts("mcon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.19)
    box("met1", x1, y1, x2, y2)


def mos(x0, y0, nf, wf, kind="n"):
    """Vertical fingers at 0.45 um pitch, gate bar below on poly, li and met1; stripe j is a source for even j."""
    width = nf * PITCH + SD
    box("diff", x0, y0, x0 + width, y0 + wf)
    box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y0 + wf + 0.125)
    for i in range(nf):
        box("poly", x0 + SD + i * PITCH, y0 - 0.2, x0 + SD + i * PITCH + 0.15, y0 + wf + 0.13)
    left, right = x0 + SD, x0 + width - SD
    if nf == 1:
        left, right = left - 0.09, right + 0.09
    box("poly", left, y0 - 0.53, right, y0 - 0.2)
    box("npc", left - 0.1, y0 - 0.63, right + 0.1, y0 - 0.18)
    cuts("licon", left + 0.05, y0 - 0.45, right - 0.05, y0 - 0.28, 0.17, 0.17)
    box("li", left, y0 - 0.53, right, y0 - 0.2)
    cuts("mcon", left + 0.06, y0 - 0.45, right - 0.06, y0 - 0.28, 0.17, 0.19)
    half = 0.13 if nf == 1 else 0.115
    gate = (left, y0 - 0.365 - half, right, y0 - 0.365 + half)
    box("met1", *gate)
    stripes = []
    for j in range(nf + 1):
        x = x0 + j * PITCH
        cuts("licon", x + 0.065, y0 + 0.06, x + 0.235, y0 + wf - 0.06, 0.17, 0.17)
        box("li", x + 0.065, y0 - 0.02, x + 0.235, y0 + wf + 0.02)
        cuts("mcon", x + 0.065, y0 + 0.06, x + 0.235, y0 + wf - 0.06, 0.17, 0.19)
        box("met1", x + 0.02, y0, x + 0.28, y0 + wf)
        stripes.append((x + 0.02, x + 0.28))
    return stripes, gate, width


def band(stripes, parity, x1, y1, x2, y2):
    """A met2 band over the fingers, with vias to the stripes of one parity (0 sources, 1 drains)."""
    box("met2", x1, y1, x2, y2)
    for a, b in stripes[parity::2]:
        cuts("via", a + 0.055, y1 + 0.1, b - 0.055, y2 - 0.1, 0.15, 0.17)


def rf_device(x0, y0, nf, wf):
    """One RF nfet with its p-well tap above; returns the stripes, the gate bar and the width."""
    stripes, gate, width = mos(x0, y0, nf, wf)
    tap(x0, y0 + wf + 0.4, x0 + width, y0 + wf + 0.81)
    return stripes, gate, width


def pocket(x1, y1, x2, y2, holes):
    """Deep n-well with an n-well ring 0.45 um outside its edge; holes are the p-wells."""
    box("dnwell", x1, y1, x2, y2)
    ring = db.Region(units(x1 - 0.45, y1 - 0.45, x2 + 0.45, y2 + 0.45))
    for hole in holes:
        ring -= db.Region(units(*hole))
    top.shapes(layout.layer(*LAYERS["nwell"])).insert(ring)


def implants(x1, y1, x2, y2):
    """rpm, psdm and npc over the poly of one resistor or of a bank of them; rpm is at least 1.27 um wide."""
    grow_x, grow_y = max(0.2, (1.27 - (x2 - x1)) / 2), max(0.2, (1.27 - (y2 - y1)) / 2)
    box("rpm", x1 - grow_x, y1 - grow_y, x2 + grow_x, y2 + grow_y)
    box("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)


def resistor(x, y, w, length, vertical=True, own_implants=True):
    """res_high_po with its body from (x, y) along its length, heads of 0.19 x 2 um contacts.
    Returns the 0.5 x 0.6 um met1 pads past each head, body start first."""

    def place(a, b, c, d):
        return (x + a, y + b, x + c, y + d) if vertical else (x + b, y + a, x + d, y + c)

    box("poly", *place(0, -2.08, w, length + 2.08))
    box("polyres", *place(0, 0, w, length))
    if own_implants:
        implants(*place(0, -2.08, w, length + 2.08))
    slots, columns = (1 if w < 1 else 2 if w < 2 else 4), max(1, int((w - 0.1) / 0.36))
    pads = []
    for start, sign in ((0, -1), (length, 1)):
        low, high = min(start, start + sign * 2.0), max(start, start + sign * 2.0)
        for n in range(slots):
            middle = w / 2 + (n - (slots - 1) / 2) * 0.71
            box("licon", *place(middle - 0.095, low, middle + 0.095, high))
        box("li", *place(0, low - 0.08, w, high + 0.08))
        for n in range(columns):
            middle = w / 2 + (n - (columns - 1) / 2) * 0.36
            for k in range(6):
                box("mcon", *place(middle - 0.085, low + 0.015 + k * 0.36, middle + 0.085, low + 0.185 + k * 0.36))
        end = start + sign * 2.9
        box("met1", *place(0.05, min(start - sign * 0.055, end), w - 0.05, max(start - sign * 0.055, end)))
        pad = place(w / 2 - 0.25, min(end, end - sign * 0.6), w / 2 + 0.25, max(end, end - sign * 0.6))
        box("met1", *pad)
        pads.append(pad)
    return pads


def mim(x, y, side):
    """cap_mim_m3_1: met3 bottom plate 0.2 um around the capm, met4 top plate 0.2 um inside it, via3 on a 2 um grid."""
    box("capm", x, y, x + side, y + side)
    box("met3", x - 0.2, y - 0.2, x + side + 0.2, y + side + 0.2)
    box("met4", x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2)
    count = int((side - 0.8) / 2.0) + 1
    first = (side - (count - 1) * 2.0) / 2 - 0.1
    for i in range(count):
        for j in range(count):
            box("via3", x + first + 2.0 * i, y + first + 2.0 * j, x + first + 2.0 * i + 0.2, y + first + 2.0 * j + 0.2)


def inverter(x, y):
    """nfet (1 um) under a pfet (2 um) on one poly line; input on li to the left, output on met1 at the right."""
    box("diff", x, y, x + 0.75, y + 1.0)
    box("nsdm", x - 0.125, y - 0.125, x + 0.875, y + 1.125)
    box("diff", x, y + 2.0, x + 0.75, y + 4.0)
    box("psdm", x - 0.125, y + 1.875, x + 0.875, y + 4.125)
    box("poly", x + 0.3, y - 0.13, x + 0.45, y + 4.13)
    box("poly", x + 0.205, y + 1.32, x + 0.545, y + 1.65)
    box("npc", x + 0.19, y + 1.3, x + 0.56, y + 1.67)
    box("licon", x + 0.29, y + 1.4, x + 0.46, y + 1.57)
    box("li", x - 0.9, y + 1.32, x + 0.46, y + 1.65)
    box("mcon", x - 0.85, y + 1.4, x - 0.68, y + 1.57)
    box("met1", x - 0.91, y + 1.29, x - 0.62, y + 1.68)
    for bottom, top_edge in ((y, y + 1.0), (y + 2.0, y + 4.0)):
        for left in (x, x + 0.45):
            cuts("licon", left + 0.065, bottom + 0.06, left + 0.235, top_edge - 0.06, 0.17, 0.17)
            box("li", left + 0.065, bottom - 0.02, left + 0.235, top_edge + 0.02)
            cuts("mcon", left + 0.065, bottom + 0.06, left + 0.235, top_edge - 0.06, 0.17, 0.19)
    box("met1", x + 0.02, y - 0.7, x + 0.28, y + 1.0)
    box("met1", x + 0.02, y + 2.0, x + 0.28, y + 4.7)
    box("met1", x + 0.47, y, x + 0.73, y + 4.0)


# VSS ring around the cell, on the substrate tap
for x1, y1, x2, y2 in ((0, 0, WIDTH, 2), (0, HEIGHT - 2, WIDTH, HEIGHT), (0, 0, 2, HEIGHT), (WIDTH - 2, 0, WIDTH, HEIGHT)):
    box("met2", x1, y1, x2, y2)
for x1, y1, x2, y2 in ((0.8, 0.8, WIDTH - 0.8, 1.21), (0.8, HEIGHT - 1.21, WIDTH - 0.8, HEIGHT - 0.8),
                       (0.8, 1.21, 1.21, HEIGHT - 1.21), (WIDTH - 1.21, 1.21, WIDTH - 0.8, HEIGHT - 1.21)):
    tap(x1, y1, x2, y2)
    cuts("via", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1, 0.15, 0.17)
label("met2", 1.0, 40.0, "VSS")

# bypass capacitors: bias (cbr), stack gate (cb2) and input gate (cbg) share a VSS plate
mim(3.5, 3.5, 38.7)
mim(43.7, 3.5, 24.5)
mim(43.7, 29.5, 20.1)
box("met3", 0.2, 0.2, 42.4, 42.4)
box("met3", 42.4, 0.2, 68.4, 49.8)
cuts("via2", 2.2, 0.3, 68.3, 1.9, 0.2, 0.2)
cuts("via2", 0.3, 2.2, 1.9, 42.3, 0.2, 0.2)
box("met4", 0.5, 18.0, 3.7, 24.0)
label("met4", 1.0, 21.0, "IBIAS")

# input coupling cap, its plate carried up to the bottom gate and the termination
mim(3.5, 45.5, 31.6)
box("met3", 35.3, 45.3, 41.0, 50.0)
box("met4", 36.0, 45.5, 43.9, 49.4)
cuts("via3", 36.1, 45.6, 40.8, 49.2, 0.2, 0.2)
box("met4", 0.5, 58.0, 3.7, 64.0)
label("met4", 1.0, 61.0, "IN")
box("met3", 13.3, 77.3, 27.4, 83.0)
box("met3", 33.0, 77.3, 35.3, 79.3)

# bottom bypass device, 32 fingers of 4 um, with the 1:100 replica beside it in the same p-well
bypass_y = 83.5
stripes, gate, width = mos(13.0, bypass_y, 32, 4.0)
replica, replica_gate, _ = mos(28.7, bypass_y, 1, 1.28)
tap(13.0, bypass_y + 4.4, 29.45, bypass_y + 4.81)
for a, b in stripes[0::2] + replica[0:1]:
    box("met1", a, bypass_y, b, bypass_y + 4.81)
band(stripes, 0, 0.0, bypass_y, 27.7, bypass_y + 1.85)
band(stripes, 1, 13.0, bypass_y + 2.15, 27.7, bypass_y + 4.0)

# gate pad on the coupling cap's plate, replica as a diode, pocket on b1
box("met1", 13.3, 80.6, 27.4, gate[3])
stack(13.4, 80.7, 27.3, 82.9, "met1", "met3")
box("met1", replica[1][0], replica_gate[1], replica[1][1], bypass_y)
pocket(11.1, 81.3, 31.35, 90.1, [(12.4, 82.6, 30.05, 88.8)])
tap(12.7, 89.2, 30.7, 89.61, "n")

# input termination, gate side on the coupling cap's plate, bias side to the replica
resistor(33.0, 81.58, 2.85, 2.21)
box("met1", 33.05, 77.6, 35.8, 79.6)
stack(33.0, 77.6, 35.3, 79.3, "met1", "met3")
box("met1", replica[1][0], 83.8, 36.9, 84.3)
box("met1", 33.05, 83.8, 35.8, 86.0)

# IBIAS from the bias cap's top plate, on met5 over the input cap
stack(36.9, 80.5, 40.2, 84.3, "met1", "met4")
top_via(36.9, 80.5, 40.2, 84.3)
top_via(36.9, 37.5, 40.2, 41.8)
box("met5", 36.9, 37.5, 40.2, 84.3)

# top bypass device in its own pocket, source and p-well on b1
stripes, gate, width = mos(46.0, bypass_y, 32, 4.0)
tap(46.0, bypass_y + 4.4, 60.7, bypass_y + 4.81)
for a, b in stripes[0::2]:
    box("met1", a, bypass_y, b, bypass_y + 4.81)
band(stripes, 0, 44.0, bypass_y, 60.7, bypass_y + 1.85)
band(stripes, 1, 46.0, bypass_y + 2.15, 60.7, bypass_y + 4.0)
box("met1", 46.3, 80.6, 60.4, gate[3])
stack(50.0, 80.7, 58.0, 82.9, "met1", "met4")
pocket(44.1, 81.3, 62.6, 90.1, [(45.4, 82.6, 61.3, 88.8)])
tap(45.6, 89.2, 61.1, 89.61, "n")

# b1: bottom drain, top source and p-well, bottom pocket
box("met3", 20.0, 85.65, 48.0, 90.2)
box("met3", 44.0, 83.5, 48.0, 90.2)
cuts("via2", 20.1, 85.75, 27.6, 87.4, 0.2, 0.2)
cuts("via2", 44.1, 83.6, 45.9, 85.25, 0.2, 0.2)
stack(20.5, 89.2, 29.5, 89.61, "met1", "met3")
stack(46.0, bypass_y + 4.4, 47.8, bypass_y + 4.81, "met1", "met3")

# BYP_DRAIN up to the top edge, with the top pocket
stack(52.0, bypass_y + 2.25, 58.0, bypass_y + 3.9, "met2", "met4")
stack(52.0, 89.2, 58.0, 89.61, "met1", "met4")
box("met4", 52.0, bypass_y + 2.25, 58.0, HEIGHT)
label("met4", 55.0, HEIGHT - 1.0, "BYP_DRAIN")

# stack gate: cap top plate to the gate bar and the stack resistor
box("met4", 64.5, 27.6, 68.0, 82.9)
box("met4", 50.0, 80.7, 68.0, 82.9)
bottom, upper = resistor(62.0, 54.7, 0.35, 19)
stack(60.0, 51.2, 62.6, 53.2, "met1", "met4")
box("met4", 62.6, 51.2, 64.5, 53.2)
box("met1", bottom[0], 51.3, bottom[2], bottom[3])
stack(61.8, 75.0, 64.6, 77.0, "met1", "met3")
box("met1", upper[0], upper[1], upper[2], 76.9)
box("met3", 63.9, 75.0, 64.6, HEIGHT)
label("met3", 64.25, HEIGHT - 1.0, "VSTACK")

# S1 and S2 DC blocks; both network-side plates are NET_OUT
mim(73.0, 64.5, 54.8)
mim(73.0, 3.5, 54.8)
box("met4", 120.0, 58.1, 129.0, 64.7)
box("met4", 95.0, 119.1, 105.0, HEIGHT)
label("met4", 100.0, HEIGHT - 1.0, "NET_OUT")

# network output held at 0 V
left, right = resistor(77.0, 61.2, 0.35, 48, vertical=False)
stack(127.1, 60.0, 129.0, 62.7, "met1", "met4")
box("met1", right[0], right[1], 127.5, right[3])
via(left[0] + 0.175, left[1] + 0.175)
box("met2", 66.9, left[1], left[2], left[3])
box("met2", 66.9, 48.6, 67.9, left[3])
cuts("via2", 67.0, 48.7, 67.8, 49.5, 0.2, 0.2)
box("met3", 66.9, 48.6, 67.9, 49.6)

# S1 series arm: three identical devices in one VDDL pocket, each in its own p-well
s1 = [132.2 + 39.1 * k for k in range(3)]
s1_y = 96.0
holes = [(x - 0.6, s1_y - 0.9, x + 36.9, s1_y + 6.3) for x in s1]
pocket(130.3, s1_y - 2.2, 248.6, s1_y + 7.6, holes)
tap(247.7, s1_y - 0.9, 248.11, s1_y + 7.16, "n")
tap(130.9, s1_y + 6.75, 247.7, s1_y + 7.16, "n")
box("met1", 247.7, 52.0, 248.11, s1_y - 0.9)

# drains on the upper band, sources on the lower, joined from device to device
for k, x in enumerate(s1):
    stripes, gate, width = rf_device(x, s1_y, 80, 5.0)
    band(stripes, 1, x - (4.0 if k == 0 else 0.5), s1_y + 2.65, x + width, s1_y + 5.0)
    band(stripes, 0, x, s1_y, x + width + (5.6 if k == 2 else 0.5), s1_y + 2.35)
    if k > 0:
        box("met2", x - 2.3, s1_y, x - 0.5, s1_y + 5.0)

    # gate resistor below, top-aligned with the channel resistors
    bottom, upper = resistor(x + 2.2, 71.77, 0.35, 19)
    box("met1", x + 2.2 + 0.05, upper[1], x + 2.2 + 0.3, gate[3])
    box("met1", bottom[0], 68.3, bottom[2], bottom[3])
    via(bottom[0] + 0.175, 68.45)

    # body on its own 50 kohm to VSS, above the pocket
    row = 106.5 if k != 1 else 109.0
    start = x + 1.0 if k != 2 else x + width - 53.1
    left, right = resistor(start + 2.08, row, 0.35, 48, vertical=False)
    tie = left if k != 2 else right
    other = right if k != 2 else left
    via(tie[0] + 0.175, tie[1] + 0.175)
    box("met2", tie[0], s1_y + 5.4, tie[2], tie[3])
    cuts("via", tie[0] + 0.1, s1_y + 5.45, tie[2] - 0.1, s1_y + 5.76, 0.15, 0.17)
    via(other[0] + 0.175, other[1] + 0.175)
    box("met2", other[0], other[1], other[2], HEIGHT - 1.0)
box("met2", 128.1, s1_y + 2.65, 132.2, s1_y + 5.0)
box("met3", 128.0, s1_y + 2.65, 129.9, s1_y + 5.0)
cuts("via2", 128.1, s1_y + 2.75, 129.8, s1_y + 4.9, 0.2, 0.2)

# S1 channel resistors: one on each node of the chain
nodes = [(130.0, (130.0, s1_y + 2.65)), (169.6, (169.6, s1_y)), (208.7, (208.7, s1_y)), (250.5, (250.4, s1_y))]
for x, (branch, reach) in nodes:
    bottom, upper = resistor(x, 84.19, 0.69, 6.58)
    box("met2", branch, upper[1], branch + 0.6, reach + 0.1)
    cuts("via", branch + 0.1, upper[1] + 0.1, branch + 0.5, upper[3] - 0.1, 0.15, 0.17)
    box("met1", branch, upper[1], branch + 0.6, upper[3])
    box("met1", bottom[0], 80.8, bottom[2], bottom[3])
    via(bottom[0] + 0.175, 80.95)
stack(249.3, s1_y, 251.8, s1_y + 2.35, "met2", "met4")

# S1 output cap to RFOUT
mim(255.0, 64.5, 54.8)
box("met4", 249.3, s1_y, 255.4, s1_y + 2.35)
box("met3", 309.8, 64.3, WIDTH, 119.5)
label("met3", WIDTH - 0.5, 90.0, "RFOUT")

# S1 gate and channel bias buses
box("met2", 133.0, 68.3, 232.35, 68.8)
box("met2", 129.5, 80.8, 251.3, 81.3)

# S2 shunt arm: two devices in a VDDL pocket, each in its own p-well
s2 = [132.2, 144.3]
s2_y = 30.5
pocket(130.3, s2_y - 2.2, 155.5, s2_y + 7.6, [(x - 0.6, s2_y - 0.9, x + 9.9, s2_y + 6.3) for x in s2])
tap(130.9, s2_y + 6.75, 155.2, s2_y + 7.16, "n")
box("met1", 155.2, s2_y + 6.75, 157.1, s2_y + 7.16)
box("met1", 156.5, s2_y + 6.75, 157.1, 52.6)
via(156.725, 52.225)
for k, x in enumerate(s2):
    stripes, gate, width = rf_device(x, s2_y, 20, 5.0)
    band(stripes, 1, x - (4.0 if k == 0 else 0.5), s2_y + 2.65, x + width, s2_y + 5.0)
    band(stripes, 0, x, s2_y, x + width + (4.9 if k == 1 else 0.5), s2_y + 2.35)
    if k > 0:
        box("met2", x - 2.3, s2_y, x - 0.5, s2_y + 5.0)
    bottom, upper = resistor(x + 2.2, 6.27, 0.35, 19)
    box("met1", x + 2.2 + 0.05, upper[1], x + 2.2 + 0.3, gate[3])
    box("met1", bottom[0], 2.6, bottom[2], bottom[3])
    via(bottom[0] + 0.175, 2.775)

    # body resistor above, ties up from the p-well tap
    row = 60.3 if k == 0 else 62.5
    left, right = resistor(x + 3.08, row, 0.35, 48, vertical=False)
    via(left[0] + 0.175, left[1] + 0.175)
    box("met2", left[0], s2_y + 5.4, left[2], left[3])
    cuts("via", left[0] + 0.1, s2_y + 5.45, left[2] - 0.1, s2_y + 5.76, 0.15, 0.17)
    stack(right[0] - 0.3, 58.5, right[2] + 0.3, 59.6, "met1", "met3")
    box("met3", right[0] - 0.3, 58.4, right[2] + 0.3, 59.6)
    box("met1", right[0], 58.5, right[2], right[3])
box("met2", 128.1, s2_y + 2.65, 132.2, s2_y + 5.0)
box("met3", 128.0, s2_y + 2.65, 129.9, s2_y + 5.0)
cuts("via2", 128.1, s2_y + 2.75, 129.8, s2_y + 4.9, 0.2, 0.2)

# S2 channel resistors
nodes = [(130.0, (130.0, s2_y + 2.65)), (142.5, (142.6, s2_y)), (156.0, (156.2, s2_y))]
for x, (branch, reach) in nodes:
    bottom, upper = resistor(x, 18.69, 0.69, 6.58)
    box("met2", branch, upper[1], branch + 0.6, reach + 0.1)
    cuts("via", branch + 0.1, upper[1] + 0.1, branch + 0.5, upper[3] - 0.1, 0.15, 0.17)
    box("met1", min(branch, upper[0]), upper[1], max(branch + 0.6, upper[2]), upper[3])
    box("met1", bottom[0], 10.5, bottom[2], bottom[3])
    via(bottom[0] + 0.175, 10.675)
stack(156.3, s2_y, 158.5, s2_y + 2.35, "met2", "met4")

# S2 ground-side cap on the VSS plate
mim(160.0, 3.5, 54.8)
box("met4", 156.3, s2_y, 160.4, s2_y + 2.35)
box("met3", 159.8, 0.2, 215.0, 3.3)
cuts("via2", 160.0, 0.3, 214.8, 1.9, 0.2, 0.2)

# S2 buses
box("met2", 133.0, 2.6, 225.35, 3.1)
box("met2", 129.0, 10.5, 237.0, 11.0)

# arm drivers: S2 pair, then S1 pair, each an inverter into the gate driver
driver_y = 44.0
for x in (222.0, 224.5, 229.0, 231.5):
    inverter(x, driver_y)
tap(220.5, driver_y - 0.9, 235.0, driver_y - 0.49)
tap(220.5, driver_y + 4.49, 235.0, driver_y + 4.9, "n")
box("nwell", 220.2, driver_y + 1.6, 235.3, driver_y + 5.3)
for x in (222.0, 229.0):
    box("met1", x + 0.47, driver_y + 1.29, x + 2.5 - 0.62, driver_y + 1.68)

# control inputs from the bottom edge
for x, name in ((221.0, "S2_ON"), (228.0, "S1_ON")):
    stack(x - 0.4, driver_y + 1.2, x + 0.4, driver_y + 1.8, "met1", "met3")
    box("met3", x - 0.4, 0.3, x + 0.4, driver_y + 1.8)
    label("met3", x, 0.8, name)

# s2n and s1n to the dividers, s2g down to its bus, s1g up to its bus
via(223.1, driver_y + 1.41)
box("met2", 222.9, 35.0, 223.4, driver_y + 1.7)
box("met2", 222.9, 35.0, 238.0, 35.4)
via(230.1, driver_y + 1.41)
box("met2", 229.9, 36.0, 230.4, driver_y + 1.7)
box("met2", 229.9, 36.0, 239.4, 36.4)
via(225.025, driver_y + 0.2)
box("met2", 224.85, driver_y - 2.2, 225.35, driver_y + 0.5)
via(225.025, driver_y - 2.1)
box("met1", 224.85, 2.6, 225.35, driver_y - 1.8)
via(225.025, 2.775)
via(232.025, driver_y + 3.6)
box("met2", 231.85, driver_y + 3.4, 232.35, driver_y + 5.5)
via(232.025, driver_y + 5.2)
box("met1", 231.85, driver_y + 5.1, 232.35, 68.8)
via(232.025, 68.475)

# dividers: VSS, s2n, s1n, VSS on top; s2ch and s1ch joints below
ends = []
for x in (236.0, 237.4, 238.8, 240.2):
    ends.append(resistor(x, 14.0, 0.69, 17.59, own_implants=False))
implants(236.0, 14.0 - 2.08, 240.89, 14.0 + 17.59 + 2.08)
(b0, t0), (b1, t1), (b2, t2), (b3, t3) = ends
box("met1", b0[0], b0[1], b1[2], b0[3])
box("met1", b2[0], b2[1], b3[2], b2[3])
box("met1", b0[0], 10.5, b0[2], b0[3])
via(b0[0] + 0.175, 10.675)
box("met1", b3[0], b3[1], 242.3, b3[3])
box("met1", 241.8, b3[1], 242.3, 81.3)
via(241.975, 80.975)
box("met1", t1[0], t1[1], t1[2], 35.4)
via(t1[0] + 0.175, 35.125)
box("met1", t2[0], t2[1], t2[2], 36.4)
via(t2[0] + 0.175, 36.125)

# VSS: driver tap rail and divider ends down to the ring
box("met1", 234.3, 0.8, 234.8, driver_y - 0.49)
box("met1", 234.3, t0[1], t0[2], t0[3])
via(234.475, t3[1] + 0.225)
via(t3[0] + 0.175, t3[1] + 0.225)
box("met2", 234.3, t3[1] + 0.1, t3[2], t3[3] - 0.1)

# VDDL: driver n-tap rail, both pockets and the pin
box("met1", 234.0, driver_y + 4.49, 234.5, 52.6)
via(234.175, 52.225)
box("met2", 156.5, 52.0, 248.5, 52.6)
via(247.825, 52.225)
stack(243.6, 52.0, 244.4, 52.6, "met2", "met3")
box("met3", 243.6, 0.3, 244.4, 52.6)
label("met3", 244.0, 0.8, "VDDL")

output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pa_lpcore.gds"
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
