# Column layout
import os

import pya

OUT = "build/gds"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
}
TEXT = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25)}
PIN = {"metal1": (8, 2), "metal2": (10, 2), "metal3": (30, 2)}

# Bit cell grid, um
HEIGHT = 2.16
WIDTH = 5.1
XA, XB = 1.9, 3.25
X_BL, X_BLB = 2.31, 2.84
X_P2, X_P1 = 0.95, 4.6
X_VSS = 0.15
TRACK = {"VDDW": 0.41, "RWL": 0.855, "FB": 1.30, "WL": 1.75}
RAILS = {"VSS": X_VSS, "VSSA_A": XA, "BL": X_BL, "BLB": X_BLB, "VSSA_B": XB, "VDD": X_P1}
TAP = 1.4
AXIS = (X_BL + X_BLB) / 2
X_VDD = 4.9
WORDS = 16
VIA = 0.19


class Drawing:
    def __init__(self, layout, cell, dy=0.0):
        self.layout = layout
        self.cell = cell
        self.dy = dy

    def box(self, name, x1, y1, x2, y2):
        for value in (x1, y1, x2, y2):
            if abs(value * 200 - round(value * 200)) > 1e-6:
                raise ValueError(f"layout: {value} um is off the 5 nm grid on {name}")
        y1, y2 = round(y1 + self.dy, 4), round(y2 + self.dy, 4)
        layer = self.layout.layer(*LAYERS[name])
        self.cell.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[metal])).insert(pya.DText(text, x, y))

    def pin(self, metal, text, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*PIN[metal])).insert(pya.DBox(x1, y1, x2, y2))
        self.label(metal, text, (x1 + x2) / 2, (y1 + y2) / 2)

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y, m1=(0.29, 0.21), m2=(0.2, 0.29)):
        self.square("via1", x, y, VIA)
        self.box("metal1", x - m1[0] / 2, y - m1[1] / 2, x + m1[0] / 2, y + m1[1] / 2)
        self.box("metal2", x - m2[0] / 2, y - m2[1] / 2, x + m2[0] / 2, y + m2[1] / 2)

    def via2(self, x, y, m2=(0.2, 0.29), m3=(0.29, 0.2)):
        self.square("via2", x, y, VIA)
        self.box("metal2", x - m2[0] / 2, y - m2[1] / 2, x + m2[0] / 2, y + m2[1] / 2)
        self.box("metal3", x - m3[0] / 2, y - m3[1] / 2, x + m3[0] / 2, y + m3[1] / 2)

    def poly_contact(self, x, y, m1=(0.26, 0.16)):
        self.square("poly", x, y, 0.3)
        self.square("cont", x, y, 0.16)
        self.box("metal1", x - m1[0] / 2, y - m1[1] / 2, x + m1[0] / 2, y + m1[1] / 2)

    def diff_contact(self, x, y):
        self.square("cont", x, y, 0.16)

    def device(self, kind, w, l, x, y, vertical=True):
        # Place a kit MOS with the centre of its first contact column at (x, y)
        variant = self.layout.create_cell(kind, "SG13_dev", {"w": w, "l": l})
        metal1 = self.layout.layer(*LAYERS["metal1"])
        strips = sorted((s.dbbox() for s in variant.each_shape(metal1)), key=lambda b: b.left)
        first, last = strips[0], strips[-1]
        cx, cy = first.center().x, first.center().y
        spacing = last.center().x - cx
        y = round(y + self.dy, 4)
        if vertical:
            trans = pya.DTrans(pya.DTrans.R90, pya.DVector(x + cy, y - cx))
        else:
            trans = pya.DTrans(pya.DVector(x - cx, y - cy))
        self.cell.insert(pya.DCellInstArray(variant.cell_index(), trans))
        return spacing


