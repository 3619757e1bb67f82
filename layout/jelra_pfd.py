import sys
from pathlib import Path

import klayout.db as db

SCHEMATIC = Path(__file__).resolve().parent.parent / "blocks" / "jelra_pfd.spice"

# columns west to east, each a pfet over an nfet; a star puts the source on the left
# pin:NET:s and pin:NET:n take a net to the south or north edge, -/- is empty
COLUMNS = """
if6p*/if6n* if4p*/if4n* if1p*/if1n* if2p*/if2n* if3p*/if3n*
gdap1/gdan1* gdap0*/gdan0* gdbp1/gdbn1* gdbp0*/gdbn0* gdcp1/gdcn1* gdcp0*/gdcn0*
gdop2*/gdon2* gdop1/gdon1* gdop0*/gdon0* idnp*/idnn* pin:dn:s

ird1p/ird1n ird2p/ird2n
grsp2*/grsn2 grsp3*/grsn3* gunp1*/gunn1* gunp0/gunn0 grsp1/grsn1 grsp0/grsn0
ird3p/ird3n ird4p/ird4n -/-

pin:up:s iupp/iupn guop0/guon0 guop1*/guon1 guop2/guon2 gucp0/gucn0 gucp1*/gucn1
gubp0/gubn0 gubp1*/gubn1 guap0/guan0 guap1*/guan1
ir3p/ir3n ir2p/ir2n ir1p/ir1n ir4p/ir4n ir6p/ir6n

ir5p/ir5n pin:refo:n
iwd1p/iwd1n iwd2p/iwd2n iwd3p/iwd3n
iwd4p/iwd4n iwd5p/iwd5n iwd6p/iwd6n glgp0/glgn0 glgp1*/glgn1
glsp0/glsn0 glsp1*/glsn1 glrp0/glrn0 glrp1*/glrn1
ick1p/ick1n ick2p/ick2n ick3p/ick3n ick4p/ick4n ick5p/ick5n gclp0/gcln0 gclp1*/gcln1
tm1p/- -/tm1n im1p/im1n im2p/im2n tm2p/- -/tm2n ts1p/- -/ts1n is1p/is1n is2p/is2n
ts2p/- -/ts2n iwo1p/iwo1n iwo2p/iwo2n pin:wide:n
"""

# channel tracks, south to north, nets sharing a line never overlap in x
TRACKS = """
fb fbb dc gdos1 gdos0 dn rd1 grss2 grss0 rd3 up guos0 guos1 uc refb ref
fn2 da guns0 ua rn2 refo wd1 wd3 wd5 longb flagb ck1 wideb
fn4 fn1 dnb upb rn1 clock wide
fn3 gdas0 db ub guas0 rn3 wd2 wd4 eitherd flag m2 s2
gdbs0 resetd gubs0 glgs0 glss0 glrs0 ck2 m1 s1
gdcs0 reset gucs0 clearb m3 s3
rd2 ck3 ck5
grss1 ck4 gcls0
either
"""
EAST_PORTS = ["ref"]
WEST_PORTS = ["fb"]

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "met1.label": (68, 5), "met1.pin": (68, 16), "via1": (68, 44), "met2": (69, 20),
    "met2.label": (69, 5), "met2.pin": (69, 16), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20),
}

GATE = 0.40           # terminal pitch inside a column
DEVICE_PITCH = 1.4
SPARE_PITCH = 1.0
TRACK_PITCH = 0.46
N_BOTTOM = 0.85       # south edge of every nfet
RAIL = 0.6
TAP_HALF = 0.205     # half height of the rail taps
IMPLANT = 0.125      # nsd.5a, psd.5a: implant past diffusion and tap


