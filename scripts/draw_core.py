# draw_core.py: the drawn core of MEITRA (cells/core.spice, subckt core), first cut.
# Run with the kit's Python: $PYTHON_EXE scripts/draw_core.py build/gds/core.gds
# (KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout). Places the kit's PCells (library SG13_dev) one at a
# time and wires them with straight Metal1/Metal2 segments and Via1 cuts drawn here. Units: um.
#
# Floorplan, left to right, each in its own substrate-tap compartment (ptap strips, all VSS):
#   npn:  3x3 npn13G2 at a 10 um pitch, Q1 in the middle, Q2a..h around it (common centroid). Each device's
#         collector and base bars are joined by a Metal1 strap on its left (a diode); emitters on Metal2 rows.
#   pmos: one column of the mirror units on VGP in one NWell (n-taps on three sides), order D A B A B B O I O A A B A B D
#         (A = MA, B = MB, O = MOUT, I = the OTA's bias copy, D = dummy, all terminals on VDD): A, B, O and I share
#         one centroid (7 unit pitches), and A and B also their second moment. Each unit is two stacked W 1 L 10
#         devices side by side; VDD on an n-tap rail at the left, outputs on Metal2 lines at the right. Each unit's
#         stack node has a Metal2 plate over its second device under a Metal3 sheet on VDD (~1.8 fF, below).
#   nmos: the OTA input pair, each side split into two halves (W 5) and placed D X1 X2 X2 X1 D (common centroid,
#         D a dummy half with every terminal on VSS);
#         each half is the L 10 device (TAIL side) beside the L 0.3 device (drain side); the halves' middle
#         nodes nP1 and nP2 are joined on Metal2.
# Below: the VSS tap strip (the compartments' common bottom side) and the A and B buses on Metal1.
# Drawn is what cells/core.spice holds: the OTA's bias copy (one mirror unit, drain NB) is drawn in the mirror column,
# the OTA's own NMOS diode, load and output devices are in cells/ota.spice and are not drawn here.
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCell library)

ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("core")

L = {n: ly.layer(a, b) for n, (a, b) in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "M1": (8, 0), "M1pin": (8, 2), "M1lbl": (8, 25), "Via1": (19, 0),
    "M2": (10, 0), "M2pin": (10, 2), "M2lbl": (10, 25), "Via2": (29, 0), "M3": (30, 0)}.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hline(layer, x1, x2, y, w):
    box(layer, x1, y - w / 2, x2, y + w / 2)


def vline(layer, x, y1, y2, w):
    box(layer, x - w / 2, y1, x + w / 2, y2)