class Mirrored(Drawing):
    # Same calls, drawn mirrored about the bitline axis
    def flip(self, x):
        return round(2 * AXIS - x, 4)

    def box(self, name, x1, y1, x2, y2):
        super().box(name, self.flip(x2), y1, self.flip(x1), y2)

    def device(self, kind, w, l, x, y, vertical=True):
        if vertical:
            return super().device(kind, w, l, self.flip(x), y, vertical)
        spacing = Drawing(self.layout, self.layout.create_cell("probe")).device(kind, w, l, 0, -self.dy, False)
        self.layout.delete_cell(self.layout.cell("probe").cell_index())
        return super().device(kind, w, l, round(self.flip(x) - spacing, 4), y, vertical)


def bit_cell(layout, name="cell7t"):
    cell = layout.create_cell(name)
    d = Drawing(layout, cell)
    h = HEIGHT

    # Chain A from BL at the bottom: N4 (RWL), Q, N2 (Q2), VSSA at the top
    d.device("nmos", "0.15u", "0.7u", XA, 0.0)
    d.device("nmos", "0.3u", "0.25u", XA, 1.53)
    d.box("activ", XA - 0.15, 1.14, XA + 0.15, 1.53)
    d.box("metal1", XA - 0.08, 1.06, XA + 0.08, 1.61)

    # Chain B from VSSA at the bottom: N1 (Q), QB, N5 (FB), Q2, N3 (WL), BLB at the top
    d.device("nmos", "0.4u", "0.13u", XB, 0.0)
    d.device("nmos", "0.4u", "0.13u", XB, 0.51)
    d.device("nmos", "0.15u", "0.7u", XB, 1.02)

    # Pull-ups in the wells on either side
    d.device("pmos", "0.15u", "1.0u", X_P2, 0.465)
    d.device("pmos", "0.15u", "0.5u", X_P1, 0.0)
    d.box("psd", X_P2 - 0.375, 0.0, X_P2 + 0.375, h)
    d.box("nwell", 0.0, 0.0, 1.42, h)
    d.box("nwell", 4.14, 0.0, WIDTH, h)

    # Shared contacts on the pair edges: BL and VSSA at the bottom, BLB and VSSA at the top
    d.box("metal1", XA - 0.08, -0.105, X_BL + 0.1, 0.105)
    d.via1(X_BL, 0.0)
    d.via1(XB, 0.0, m1=(0.4, 0.25))
    d.box("metal1", X_BLB - 0.1, h - 0.105, XB + 0.08, h + 0.105)
    d.via1(X_BLB, h)
    d.via1(XA, h, m1=(0.3, 0.32))
    d.via1(X_P1, 0.0, m1=(0.32, 0.3))

    # Q: chain A to N1 through the gap, and to P2 on the left
    d.box("poly", 2.335, 0.19, XB, 0.32)
    d.poly_contact(2.485, 0.40, m1=(0.26, 0.16))
    d.box("metal1", 2.405, 0.32, 2.565, 1.22)
    d.box("metal1", XA - 0.08, 1.06, 2.565, 1.22)
    d.box("metal1", 0.87, 1.45, XA + 0.08, 1.61)
    d.box("metal1", 0.87, 1.45, 1.03, 1.985)

    # Q2: chain B to N2 through the gap, N2 gate on to P2
    d.box("metal1", 2.75, 0.94, XB + 0.08, 1.10)
    d.box("metal1", 2.75, 0.94, 2.91, 1.86)
    d.box("poly", 2.2, 1.72, 2.6, 1.97)
    d.poly_contact(2.665, 1.78, m1=(0.26, 0.16))
    d.box("metal1", 2.585, 1.70, 2.91, 1.86)
    d.box("poly", 1.20, 1.72, XA, 1.97)
    d.box("poly", 1.20, 1.40, 1.40, 1.97)
    d.box("poly", 1.1, 1.40, 1.40, 1.685)

    # QB: chain B to P1, N1 gate on to P1
    d.box("metal1", XB - 0.08, 0.43, X_P1 + 0.08, 0.59)
    d.box("metal1", X_P1 - 0.08, 0.43, X_P1 + 0.08, 1.02)
    d.box("poly", XB, 0.19, 4.38, 0.32)
    d.box("poly", 4.2, 0.19, 4.38, 0.72)

    # RWL up to its track
    d.poly_contact(1.55, 0.72, m1=(0.26, 0.16))
    d.box("metal1", 1.345, 0.64, 1.555, 1.26)
    d.via1(1.42, 1.155)
    d.box("metal2", 1.32, 0.70, 1.52, 1.42)
    d.via2(1.42, TRACK["RWL"])

    # FB up to its track
    d.poly_contact(3.78, 0.85, m1=(0.26, 0.16))
    d.box("poly", XB, 0.70, 3.78, 0.83)
    d.box("metal1", 3.675, 0.77, 3.885, 1.22)
    d.via1(3.78, 1.075, m1=(0.21, 0.21))
    d.box("metal2", 3.68, 0.93, 3.88, 1.65)
    d.via2(3.78, TRACK["FB"])

    # WL up to its track
    d.box("poly", XB, 1.60, 4.19, 1.90)
    d.poly_contact(4.19, 1.75, m1=(0.21, 0.16))
    d.box("metal1", 4.085, 1.25, 4.295, 1.88)
    d.via1(4.19, 1.395, m1=(0.21, 0.21))
    d.box("metal2", 4.09, 1.25, 4.29, 1.97)
    d.via2(4.19, TRACK["WL"])

    # VDDW from the P2 source up to its track
    d.via1(X_P2, 0.465, m1=(0.29, 0.32))
    d.box("metal2", 0.46, 0.31, 1.1, 0.61)
    d.via2(0.61, TRACK["VDDW"])

    # Vertical rails on Metal2, word lines on Metal3
    for x in RAILS.values():
        d.box("metal2", x - 0.1, -0.1, x + 0.1, h + 0.1)
    for y in TRACK.values():
        d.box("metal3", 0.0, y - 0.1, WIDTH, y + 0.1)
    return cell