def read_schematic():
    devices = {}
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].startswith("x"):
            continue
        assert "fet" in line, line
        values = {k: float(v) for k, v in (w.split("=") for w in words if "=" in w)}
        kind = "n" if "nfet" in line else "p"
        devices[words[0][1:]] = (kind, words[1], words[2], words[3], values["w"], values["l"])
    return devices


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("jelra_pfd")
        self.layers = {k: self.layout.layer(*v) for k, v in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        xs = sorted(round(v * 1000) for v in (x0, x1))
        ys = sorted(round(v * 1000) for v in (y0, y1))
        self.cell.shapes(self.layers[layer]).insert(db.Box(xs[0], ys[0], xs[1], ys[1]))

    def square(self, layer, x, y, half_x, half_y=None):
        half_y = half_x if half_y is None else half_y
        self.box(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.layers[layer]).insert(db.Text(text, round(x * 1000), round(y * 1000)))

    def li_to_met2(self, x, y):
        self.square("mcon", x, y, 0.085)
        self.square("met1", x, y, 0.16)
        self.square("via1", x, y, 0.075)
        self.square("met2", x, y, 0.13, 0.16)

    def via1(self, x, y):
        self.square("via1", x, y, 0.075)
        self.square("met2", x, y, 0.13, 0.16)



def transistor(d, x, device, flip, inner, rail_y, stubs):
    kind, drain, gate, source, w, l = device
    north = 1 if kind == "n" else -1
    y1 = inner
    y0 = y1 - north * w
    left, right = (source, drain) if flip else (drain, source)
    power = "vss" if kind == "n" else "vdd"

    d.box("diff", x - 0.145, y0, x + 2 * GATE + 0.145, y1)
    if kind == "p":
        d.box("psdm", x - 0.3, y0 + IMPLANT, x + DEVICE_PITCH - 0.3, y1 - IMPLANT)

    # gate, contacted beyond the channel end that faces the tracks
    gx = x + GATE
    head = y1 + north * 0.35
    d.box("poly", gx - l / 2, y0 - north * 0.13, gx + l / 2, head)
    d.square("poly", gx, head, 0.135, 0.165)
    d.square("licon", gx, head, 0.085)
    d.square("npc", gx, head, 0.185)
    d.square("li", gx, head, 0.125, 0.165)
    d.li_to_met2(gx, head)
    stubs.append((gx, head, gate, kind))

    # source and drain, power in met1 straight to the rail
    count = max(1, int((w - 0.29) / 0.34) + 1)
    ys = [y1 - north * (0.145 + 0.34 * i) for i in range(count)] if count > 1 else [(y0 + y1) / 2]
    for net, sx in ((left, x), (right, x + 2 * GATE)):
        for y in ys:
            d.square("licon", sx, y, 0.085)
        d.box("li", sx - 0.085, min(ys) - 0.165, sx + 0.085, max(ys) + 0.165)
        if net == power:
            for y in ys[::2]:
                d.square("mcon", sx, y, 0.085)
            d.box("met1", sx - 0.115, ys[0] + north * 0.145, sx + 0.115, rail_y)
        else:
            d.li_to_met2(sx, ys[0])
            stubs.append((sx, ys[0], net, kind))


def main(out):
    devices = read_schematic()
    columns = COLUMNS.split()
    tracks = {}
    for row, line in enumerate(TRACKS.split("\n")[1:-1]):
        for net in line.split():
            tracks[net] = row

    nmax = max(v[4] for v in devices.values() if v[0] == "n")
    pmax = max(v[4] for v in devices.values() if v[0] == "p")
    track_y0 = snap(N_BOTTOM + nmax + 0.35 + 0.16 + 0.14 + 0.13 + 0.05)
    rows = max(tracks.values()) + 1
    track_top = track_y0 + (rows - 1) * TRACK_PITCH
    p_top = snap(track_top + 0.13 + 0.14 + 0.16 + 0.35 + 0.05 + pmax)
    top = p_top + 1.1
    tap_y = {"n": 0.35, "p": top - 0.4}
    n_top = N_BOTTOM + nmax
    p_bottom = p_top - pmax

    d = Drawing()
    stubs, pins = [], []
    x = 0.4
    for column in columns:
        if column.startswith("pin:"):
            _, net, side = column.split(":")
            pins.append((x + SPARE_PITCH / 2 - 0.3, net, side))
            x += SPARE_PITCH
        else:
            for name in column.split("/"):
                if name == "-":
                    continue
                device = devices[name.rstrip("*")]
                inner = n_top if device[0] == "n" else p_bottom
                rail_y = RAIL / 2 if device[0] == "n" else top - RAIL / 2
                transistor(d, x, device, name.endswith("*"), inner, rail_y, stubs)
            x += DEVICE_PITCH
    width = snap(x + 0.1)

    # rails and taps
    for yc, implant in ((tap_y["n"], "psdm"), (tap_y["p"], "nsdm")):
        d.box("tap", 0.25, yc - TAP_HALF, width - 0.25, yc + TAP_HALF)
        d.box(implant, 0.025, yc - TAP_HALF - IMPLANT, width - 0.025, yc + TAP_HALF + IMPLANT)
        d.box("li", 0.25, yc - 0.15, width - 0.25, yc + 0.15)
        for i in range(int((width - 0.9) / 0.34)):
            d.square("licon", 0.45 + 0.34 * i, yc, 0.085)
        for i in range(int((width - 0.9) / 0.38)):
            d.square("mcon", 0.45 + 0.38 * i, yc, 0.085)
    d.box("met1", 0, 0, width, RAIL)
    d.box("met1", 0, top - RAIL, width, top)
    d.box("nsdm", 0.075, N_BOTTOM - IMPLANT, width - 0.075, N_BOTTOM + nmax + IMPLANT)
    d.box("nwell", 0, p_bottom - 0.6, width, top)
    for net, yc in (("vss", RAIL / 2), ("vdd", top - RAIL / 2)):
        d.box("met1.pin", 0.1, yc - 0.2, 0.9, yc + 0.2)
        d.label("met1.label", 0.5, yc, net)

    # ports through spare columns
    for x, net, side in pins:
        y = track_y0 + tracks[net] * TRACK_PITCH
        end = 0.0 if side == "s" else top
        d.box("met2", x - 0.13, y, x + 0.13, end)
        inward = 0.5 if side == "s" else -0.5
        d.box("met2.pin", x - 0.13, end, x + 0.13, end + inward)
        d.label("met2.label", x, end + inward / 2, net)
        stubs.append((x, y, net, "pin"))

    # stubs to the tracks
    spans = {}
    for x, y, net, kind in stubs:
        ty = track_y0 + tracks[net] * TRACK_PITCH
        if kind != "pin":
            d.box("met2", x - 0.07, y, x + 0.07, ty)
        d.via1(x, ty)
        d.square("met1", x, ty, 0.16, 0.13)
        spans.setdefault(net, []).append((x, min(y, ty), max(y, ty)))
    extents = {}
    for net, items in spans.items():
        xs = [i[0] for i in items]
        extents[net] = (0.0 if net in WEST_PORTS else min(xs) - 0.16, width if net in EAST_PORTS else max(xs) + 0.16)

    # same-x stubs of different nets must not meet, nor nets sharing a track
    by_x = {}
    for net, items in spans.items():
        for x, y0, y1 in items:
            by_x.setdefault(round(x, 3), []).append((y0, y1, net))
    for x, items in by_x.items():
        for a in items:
            for b in items:
                if a[2] < b[2] and a[0] < b[1] + 0.46 and b[0] < a[1] + 0.46:
                    raise SystemExit(f"stubs of {a[2]} and {b[2]} meet at x = {x}")
    for a in extents:
        for b in extents:
            if a < b and tracks[a] == tracks[b] and extents[a][0] < extents[b][1] + 0.28 and extents[b][0] < extents[a][1] + 0.28:
                raise SystemExit(f"tracks of {a} and {b} overlap")

    for net, (x0, x1) in extents.items():
        ty = track_y0 + tracks[net] * TRACK_PITCH
        d.box("met1", x0, ty - 0.07, x1, ty + 0.07)
        if net in WEST_PORTS + EAST_PORTS:
            px = 0.5 if net in WEST_PORTS else width - 0.5
            d.box("met1.pin", px - 0.4, ty - 0.13, px + 0.4, ty + 0.13)
            d.label("met1.label", px, ty, net)

    placed = [n.rstrip("*") for c in columns for n in c.split("/") if ":" not in n and n != "-"]
    assert sorted(placed) == sorted(devices), set(devices) ^ set(placed)
    d.layout.write(out)
    print(f"jelra_pfd {width:.2f} x {top:.2f} um")


if __name__ == "__main__":
    main(sys.argv[1])