def via1(x, y):
    # Via1 0.19 um with 0.1 um of Metal1 and Metal2 around it.
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("M1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box("M2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via2(x, y):
    # Via1 and Via2 stacked (0.19 um each, 0.1 um of metal around): Metal1 up to Metal3.
    via1(x, y)
    box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("M3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def tap(x1, y1, x2, y2, p=True):
    # A substrate (p=True: Activ in pSD, outside any well) or well tie (N+ Activ inside an NWell drawn apart),
    # contacts on a 0.5 um grid 0.2 um inside the Activ, Metal1 over all.
    box("Activ", x1, y1, x2, y2)
    if p:
        box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    box("M1", x1, y1, x2, y2)
    nx = int((x2 - x1 - 0.4 - 0.16) / 0.5) + 1
    ny = int((y2 - y1 - 0.4 - 0.16) / 0.5) + 1
    ox = x1 + (x2 - x1 - (nx - 1) * 0.5 - 0.16) / 2
    oy = y1 + (y2 - y1 - (ny - 1) * 0.5 - 0.16) / 2
    for i in range(nx):
        for j in range(ny):
            box("Cont", ox + i * 0.5, oy + j * 0.5, ox + i * 0.5 + 0.16, oy + j * 0.5 + 0.16)


def gate_contact(xc, ytop):
    # Poly pad on the gate's end (the PCells draw none), one contact 0.22 um clear of the Activ edge plus the
    # PCell's 0.18 um end cap, Metal1 over it.
    box("GatPoly", xc - 0.2, ytop + 0.1, xc + 0.2, ytop + 0.66)
    box("Cont", xc - 0.08, ytop + 0.4, xc + 0.08, ytop + 0.56)


_cells = {}


def pcell(name, x, y, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _cells:
        _cells[key] = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    top.insert(db.DCellInstArray(_cells[key].cell_index(), db.DTrans(x, y)))


def label(layer, text, x, y):
    lay = {"M1": ("M1pin", "M1lbl"), "M2": ("M2pin", "M2lbl")}[layer]
    box(lay[0], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(L[lay[1]]).insert(db.DText(text, db.DTrans(x, y)))


# ---------------------------------------------------------------- geometry of the whole
XL, XR = -8.0, 85.0          # outer tap strips' outer edges
YB, YT = -9.0, 36.4          # VSS strip bottom, top strip top
Y_VSS = (-9.0, -7.0)         # VSS tap strip (bottom side of every compartment)
Y_A, Y_B = -10.3, -11.5      # A and B buses (Metal1, 0.6 um)
X0 = 35.0                    # pmos column origin
X1 = 66.0                    # nmos column origin
W = 0.4                      # signal line width

# tap strips: bottom (VSS), top, and the verticals that make three compartments
tap(XL, Y_VSS[0], XR, Y_VSS[1])
tap(XL, YT - 1.0, XR, YT)
for xs in (XL, 29.0, X0 + 26.0, XR - 1.0):
    tap(xs, Y_VSS[1], xs + 1.0, YT - 1.0)
label("M1", "VSS", 0.0, -8.0)
hline("M1", 4.3, X1 + 7.7, Y_B, 0.6)
hline("M1", 27.8, X1 + 6.7, Y_A, 0.6)
label("M1", "A", 40.0, Y_A)
label("M1", "B", 40.0, Y_B)

# ---------------------------------------------------------------- npn array
P = 10.0
for r in range(3):
    for c in range(3):
        cx, cy = c * P, r * P
        pcell("npn13G2", cx, cy, Nx=1)
        q1 = (r, c) == (1, 1)
        # diode strap: collector bar (top) and base bar (bottom) to a Metal1 strap on the left
        ystrap = cy + (3.0 if q1 else 2.0)
        box("M1", cx - 1.5, cy + 1.01, cx - 0.925, cy + 1.25)
        box("M1", cx - 1.5, cy - 1.26, cx - 0.975, cy - 1.02)
        box("M1", cx - 1.5, cy - 1.26, cx - 1.2, ystrap + 0.2)
        via1(cx - 1.35, ystrap)
# emitters: rows 0 and 2 on Metal2 rows (E2); row 1 stubs
hline("M2", -5.2, 25.2, 0.0, W)
hline("M2", -5.2, 25.2, 2 * P, W)
hline("M2", -5.2, 0.0, P, W)          # Q2 middle left -> E2 (left)
hline("M2", 2 * P, 25.2, P, W)        # Q2 middle right -> E2 (right)
hline("M2", P, 14.5, P, W)            # Q1 emitter -> VSS
for x in (-5.0, 25.0):                # E2 verticals on Metal1 outside the array
    vline("M1", x, -0.2, 2 * P + 0.2, W)
    for y in (0.0, P, 2 * P):
        via1(x, y)
label("M1", "E2", -5.0, 5.0)
vline("M1", 14.3, Y_VSS[1], P + 0.2, W)   # Q1 emitter down to the VSS strip
via1(14.3, P)
# bases/collectors of Q2: Metal2 rows at +2 um, joined by Metal1 verticals in the two inner gaps
hline("M2", -1.55, 15.7, 2.0, W)
hline("M2", -1.55, 15.7, 2 * P + 2.0, W)
hline("M2", 4.3, 4.7, 2.0, W)
hline("M2", -1.55, 4.7, P + 2.0, W)
hline("M2", 15.3, 2 * P - 1.15, P + 2.0, W)
box("M2", 2 * P - 1.55, P + 1.8, 2 * P - 1.15, P + 2.2)
hline("M2", -1.55, 2 * P - 1.15, 2.0, W)
hline("M2", -1.55, 2 * P - 1.15, 2 * P + 2.0, W)
vline("M1", 4.5, -4.6, 2 * P + 2.2, W)
vline("M1", 15.5, 1.8, 2 * P + 2.2, W)
for x in (4.5, 15.5):
    for y in (2.0, P + 2.0, 2 * P + 2.0):
        via1(x, y)
via1(4.5, -4.4)
vline("M2", 4.5, Y_B - 0.3, -4.4, W)      # B down to its bus
via1(4.5, Y_B)
# Q1 (A): Metal2 at +3 um out to the right, down to the A bus
hline("M2", P - 1.55, 28.2, P + 3.0, W)
vline("M2", 28.0, Y_A - 0.3, P + 3.2, W)
via1(28.0, Y_A)

# ---------------------------------------------------------------- pmos mirror column
PITCH = 2.4
Y0 = -4.0
XB = 11.6                                  # second device of a unit
ORDER = "DABABBOIOAABABD"
XOUT = {"A": X0 + 23.0, "B": X0 + 23.8, "O": X0 + 24.6, "I": X0 + 25.4}
# Stack-node plates (Metal2, one a unit) and the VDD sheet over them (Metal3): each unit's middle node gets ~1.6 fF of
# plate (67 aF/um^2 Metal2 to Metal3, 10.96 x 2.1 um) and ~0.3 fF of fringe to VDD. The reason: a stack node that holds
# only its devices' junction and overlap charge and a few tenths of a fF of wiring is where ngspice's Newton iteration
# failed at clock edges (design notes, R14 and the extracted core at slow); to VDD because the node sits ~20 mV below
# VDD and follows it, so a supply step moves plate and node together. Over the second device only: the first one has
# the VGP line (Metal2) above its gate contact, and the plate must stay off the drain's Metal1 (x >= X0 + 22.05).
PLATE = (X0 + 10.94, X0 + 21.9, -0.2, 1.25)   # x1, x2, y1 and y2 from the unit's origin
n_units = len(ORDER)
# VDD: n-tap rail on the left and n-tap strips below and above the column, so that every P+ part lies within
# 20 um of a well tie (LU.a; a rail on the left alone leaves the far drains 25 um away).
yt = Y0 + (n_units - 1) * PITCH + 1.9
box("NWell", X0 - 3.5, Y0 - 2.0, X0 + 22.9, yt + 1.4)
tap(X0 - 2.5, Y0 - 1.6, X0 - 1.5, yt + 1.0, p=False)
tap(X0 - 1.5, Y0 - 1.6, X0 + 22.4, Y0 - 0.6, p=False)
tap(X0 - 1.5, yt, X0 + 22.4, yt + 1.0, p=False)
label("M1", "VDD", X0 - 2.0, Y0 + 1.0)
for i, kind in enumerate(ORDER):
    y = Y0 + i * PITCH
    pcell("pmos", X0, y, w="1u", l="10u", ng=1)
    pcell("pmos", X0 + XB, y, w="1u", l="10u", ng=1)
    gate_contact(X0 + 5.34, y + 1.0)
    gate_contact(X0 + XB + 5.34, y + 1.0)
    if kind == "D":   # dummy: sources, drains and gates all on the VDD rail
        box("M1", X0 - 1.6, y, X0 + XB + 10.61, y + 1.63)
        continue
    hline("M1", X0 - 1.6, X0 + 0.23, y + 0.5, W)                 # source to VDD
    box("M1", X0 + 10.45, y, X0 + XB + 0.23, y + 1.0)            # stack middle node
    via1(X0 + 11.14, y + 0.5)                                     # ... up to its plate
    box("M2", PLATE[0], y + PLATE[2], PLATE[1], y + PLATE[3])
    box("M1", X0 + 5.14, y + 1.33, X0 + XB + 5.54, y + 1.63)     # gates
    via1(X0 + 5.34, y + 1.48)                                     # VGP
    hline("M1", X0 + XB + 10.45, XOUT[kind] + 0.2, y + 0.5, W)   # drain to its output line
    via1(XOUT[kind], y + 0.5)
ylo, yhi = Y0 + PITCH + 1.48, Y0 + (n_units - 2) * PITCH + 1.48
vline("M2", X0 + 5.34, ylo - 0.2, yhi + 0.2, W)
label("M2", "VGP", X0 + 5.34, ylo + 2.0)
iO = [i for i, k in enumerate(ORDER) if k == "O"]
vline("M2", XOUT["O"], Y0 + iO[0] * PITCH + 0.3, Y0 + iO[-1] * PITCH + 0.7, W)
label("M2", "VH", XOUT["O"], Y0 + iO[0] * PITCH + 0.5)
label("M2", "NB", XOUT["I"], Y0 + ORDER.index("I") * PITCH + 0.5)
# The VDD sheet (Metal3) over every unit's second device, tied down to the n-tap strips below and above the column.
box("M3", X0 + 10.7, Y0 - 1.6, X0 + 22.1, yt + 1.0)
for xv in (X0 + 12.0, X0 + 16.5, X0 + 21.0):
    via2(xv, Y0 - 1.1)
    via2(xv, yt + 0.5)
vline("M2", XOUT["A"], Y_A - 0.3, Y0 + (n_units - 2) * PITCH + 0.7, W)
via1(XOUT["A"], Y_A)
vline("M2", XOUT["B"], Y_B - 0.3, Y0 + (n_units - 2) * PITCH + 0.7, W)
via1(XOUT["B"], Y_B)

# ---------------------------------------------------------------- nmos input pair
PN = 6.1
YN = Y0 - 0.6                              # the bottom dummy's origin
XA = 13.68                                 # the L 0.3 device of a half
SIDES = [0, 1, 2, 2, 1, 0]                 # 0: dummy half (both devices, every terminal on VSS)
X_G = {1: X1 + 6.5, 2: X1 + 7.5}           # gate lines A, B
X_P = {1: X1 + 11.4, 2: X1 + 12.6}         # middle nodes nP1, nP2
X_D = {1: X1 + 15.5, 2: X1 + 16.3}         # drains D1, D2
tap_rail = X1 - 1.4
vline("M1", tap_rail, YN + PN, YN + 4 * PN + 5.0, W)
label("M1", "TAIL", tap_rail, YN + PN + 2.5)
for j, s in enumerate(SIDES):
    y = YN + j * PN
    pcell("nmos", X1, y, w="5u", l="10u", ng=1)
    pcell("nmos", X1 + XA, y, w="5u", l="0.3u", ng=1)
    gate_contact(X1 + 5.34, y + 5.0)
    gate_contact(X1 + XA + 0.49, y + 5.0)
    if s == 0:    # dummy: Metal1 over the whole half, out to the compartment's VSS strip on the left
        box("M1", X0 + 27.0, y, X1 + XA + 0.91, y + 5.63)
        continue
    hline("M1", tap_rail, X1 + 0.23, y + 2.5, 2.0)               # TAIL to the L 10 device's source
    box("M1", X1 + 10.45, y, X1 + XA + 0.23, y + 5.0)           # middle node
    via1(X_P[s], y + 2.5)
    box("M1", X1 + 5.14, y + 5.33, X1 + XA + 0.69, y + 5.63)    # both gates
    via1(X_G[s], y + 5.48)
    hline("M1", X1 + XA + 0.75, X_D[s] + 0.2, y + 2.5, 2.0)     # drain to its line
    via1(X_D[s], y + 2.5)
for s in (1, 2):
    ys = [YN + j * PN for j, t in enumerate(SIDES) if t == s]
    vline("M2", X_P[s], ys[0] + 2.3, ys[-1] + 2.7, W)
    vline("M2", X_D[s], ys[0] + 2.3, ys[-1] + 2.7, W)
    label("M2", "D%d" % s, X_D[s], ys[0] + 2.5)
    vline("M2", X_G[s], (Y_A if s == 1 else Y_B) - 0.3, ys[-1] + 5.68, W)
    via1(X_G[s], Y_A if s == 1 else Y_B)

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)
print("wrote", out, "bbox um", top.dbbox())