def tap_row(layout):
    # Well and substrate ties below a cell edge, with straps that join both wells and both VSSA rails
    cell = layout.create_cell("tap")
    d = Drawing(layout, cell)
    d.box("nwell", 0.0, -TAP, 1.42, 0.0)
    d.box("nwell", 4.14, -TAP, WIDTH, 0.0)

    # Ties
    d.box("activ", 0.45, -1.10, 1.15, -0.80)
    for x in (0.6, 1.0):
        d.square("cont", x, -0.95, 0.16)
    d.box("metal1", 0.40, -1.055, 1.20, -0.845)
    d.box("activ", 4.4, -1.13, 4.8, -0.80)
    d.square("cont", 4.6, -0.95, 0.16)
    d.box("metal1", 4.35, -1.055, 4.85, -0.845)
    d.box("activ", 2.2, -0.70, 2.9, -0.40)
    d.box("psd", 2.17, -0.73, 2.93, -0.37)
    for x in (2.35, 2.75):
        d.square("cont", x, -0.55, 0.16)
    d.box("metal1", 0.005, -0.655, 2.95, -0.445)

    # Straps
    d.via1(RAILS["VSS"], -0.55)
    d.via1(0.8, -0.95, m2=(0.38, 0.38))
    d.via2(0.8, -0.95, m2=(0.38, 0.38))
    d.via1(RAILS["VDD"], -0.95)
    d.via2(RAILS["VDD"], -0.95)
    d.box("metal3", 0.655, -1.05, 4.745, -0.85)
    d.via2(RAILS["VSSA_A"], -0.4)
    d.via2(RAILS["VSSA_B"], -0.4)
    d.box("metal3", 1.755, -0.5, 3.395, -0.3)
    for x in RAILS.values():
        d.box("metal2", x - 0.1, -TAP, x + 0.1, 0.0)
    return cell


def cell_ports(d, y0=0.0):
    for name, y in TRACK.items():
        d.pin("metal3", name, 0.0, y0 + y - 0.1, 0.4, y0 + y + 0.1)
    for name, x in (("BL", X_BL), ("BLB", X_BLB), ("VSSA", XA), ("VDD", X_P1), ("VSS", X_VSS)):
        d.pin("metal2", name, x - 0.1, y0 + 0.8, x + 0.1, y0 + 1.2)


def standalone_cell():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell = bit_cell(layout)
    tap = tap_row(layout)
    cell.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans()))
    cell_ports(Drawing(layout, cell))
    return layout


def precharge(d):
    # Pull-ups and equalizer stacked on the bitline axis, gates joined by a poly strap on the left
    d.device("pmos", "0.8u", "0.18u", AXIS, -2.31)
    d.device("pmos", "0.5u", "0.18u", AXIS, -3.38)
    d.device("pmos", "0.8u", "0.18u", AXIS, -4.45)
    d.box("nwell", 0.0, -5.1, WIDTH, -1.29)
    d.box("poly", AXIS - 0.80, -5.0, AXIS - 0.58, -1.94)
    d.box("poly", AXIS - 0.80, -3.19, AXIS - 0.43, -3.01)
    d.poly_contact(AXIS - 0.69, -4.85)
    d.via1(AXIS - 0.69, -4.85, m1=(0.29, 0.32), m2=(0.2, 0.72))
    d.via2(AXIS - 0.69, -4.85)
    d.box("metal3", 0.0, -4.95, WIDTH, -4.75)

    # Bitlines and supply
    d.box("metal1", X_BL - 0.105, -2.89, X_BL + 0.105, -2.24)
    d.via1(X_BL, -2.565, m1=(0.21, 0.29))
    d.box("metal1", X_BLB - 0.105, -3.96, X_BLB + 0.105, -3.31)
    d.via1(X_BLB, -3.635, m1=(0.21, 0.29))
    for y in (-1.75, -4.45):
        d.box("metal1", AXIS, y - 0.105, X_VDD + 0.145, y + 0.105)
        d.via1(X_VDD, y)


def write_drivers(d):
    # BLB stack on the right, its dummy on BL mirrored on the left, sharing the VSS row
    for x in (AXIS - 0.875, AXIS + 0.875):
        d.device("nmos", "1.2u", "0.13u", x, -6.62)
        d.device("nmos", "1.2u", "0.13u", x, -6.11)
    d.box("metal1", RAILS["VSS"] - 0.145, -6.70, AXIS + 1.475, -6.54)
    d.via1(RAILS["VSS"], -6.62, m1=(0.29, 0.21))
    d.box("metal1", X_BL - 0.105, -5.755, X_BL + 0.105, -5.10)
    d.via1(X_BL, -5.25, m1=(0.21, 0.21))
    d.via1(X_BLB, -5.6, m1=(0.21, 0.31))

    # Dummy gates to VSS
    d.box("poly", 0.70, -6.93, 0.92, -5.79)
    d.poly_contact(0.81, -6.85)
    d.box("metal1", 0.68, -6.93, 0.94, -6.54)

    # WEN and DATA up to their tracks
    for y in (-5.855, -6.365):
        d.box("poly", AXIS + 1.65, y - 0.065, 4.45, y + 0.065)
        d.poly_contact(4.335, y, m1=(0.16, 0.26))
    d.box("metal1", 4.23, -5.985, 4.44, -5.35)
    d.via1(4.335, -5.50, m1=(0.21, 0.21))
    d.box("metal2", 4.235, -5.75, 4.435, -5.03)
    d.via2(4.335, -5.30)
    d.box("metal3", 0.0, -5.4, WIDTH, -5.2)
    d.box("metal1", 4.23, -6.95, 4.44, -6.235)
    d.via1(4.335, -6.8, m1=(0.21, 0.21))
    d.box("metal2", 4.235, -7.2, 4.435, -6.48)
    d.via2(4.335, -7.05)
    d.box("metal3", 0.0, -7.15, WIDTH, -6.95)


def sense_half(h):
    # Input device, its gate under the bitline rail
    h.device("nmos", "4u", "0.15u", 2.045, -10.0, vertical=False)
    h.poly_contact(2.31, -7.67, m1=(0.26, 0.16))
    h.box("metal1", 2.18, -7.815, 2.475, -7.05)

    # Cross-coupled NMOS, its drain on Metal2, its gate as one poly line down to the PMOS
    h.device("nmos", "2u", "0.3u", 0.855, -9.0, vertical=False)
    h.box("metal1", 1.455, -9.08, 2.125, -8.92)
    h.box("metal1", 0.75, -9.155, 0.96, -8.845)
    h.via1(0.855, -9.0, m1=(0.21, 0.21))
    h.box("metal2", 0.755, -14.795, 1.04, -8.855)
    h.box("poly", 1.045, -14.17, 1.345, -10.18)
    h.poly_contact(1.195, -11.0, m1=(0.16, 0.16))
    h.box("metal1", 1.065, -11.105, 1.745, -10.895)
    h.via1(1.6, -11.0, m1=(0.21, 0.21))
    h.box("metal2", 1.5, -11.545, 1.7, -10.455)

    # Tail gates joined on the side, SAE on Metal2 down to the reset devices
    h.box("poly", 1.80, -13.28, 2.0, -12.64)
    h.poly_contact(1.90, -12.55, m1=(0.16, 0.26))
    h.box("metal1", 1.455, -12.70, 1.985, -12.25)
    h.via1(1.60, -12.475, m1=(0.21, 0.21))
    h.box("metal2", 1.50, -16.37, 1.70, -12.33)

    # MIDT down on Metal2 to its reset device
    h.via1(2.045, -11.85, m1=(0.21, 0.29))
    h.box("metal2", 1.945, -16.845, 2.145, -11.705)


def pmos_half(h):
    # Cross-coupled PMOS, reset PMOS of OUTT and of MIDT, one gate column of SAE between the two resets
    h.device("pmos", "0.6u", "0.13u", 0.94, -14.10, vertical=False)
    h.device("pmos", "0.4u", "0.13u", 0.94, -15.14, vertical=False)
    h.device("pmos", "0.3u", "0.13u", 0.94, -16.15, vertical=False)
    h.box("metal1", 0.86, -15.34, 1.02, -13.80)
    h.box("metal1", 0.835, -14.35, 1.045, -13.85)
    h.via1(0.94, -14.10, m1=(0.21, 0.21))
    h.box("metal1", 1.37, -15.34, 1.53, -13.39)
    h.poly_contact(1.195, -15.67, m1=(0.26, 0.16))
    h.box("metal1", 1.065, -15.775, 1.745, -15.565)
    h.via1(1.60, -15.67, m1=(0.21, 0.21))
    h.box("metal1", 0.86, -16.60, 1.02, -16.30)
    h.box("psd", 0.61, -15.75, 1.78, -15.60)
    h.box("metal1", 1.37, -16.23, 2.15, -16.07)
    h.via1(2.045, -16.15, m1=(0.21, 0.29))


def sense_amp(d):
    sense_half(d)
    sense_half(Mirrored(d.layout, d.cell))
    band = Drawing(d.layout, d.cell, dy=-0.55)
    pmos_half(band)
    pmos_half(Mirrored(d.layout, d.cell, dy=-0.55))

    # Bitlines onto the input gates, the vias apart in height so Magic keeps them apart
    d.via1(X_BL, -7.67, m1=(0.21, 0.21))
    d.via1(X_BLB, -7.20, m1=(0.21, 0.21))

    # Tail, two devices in series
    d.device("nmos", "0.8u", "0.13u", AXIS, -13.47)
    d.device("nmos", "0.8u", "0.13u", AXIS, -12.96)
    d.box("metal1", AXIS - 0.08, -12.53, AXIS + 0.08, -12.0)
    d.box("metal1", X_VSS - 0.1, -13.55, AXIS + 0.4, -13.39)
    d.via1(X_VSS, -13.47)

    # Cross-coupling on Metal3
    d.via2(0.90, -10.6)
    d.via2(2 * AXIS - 1.6, -10.6)
    d.box("metal3", 0.755, -10.7, 2 * AXIS - 1.455, -10.5)
    d.via2(2 * AXIS - 0.90, -11.4)
    d.via2(1.6, -11.4)
    d.box("metal3", 1.455, -11.5, 2 * AXIS - 0.755, -11.3)

    # PMOS well down to the first latch row, its tie on the axis, its VDD line and the SAE track
    band.box("nwell", 0.0, -17.51, WIDTH, -13.42)
    band.box("activ", AXIS - 0.225, -14.05, AXIS + 0.225, -13.75)
    band.square("cont", AXIS, -13.9, 0.16)
    band.box("metal1", AXIS - 0.13, -13.98, AXIS + 0.13, -13.39)
    band.box("metal1", 0.2, -13.55, X_VDD + 0.145, -13.39)
    band.via1(X_VDD, -13.47)
    band.via2(1.60, -14.5)
    band.via2(2 * AXIS - 1.60, -14.5)
    band.box("metal3", 0.0, -14.6, WIDTH, -14.4)


def inverter(h, gate, top, n_top, p, n, input_y, stacked=False):
    # P over N with one poly gate, input contact left of the gate, output joined right of it
    p_height, n_height = max(p[0], 0.3), max(n[0], 0.3)
    offsets = [l / 2 + (0.22 if w < 0.3 else 0.19) for w, l in (p, n)]
    h.device("pmos", f"{p[0]}u", f"{p[1]}u", round(gate - offsets[0], 4), round(top - p_height / 2, 4), False)
    h.device("nmos", f"{n[0]}u", f"{n[1]}u", round(gate - offsets[1], 4), round(n_top - n_height / 2, 4), False)
    h.box("poly", gate - 0.065, n_top, gate + 0.065, top - p_height)
    x = gate - 0.2
    h.poly_contact(x, input_y, m1=(0.21, 0.45))
    h.via1(x, input_y, m1=(0.21, 0.45))
    out_p, out_n = gate + offsets[0], gate + offsets[1]
    left, right = min(out_p, out_n) - 0.08, max(out_p, out_n) + 0.08
    if right - left < 0.21:
        left = round(round((left + right) / 2 * 200) / 200 - 0.105, 4)
        right = round(left + 0.21, 4)
    h.box("metal1", round(left, 4), n_top - 0.1, round(right, 4), top - p_height + 0.1)
    vdd, vss = gate - offsets[0], gate - offsets[1]
    h.box("metal1", round(vdd - 0.08, 4), top - 0.1, round(vdd + 0.08, 4), top + 0.3)
    if stacked:
        # a second NMOS in series on the left, its gate up to the input contact
        pitch = 2 * offsets[1]
        h.device("nmos", f"{n[0]}u", f"{n[1]}u", round(vss - pitch, 4), round(n_top - n_height / 2, 4), False)
        h.box("poly", gate - pitch - 0.065, n_top, gate - pitch + 0.065, input_y + 0.15)
        h.box("poly", gate - pitch - 0.065, input_y - 0.15, x, input_y + 0.15)
        h.box("metal1", round(vss - 0.115, 4), n_top - n_height - 0.01, round(vss + 0.115, 4), n_top + 0.09)
        vss = vss - pitch
    h.box("metal1", round(vss - 0.08, 4), n_top - n_height - 0.5, round(vss + 0.08, 4), n_top - n_height + 0.1)
    return round((left + right) / 2, 4)


def latch_half(h):
    # INV1: OUTT to SET
    h.box("metal2", 0.755, -17.445, 1.20, -13.5)
    inverter(h, 1.3, -16.45, -17.75, (0.3, 0.3), (0.3, 0.13), -17.30)
    h.via1(1.6, -17.25, m1=(0.21, 0.29))
    h.box("metal2", 1.5, -18.70, 1.7, -17.105)
    h.box("metal2", 1.0, -18.70, 1.7, -18.50)
    h.box("metal2", 1.0, -20.395, 1.2, -18.50)

    # INV2: SET to SETB
    inverter(h, 1.3, -19.15, -20.75, (0.2, 0.13), (0.2, 0.13), -20.25, stacked=True)
    h.via1(1.57, -20.25, m1=(0.21, 0.29))
    h.box("metal2", 1.47, -21.70, 1.67, -20.105)
    h.box("metal2", 1.47, -21.70, 2.18, -21.50)
    h.box("metal2", 1.98, -23.095, 2.18, -21.50)

    # NAND of SETB and the other half's output, parallel PMOS over series NMOS
    h.device("pmos", "0.3u", "0.3u", 0.56, -22.30, False)
    h.device("pmos", "0.3u", "0.3u", 1.24, -22.30, False)
    h.device("nmos", "0.4u", "0.13u", 0.645, -23.65, False)
    h.device("nmos", "0.4u", "0.13u", 1.155, -23.65, False)
    h.box("poly", 0.835, -23.27, 0.965, -22.63)
    h.box("poly", 1.345, -23.27, 1.475, -22.87)
    h.box("poly", 1.345, -23.0, 1.73, -22.63)
    h.box("poly", 1.345, -23.0, 2.08, -22.87)
    h.poly_contact(2.08, -22.95, m1=(0.21, 0.45))
    h.via1(2.08, -22.95, m1=(0.21, 0.45))
    h.box("poly", 0.70, -23.065, 0.965, -22.935)
    h.poly_contact(0.70, -23.0, m1=(0.21, 0.45))
    h.via1(0.70, -23.0, m1=(0.21, 0.45))
    h.box("metal2", 0.60, -23.35, 0.80, -22.60)
    for x in (0.56, 1.92):
        h.box("metal1", x - 0.08, -22.15, x + 0.08, -21.85)
    h.box("metal1", 0.565, -24.15, 0.725, -23.75)
    h.box("metal1", 1.045, -23.85, 1.265, -23.43)

    # NAND output from both stacks, on Metal2
    h.via1(1.24, -22.30, m1=(0.33, 0.29))
    h.via1(1.665, -23.65, m1=(0.29, 0.35))
    h.box("metal2", 1.14, -23.40, 1.34, -22.155)
    h.box("metal2", 1.14, -23.40, 1.765, -23.20)
    h.box("metal2", 1.565, -23.795, 1.765, -23.20)


def supply_lines(d, vdd, vss):
    for y in vdd:
        d.box("metal1", 0.2, y - 0.105, X_VDD + 0.145, y + 0.105)
        d.via1(X_VDD, y)
    for y in vss:
        d.box("metal1", X_VSS - 0.145, y - 0.105, WIDTH - 0.2, y + 0.105)
        d.via1(X_VSS, y)


def well_tie(d, top, vdd):
    d.box("activ", AXIS - 0.225, top - 0.3, AXIS + 0.225, top)
    d.square("cont", AXIS, top - 0.15, 0.16)
    d.box("metal1", AXIS - 0.13, top - 0.23, AXIS + 0.13, vdd)


def latch(d):
    d = Drawing(d.layout, d.cell, dy=-1.0)
    latch_half(d)
    latch_half(Mirrored(d.layout, d.cell, dy=-1.0))
    supply_lines(d, (-16.15, -18.85, -21.85, -24.65), (-18.35, -21.35, -24.15, -27.55))
    d.box("nwell", 0.0, -20.06, WIDTH, -18.84)
    d.box("nwell", 0.0, -22.76, WIDTH, -21.84)
    d.box("nwell", 0.0, -26.06, WIDTH, -24.64)
    well_tie(d, -19.15, -18.85)
    well_tie(d, -22.15, -21.85)
    well_tie(d, -24.95, -24.65)

    # Substrate tie for the periphery
    d.box("activ", AXIS - 0.275, -21.45, AXIS + 0.275, -21.15)
    d.box("psd", AXIS - 0.355, -21.50, AXIS + 0.355, -21.10)
    d.square("cont", AXIS, -21.30, 0.16)
    d.box("metal1", AXIS - 0.13, -21.455, AXIS + 0.13, -21.17)

    # Q and QB across the halves on Metal3
    d.via2(1.24, -22.75)
    d.via2(2 * AXIS - 0.70, -22.75)
    d.box("metal3", 1.095, -22.85, 2 * AXIS - 0.555, -22.65)
    d.via2(0.70, -23.2)
    d.via2(2 * AXIS - 1.24, -23.2)
    d.box("metal3", 0.555, -23.3, 2 * AXIS - 1.095, -23.1)

    # Q driver: SENSEQ to QI on the left, QI to Q on the right
    d.box("metal2", 1.565, -24.5, 1.765, -23.40)
    d.box("metal2", 1.0, -24.5, 1.765, -24.3)
    d.box("metal2", 1.0, -26.145, 1.2, -24.3)
    qi = inverter(d, 1.3, -24.95, -26.75, (0.3, 0.18), (0.2, 0.13), -26.0)
    d.via1(qi, -26.30, m1=(0.21, 0.29))
    inverter(d, 3.6, -24.95, -26.75, (0.8, 0.18), (0.5, 0.13), -26.30)
    d.box("metal2", qi - 0.1, -26.40, 3.545, -26.20)
    d.via1(3.88, -26.25, m1=(0.21, 0.29))
    d.box("metal2", 3.78, -28.0, 3.98, -26.105)


def column(layout, bottom=-29.0):
    cell = layout.create_cell("column")
    d = Drawing(layout, cell)
    bit = bit_cell(layout)
    tap = tap_row(layout)
    top = WORDS * HEIGHT

    # Array: pairs mirrored about their shared BLB edge, word 0 next to the periphery
    for word in range(WORDS):
        if word % 2 == 0:
            trans = pya.DTrans(pya.DVector(0, word * HEIGHT))
        else:
            trans = pya.DTrans(pya.DTrans.M0, pya.DVector(0, (word + 1) * HEIGHT))
        cell.insert(pya.DCellInstArray(bit.cell_index(), trans))
        for name, y in TRACK.items():
            level = word * HEIGHT + y if word % 2 == 0 else (word + 1) * HEIGHT - y
            d.pin("metal3", f"{name}{word}", 0.0, level - 0.1, 0.4, level + 0.1)
    cell.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans()))
    cell.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(pya.DTrans.M0, pya.DVector(0, top))))

    # Periphery below the array
    precharge(d)
    write_drivers(d)
    sense_amp(d)
    latch(d)
    d.box("metal2", X_VSS - 0.1, bottom, X_VSS + 0.1, -TAP)
    d.box("metal2", X_VDD - 0.1, bottom, X_VDD + 0.1, -TAP)
    d.box("metal2", RAILS["VDD"] - 0.1, -1.6, X_VDD + 0.1, -TAP)
    d.box("metal2", X_BL - 0.1, -7.815, X_BL + 0.1, -TAP)
    d.box("metal2", X_BLB - 0.1, -7.345, X_BLB + 0.1, -TAP)

    # Ports
    d.pin("metal3", "PCHB", 0.0, -4.95, 0.4, -4.75)
    d.pin("metal3", "WEN", 0.0, -5.4, 0.4, -5.2)
    d.pin("metal3", "DATA", 0.0, -7.15, 0.4, -6.95)
    d.pin("metal3", "SAE", 0.0, -15.15, 0.4, -14.95)
    d.pin("metal2", "Q", 3.78, bottom, 3.98, bottom + 0.4)
    d.pin("metal2", "VSSA", XA - 0.1, -1.2, XA + 0.1, -0.8)
    d.pin("metal2", "VDD", X_VDD - 0.1, bottom, X_VDD + 0.1, bottom + 0.4)
    d.pin("metal2", "VSS", RAILS["VSS"] - 0.1, bottom, RAILS["VSS"] + 0.1, bottom + 0.4)
    return cell


def main():
    os.makedirs(OUT, exist_ok=True)
    standalone_cell().write(os.path.join(OUT, "cell7t.gds"))
    print("layout: wrote", os.path.join(OUT, "cell7t.gds"))
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    column(layout)
    layout.write(os.path.join(OUT, "column.gds"))
    print("layout: wrote", os.path.join(OUT, "column.gds"))


main()
