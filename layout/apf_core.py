import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
DEVICE_DIR = BUILD / "devices"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"

# KIT DEVICES
# Every device is drawn once by the kit's own Magic generator. Rings carry
# metal on the sides that the wiring below ties to a rail.
RING = "viagt 100 viagb 100"
DEVICES = {
    "apf_switch": ("pfet_01v8", "w 4.9 l 0.15 viagl 100"),
    "apf_tail": ("pfet_01v8_lvt", f"w 4.9 l 4 {RING}"),
    "apf_source": ("pfet_01v8_lvt", f"w 0.42 l 3.4 {RING}"),
    "apf_pair": ("pfet_01v8_lvt", f"w 3.5 l 1 {RING}"),
    "apf_mirror": ("nfet_01v8_lvt", f"w 2.5 l 0.5 {RING}"),
    "apf_rs": ("res_high_po_0p35", "w 0.35 l 80 viagb 100"),
    "apf_rx": ("res_high_po_0p35", "w 0.35 l 19 viagb 100"),
    "apf_triode": ("nfet_01v8_lvt", f"w 0.84 l 3 {RING}"),
    "apf_drivep": ("pfet_01v8", "w 0.42 l 0.15 viagl 100"),
    "apf_driven": ("nfet_01v8", "w 0.42 l 0.15 viagl 100"),
    "apf_trim": ("pfet_01v8_lvt", f"w 0.6 l 9.6 {RING}"),
    "apf_fixsource": ("pfet_01v8_lvt", f"w 1.9 l 15 {RING}"),
    "apf_fixswitch": ("pfet_01v8", "w 1 l 0.15 viagl 100"),
    "apf_fixtail": ("pfet_01v8_lvt", f"w 1 l 4 {RING}"),
    "apf_fixmirror": ("nfet_01v8", f"w 1 l 16 {RING}"),
    "apf_cap": ("cap_mim_m3_1", "w 23.95 l 23.95"),
    "apf_lag": ("cap_mim_m3_1", "w 2 l 3"),
}

M1, VIA1 = (68, 20), (68, 44)
M2, VIA2 = (69, 20), (69, 44)
M3, VIA3 = (70, 20), (70, 44)
M4, VIA4 = (71, 20), (71, 44)
M5 = (72, 20)
NWELL = (64, 20)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5), M5: (72, 5)}


def draw_device(name):
    generator, parameters = DEVICES[name]
    gds = DEVICE_DIR / f"{name}.gds"
    stamp = DEVICE_DIR / f"{name}.params"
    wanted = f"{generator} {parameters}"
    if gds.exists() and stamp.exists() and stamp.read_text() == wanted:
        return gds
    env = dict(os.environ, APF_DEVICE=f"sky130_fd_pr__{generator}", APF_CELL=name,
               APF_PARAMS=parameters, APF_GDS=str(gds))
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
                          str(ROOT / "layout" / "device.tcl")],
                         cwd=DEVICE_DIR, env=env, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    if run.returncode != 0 or not gds.exists():
        sys.exit(f"apf_core.py: the generator failed on {name} ({generator})\n{run.stdout}{run.stderr}")
    stamp.write_text(wanted)
    return gds


def generator_of(name):
    return DEVICES[name][0]


def snap(value):
    return round(value / 0.005) * 0.005


class Device:
    """One kit cell and its terminals, named from its first-metal shapes."""

    def __init__(self, library, name):
        source = gdstk.read_gds(str(draw_device(name)))
        self.cell = source.top_level()[0]
        self.cell.name = name
        library.add(self.cell)
        self.terms = {}
        metal = [p for p in self.cell.polygons if (p.layer, p.datatype) == M1]
        boxes = [p.bounding_box() for p in gdstk.boolean(metal, [], "or")]
        boxes = [(a[0], a[1], b[0], b[1]) for a, b in boxes]
        if generator_of(name) == "cap_mim_m3_1":
            plates = [p.bounding_box() for p in self.cell.polygons if (p.layer, p.datatype) == M4]
            plates = sorted(((a[0], a[1], b[0], b[1]) for a, b in plates), key=lambda r: r[0])
            self.terms["top"], self.terms["bottom"] = plates
        elif generator_of(name) == "res_high_po_0p35":
            ring = max(boxes, key=lambda r: r[2] - r[0])
            ends = sorted((r for r in boxes if r is not ring), key=lambda r: r[1])
            self.terms.update(bb=ring, b=ends[0], t=ends[1])
        else:
            def cx(r):
                return (r[0] + r[2]) / 2

            def cy(r):
                return (r[1] + r[3]) / 2
            centred = sorted((r for r in boxes if abs(cx(r)) < 1e-3), key=lambda r: abs(cy(r)))
            beside = sorted((r for r in boxes if abs(cx(r)) >= 1e-3), key=lambda r: abs(cx(r)))
            self.terms["gb"], self.terms["gt"] = sorted(centred[:2], key=cy)
            if len(centred) == 4:
                self.terms["bb"], self.terms["bt"] = sorted(centred[2:], key=cy)
            self.terms["l"], self.terms["r"] = sorted(beside[:2], key=cx)
            for r in beside[2:]:
                self.terms["bl" if cx(r) < 0 else "br"] = r
        box = self.cell.bounding_box()
        self.x0, self.y0 = box[0]
        self.x1, self.y1 = box[1]


class Placed:
    def __init__(self, device, x, y, mirror=False):
        self.device, self.x, self.y, self.mirror = device, x, y, mirror

    def term(self, name):
        r = self.device.terms[name]
        if self.mirror:
            return (self.x - r[2], self.y + r[1], self.x - r[0], self.y + r[3])
        return (self.x + r[0], self.y + r[1], self.x + r[2], self.y + r[3])

    def at(self, name):
        r = self.term(name)
        return (r[0] + r[2]) / 2, (r[1] + r[3]) / 2


class Block:
    """A cell under construction, with its own drawing helpers."""

    def __init__(self, library, name):
        self.cell = gdstk.Cell(name)
        library.add(self.cell)

    def place(self, device, x, y, mirror=False):
        if mirror:
            self.cell.add(gdstk.Reference(device.cell, (snap(x), snap(y)),
                                          rotation=3.141592653589793, x_reflection=True))
        else:
            self.cell.add(gdstk.Reference(device.cell, (snap(x), snap(y))))
        return Placed(device, snap(x), snap(y), mirror)

    def sub(self, block, x, y, mirror=False, flip=False):
        # mirror about the block's own vertical axis at x = 0, or flip it
        # upside down, then move
        if flip:
            self.cell.add(gdstk.Reference(block.cell, (snap(x), snap(y + block.height)), x_reflection=True))
        elif mirror:
            self.cell.add(gdstk.Reference(block.cell, (snap(x + block.width), snap(y)),
                                          rotation=3.141592653589793, x_reflection=True))
        else:
            self.cell.add(gdstk.Reference(block.cell, (snap(x), snap(y))))

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def box(self, layer, x, y, half_x, half_y):
        self.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def hwire(self, layer, y, x0, x1, width):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, layer, x, y0, y1, width):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    def via1(self, x, y):
        self.box(VIA1, x, y, 0.075, 0.075)
        self.box(M1, x, y, 0.16, 0.16)
        self.box(M2, x, y, 0.16, 0.16)

    def via2(self, x, y):
        self.box(VIA2, x, y, 0.1, 0.1)
        self.box(M2, x, y, 0.185, 0.185)
        self.box(M3, x, y, 0.185, 0.185)

    def via3(self, x, y):
        self.box(VIA3, x, y, 0.1, 0.1)
        self.box(M3, x, y, 0.19, 0.19)
        self.box(M4, x, y, 0.19, 0.19)

    def via4(self, x, y):
        self.box(VIA4, x, y, 0.4, 0.4)
        self.box(M4, x, y, 0.6, 0.6)
        self.box(M5, x, y, 0.8, 0.8)

    def label(self, layer, x, y, text):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


W2 = 0.26  # second-metal wires
W3 = 0.37  # third-metal wires
W_LINE = 0.14  # lines that carry or cross out, minimum width

# UNIT CELL
# Rows from the bottom: the four Rs, the four mirrors, the pair in wells of
# its own, the output sources, then switches and tail. Every port leaves the
# top on second metal, so the slice buses all run in one channel above.
UNIT_WIDTH = 13.32


def unit_cell(library, dev):
    block = Block(library, "apf_unit")
    block.width = UNIT_WIDTH
    u = UNIT_WIDTH
    rs, mirror, pair = dev["apf_rs"], dev["apf_mirror"], dev["apf_pair"]
    source, switch, tail = dev["apf_source"], dev["apf_switch"], dev["apf_tail"]
    gap = 0.4  # implant spacing between kit cells

    y_rs = 43.0
    y_mirror = y_rs + rs.y1 + gap - mirror.y0
    y_pair = y_mirror + mirror.y1 + 1.0 - pair.y0
    y_source = y_pair + pair.y1 + 1.4 - source.y0
    y_top = y_source + source.y1 + gap - switch.y0

    # mirrors M5 M3 | M4 M6, the Rs under each source strip
    x_m5 = 1.54
    x_m3 = x_m5 + mirror.x1 - mirror.x0 + gap
    m5 = block.place(mirror, x_m5, y_mirror)
    m3 = block.place(mirror, x_m3, y_mirror)
    m4 = block.place(mirror, u - x_m3, y_mirror)
    m6 = block.place(mirror, u - x_m5, y_mirror)
    for m, side in ((m5, "l"), (m3, "r"), (m4, "l"), (m6, "r")):
        x = m.at(side)[0]
        r = block.place(rs, x, y_rs)
        top = r.at("t")
        block.via1(x, top[1] + 0.8)
        block.via1(x, m.at(side)[1] - 0.5)
        block.vwire(M2, x, top[1] + 0.8, m.at(side)[1] - 0.5, W2)
        bottom = r.term("b")
        block.rect(M1, bottom[0], r.term("bb")[3], bottom[2], bottom[1] + 0.3)
    block.rect(M1, 0, 0.0, u, y_rs + rs.terms["bb"][3])

    # diode gates and their drains
    for diode, out in ((m3, m5), (m4, m6)):
        g = diode.term("gt")
        left, right = sorted((diode.at("gt")[0], out.at("gt")[0]))
        block.rect(M1, left - 0.23, g[1], right + 0.23, g[3])
        drain = diode.term("l" if diode is m3 else "r")
        block.rect(M1, drain[0], drain[3] - 0.1, drain[2], g[3])
    x_d1 = (m5.x + m3.x) / 2
    x_d2 = u - x_d1
    y_gate = m3.at("gt")[1]
    block.via1(x_d1, y_gate)
    block.via1(x_d2, y_gate)

    # input pair, drains over the diode taps
    strip = pair.terms["l"]
    x_m1 = x_d1 - (strip[0] + strip[2]) / 2
    m1 = block.place(pair, x_m1, y_pair)
    m2 = block.place(pair, u - x_m1, y_pair)
    for x in (x_d1, x_d2):
        block.via1(x, y_pair - 1.0)
        block.vwire(M2, x, y_gate, y_pair - 1.0, W_LINE)
    tail_y = y_pair
    block.hwire(M1, tail_y, m1.term("r")[0], m2.term("l")[2], 0.32)
    ring = m1.term("bt")
    block.rect(M1, ring[0], ring[1], m2.term("bt")[2], ring[3])

    # output sources, the left one drives outp
    m8 = block.place(source, u / 2 - gap / 2 - source.x1, y_source)
    m7 = block.place(source, u / 2 + gap / 2 + source.x1, y_source)
    x_outp = m8.at("l")[0]
    x_outn = u - x_outp
    ss_y = y_source
    block.hwire(M1, ss_y, m8.term("r")[0], m7.term("l")[2], 0.32)
    g = m8.term("gt")
    block.rect(M1, g[0], g[1], m7.term("gt")[2], g[3])

    # switches and tail in one well with the sources
    mt = block.place(tail, u / 2, y_top)
    swt = block.place(switch, u / 2 - tail.x1 - gap + switch.x0, y_top)
    sws = block.place(switch, u / 2 + tail.x1 + gap - switch.x0, y_top, mirror=True)
    block.rect(NWELL, swt.x + switch.x0, y_source + source.y0, sws.x - switch.x0, y_top + switch.y1)
    band = (m8.term("bt")[1], mt.term("bb")[3])
    block.rect(M1, 0, band[0], u, band[1])
    rail = mt.term("bt")
    block.rect(M1, 0, rail[1], u, rail[3])
    for s in (swt, sws):
        side = s.term("bl")
        block.rect(M1, side[0], band[1] - 0.1, side[2], rail[1] + 0.1)
        for pad in ("gt", "gb"):
            block.box(M1, s.at(pad)[0], s.at(pad)[1] + (0.045 if pad == "gt" else -0.045), 0.16, 0.16)
    block.hwire(M1, y_top, swt.term("r")[0], mt.term("l")[2], 0.32)
    block.hwire(M1, y_top, swt.term("bl")[0], swt.term("l")[2], 0.32)
    block.hwire(M1, y_top, sws.term("l")[0], sws.term("bl")[2], 0.32)
    top = rail[3]

    # tail to the pair sources and the pair wells
    x_tail = mt.at("r")[0]
    block.via1(x_tail, y_top - 1.5)
    block.via1(x_tail, tail_y)
    block.via1(x_tail, ring[1] + 0.115)
    block.vwire(M2, x_tail, tail_y, y_top - 1.5, W_LINE)

    # ss from SWS to both sources, on third metal over the tail wire
    x_ss = m7.term("l")[0] - 0.14
    x_sws = sws.at("r")[0]
    block.via1(x_ss, ss_y)
    block.via2(x_ss, ss_y)
    block.via2(x_sws, ss_y)
    block.hwire(M3, ss_y, x_ss, x_sws, W3)
    block.via1(x_sws, y_top - 1.5)
    block.vwire(M2, x_sws, ss_y, y_top - 1.5, W2)

    # outputs: mirror drain and source drain on one short line, each onto its
    # own row bus inside the cell, outp under the pair and outn above it
    y_outp = snap((mirror.terms["bt"][3] + y_mirror + pair.terms["bb"][1] + y_pair) / 2)
    y_outn = snap((pair.terms["bt"][3] + y_pair + source.terms["bb"][1] + y_source) / 2)
    for x, y in ((x_outp, y_outp), (x_outn, y_outn)):
        block.via1(x, y_mirror)
        block.via1(x, y_source)
        block.vwire(M2, x, y_mirror, y_source, W_LINE)
        block.via2(x, y)
    ports = {}

    # ports that climb to the channel
    ports["inp"] = m1.at("gt")[0]
    ports["inn"] = m2.at("gt")[0]
    ports["cmc"] = u / 2
    ports["vtail"] = u / 2 - 0.8
    ports["enbl"] = swt.at("gt")[0]
    ports["enbr"] = sws.at("gt")[0]
    for name, device in (("inp", m1), ("inn", m2), ("cmc", m8), ("vtail", mt), ("enbl", swt), ("enbr", sws)):
        y = device.at("gt")[1] + 0.045
        block.via1(ports[name], y)
        block.vwire(M2, ports[name], y, top, W_LINE if name in ("inp", "inn") else W2)

    block.top = top
    block.ports = ports
    block.out_y = {"outp": y_outp, "outn": y_outn}
    block.out_x = {"outp": x_outp, "outn": x_outn}
    block.geometry = {"y_rs": y_rs, "y_mirror": y_mirror, "y_pair": y_pair, "band": band, "rail": (rail[1], rail[3]),
                      "x_d1": x_d1, "y_gate": y_gate}
    return block


# LAGGED UNIT
# The unit with a MIM from each mirror diode node to vss, over the top of its
# Rs. Each top plate lies under its own d line and climbs on fourth metal to
# it, so d1 and d2 see the same wiring. The bottom plates run down on third
# metal to the vss rail at the foot of the cell. Fourth metal of the plates
# blocks the trunks over the unit except in the lane about its centre.
LAG_TOP = 82.0  # below the Rs terminals and their vias


def lagged_unit(library, dev, unit):
    block = Block(library, "apf_unit_lag")
    for key in ("width", "top", "ports", "out_y", "out_x", "geometry"):
        setattr(block, key, getattr(unit, key))
    block.sub(unit, 0, 0)
    cap = dev["apf_lag"]
    u = unit.width
    plate = cap.terms["top"]
    offset = (plate[0] + plate[2]) / 2
    y = LAG_TOP - cap.y1
    y_gate = unit.geometry["y_gate"]
    keepout = []
    for x_d, mirror in ((unit.geometry["x_d1"], True), (u - unit.geometry["x_d1"], False)):
        x = x_d + offset if mirror else x_d - offset
        placed = block.place(cap, x, y, mirror=mirror)
        block.rect(M4, x_d - 0.3, placed.term("top")[3] - 0.1, x_d + 0.3, y_gate + 0.19)
        block.via2(x_d, y_gate)
        block.via3(x_d, y_gate)
        block.box(M3, x_d, y_gate, 0.35, 0.19)
        block.vwire(M3, x_d, 0.05, y + cap.y0 + 0.1, 0.5)
        block.via1(x_d, 0.235)
        block.via2(x_d, 0.235)
        strip = placed.term("bottom")
        top = placed.term("top")
        keepout.append((min(strip[0], top[0]), max(strip[2], top[2])))
    block.keepout = sorted(keepout)
    return block


# SLICE ROW
# Nine units with a dummy column at each end. Positions hold the groups
# symmetrically about the centre, and the right half is mirrored, so each
# group's pairs share a centroid.
SLICE_ORDER = [("enb2", False), ("enb2", False), ("enb1", False), ("vss", False), ("enb0", False),
               ("vss", True), ("enb1", True), ("enb2", True), ("enb2", True)]
# the two inputs sit apart to keep their coupling out of the differential load
BUSES = ["ip", "vdd", "enb0", "enb1", "enb2", "vtail", "cmc", "vss", "in"]
W_OUT = 0.3  # out buses and trunks, minimum width
BUS_PITCH = 0.8
DUMMY_WIDTH = 4.6


def dummy_column(library, dev, unit):
    block = Block(library, "apf_unit_dummy")
    block.width = DUMMY_WIDTH
    rs, mirror, pair = dev["apf_rs"], dev["apf_mirror"], dev["apf_pair"]
    x = DUMMY_WIDTH - 1.6
    x_vdd, x_vss = 0.35, 0.95
    g = unit.geometry

    # dummies with every terminal on their rail, which LVS drops
    r = block.place(rs, x, g["y_rs"])
    m = block.place(mirror, x, g["y_mirror"])
    p = block.place(pair, x, g["y_pair"])
    bottom = r.term("b")
    block.rect(M1, bottom[0], r.term("bb")[3], bottom[2], bottom[1] + 0.3)
    for device, up in ((m, None), (p, g["band"][0] + 0.2)):
        for term in ("l", "r"):
            block.via1(*device.at(term))
        gx, gy = device.at("gt")
        block.via1(gx, gy + 0.045)
        ring = device.at("bt")
        block.via1(ring[0], ring[1])
        x0, x1 = device.term("l")[0] - 0.1, device.term("r")[2] + 0.1
        block.rect(M2, x0, device.at("l")[1] - 0.2, x1, ring[1] + 0.16)
        if up:
            block.vwire(M2, x, ring[1], up, 0.4)
            block.via1(x, up)
    top = r.at("t")
    block.via1(x, top[1] + 0.8)
    block.vwire(M2, x, top[1] + 0.8, m.at("l")[1], 0.4)
    block.hwire(M2, m.at("l")[1], x_vss, x, 0.4)

    # rails, and the lines that join them from row to row
    block.rect(M1, 0, 0.0, DUMMY_WIDTH, g["y_rs"] + rs.terms["bb"][3])
    block.rect(M1, 0, g["band"][0], DUMMY_WIDTH, g["band"][1])
    block.rect(M1, 0, g["rail"][0], DUMMY_WIDTH, g["rail"][1])
    height = unit.top + 0.6 + BUS_PITCH * len(BUSES)
    block.vwire(M2, x_vss, 0.0, height, W2)
    block.vwire(M2, x_vdd, 0.0, height, W2)
    block.via1(x_vss, 0.3)
    block.via1(x_vdd, (g["band"][0] + g["band"][1]) / 2)
    block.via1(x_vdd, (g["rail"][0] + g["rail"][1]) / 2)
    block.via2(x_vss, bus_y(unit, "vss"))
    block.via2(x_vdd, bus_y(unit, "vdd"))
    return block


def bus_y(unit, name):
    return unit.top + 0.6 + BUS_PITCH * BUSES.index(name)


def slice_row(library, dev, unit, dummy, name):
    block = Block(library, name)
    u = unit.width
    block.width = 2 * DUMMY_WIDTH + 9 * u
    block.height = unit.top + 0.6 + BUS_PITCH * len(BUSES)
    block.sub(dummy, 0, 0)
    block.sub(dummy, block.width - DUMMY_WIDTH, 0, mirror=True)
    lines = {"inp": "ip", "inn": "in", "cmc": "cmc", "vtail": "vtail"}
    for position, (enable, mirror) in enumerate(SLICE_ORDER):
        x0 = DUMMY_WIDTH + position * u
        block.sub(unit, x0, 0, mirror=mirror)
        for port, x in unit.ports.items():
            bus = enable if port.startswith("enb") else lines[port]
            xx = x0 + (u - x if mirror else x)
            y = bus_y(unit, bus)
            block.vwire(M2, xx, unit.top - 0.1, y + 0.185, W2)
            block.via2(xx, y)
    for bus in BUSES:
        block.hwire(M3, bus_y(unit, bus), 0.1, block.width - 0.1, W3)

    # outp leaves the row on the left and outn on the right, each bus no
    # longer than its vias need
    for net, y in unit.out_y.items():
        xs = [DUMMY_WIDTH + k * u + (u - unit.out_x[net] if mirror else unit.out_x[net])
              for k, (_, mirror) in enumerate(SLICE_ORDER)]
        if net == "outp":
            block.hwire(M3, y, 0.1, max(xs) + 0.185, W_OUT)
        else:
            block.hwire(M3, y, min(xs) - 0.185, block.width - 0.1, W_OUT)
    return block


def label_row(block, unit, names):
    for bus, net in names.items():
        y = unit.out_y[bus] if bus in unit.out_y else bus_y(unit, bus)
        block.label(M3, block.width - 0.3 if bus == "outn" else 0.3, y, net)
    block.label(M1, DUMMY_WIDTH / 2, 0.2, "vss")
    block.label(M1, DUMMY_WIDTH / 2, (unit.geometry["rail"][0] + unit.geometry["rail"][1]) / 2, "vdd")


# TRIODE ROW
# Each column is one triode unit, its p-side device above its n-side device,
# with the gate, mid and both side lines climbing to the channel above. The
# gate inverters sit at the right end in one well at VC.
TRIODE_PITCH = 5.25


class TriodeRow:
    def __init__(self, library, dev, name, columns, drivers, order=()):
        self.block = block = Block(library, name)
        triode, drivep, driven = dev["apf_triode"], dev["apf_drivep"], dev["apf_driven"]
        gap = 0.4
        y_n = 1.5
        y_p = y_n + triode.y1 - triode.y0 + gap
        self.top = y_p + triode.terms["bt"][3]
        self.buses = list(order)
        for column in columns:
            for net in column:
                if net and net not in self.buses:
                    self.buses.append(net)
        for enable, gate in drivers:
            for net in (enable, gate, "vc"):
                if net not in self.buses:
                    self.buses.append(net)
        self.buses.append("vss")
        lines = []
        x = 0.4 - triode.x0
        for p, n, mid, gate in columns:
            top = block.place(triode, x, y_p)
            bottom = block.place(triode, x, y_n)
            block.via1(*bottom.at("r"))
            block.via1(*top.at("r"))
            if mid:
                lines.append((top.at("r")[0], bottom.at("r")[1], mid))
            else:
                block.vwire(M2, top.at("r")[0], bottom.at("r")[1], top.at("r")[1], W2)
            block.via1(*top.at("l"))
            lines.append((top.at("l")[0], top.at("l")[1], p))
            xn = bottom.term("l")[0] - 0.4
            block.via1(*bottom.at("l"))
            block.hwire(M2, bottom.at("l")[1], xn - W2 / 2, bottom.at("l")[0], W2)
            lines.append((xn, bottom.at("l")[1] - W2 / 2, n))
            block.via1(x + 0.5, bottom.at("gt")[1] + 0.045)
            block.via1(x + 0.5, top.at("gt")[1] + 0.045)
            lines.append((x + 0.5, bottom.at("gt")[1] + 0.045, gate))
            x += TRIODE_PITCH
        x += 0.6
        wells = []
        y_dn = y_n
        y_dp = y_dn + driven.y1 + 1.2 - drivep.y0
        for enable, gate in drivers:
            pn = block.place(driven, x, y_dn)
            pp = block.place(drivep, x, y_dp)
            wells.append(pp)
            for device in (pn, pp):
                side = device.term("bl")
                block.hwire(M1, device.at("l")[1], side[0], device.term("l")[2], 0.32)
            g0, g1 = pn.term("gt"), pp.term("gb")
            block.rect(M1, g0[0], g0[1], g0[2], g1[3])
            block.box(M1, pn.at("gb")[0], pn.at("gb")[1] - 0.045, 0.16, 0.16)
            block.box(M1, pp.at("gt")[0], pp.at("gt")[1] + 0.045, 0.16, 0.16)
            side = pn.term("bl")
            block.rect(M1, side[0], 0.0, side[2], side[1] + 0.1)
            block.via1(pp.at("gt")[0], pp.at("gt")[1] + 0.045)
            lines.append((pp.at("gt")[0], pp.at("gt")[1] + 0.045, enable))
            xr = pp.at("r")[0]
            block.via1(xr, pn.at("r")[1])
            block.via1(xr, pp.at("r")[1])
            block.vwire(M2, xr, pn.at("r")[1], pp.at("r")[1] + W2 / 2, W2)
            xg = x + 0.79
            block.hwire(M2, pp.at("r")[1], xr, xg + W2 / 2, W2)
            lines.append((xg, pp.at("r")[1] - W2 / 2, gate))
            side = pp.term("bl")
            xv = (side[0] + side[2]) / 2
            block.via1(xv, pp.at("r")[1] + 0.5)
            lines.append((xv, pp.at("r")[1] + 0.5, "vc"))
            x += 2.6
        block.rect(NWELL, wells[0].x + drivep.x0, y_dp + drivep.y0, wells[-1].x + drivep.x1, y_dp + drivep.y1)
        self.top = max(self.top, y_dp + drivep.y1)
        self.width = x + 0.6
        block.rect(M1, 0.1, 0.0, self.width, 0.25)
        block.via1(self.width - 0.3, 0.16)
        lines.append((self.width - 0.3, 0.16, "vss"))
        for xx, y0, net in lines:
            y = self.bus_y(net)
            block.vwire(M2, xx, y0, y + 0.185, W_LINE)
            block.via2(xx, y)
        for net in self.buses:
            if net in ("outp", "outn"):
                xs = [xx for xx, _, line in lines if line == net]
                if net == "outp":
                    block.hwire(M3, self.bus_y(net), 0.1, max(xs) + 0.185, W_OUT)
                else:
                    block.hwire(M3, self.bus_y(net), min(xs) - 0.185, self.width - 0.1, W_OUT)
            elif not net.startswith("-"):
                block.hwire(M3, self.bus_y(net), 0.1, self.width - 0.1, W3)
        self.height = self.bus_y(self.buses[-1]) + 0.6

    def bus_y(self, net):
        return self.top + 0.6 + BUS_PITCH * self.buses.index(net)


GROUPS = ["g4", "g4", "g2", "vc", "g1", "vc", "g2", "g4", "g4"]


# CAPACITOR ARRAYS
# C of each side is a 3 x 3 array of unit MIMs. Top plates are joined column
# by column on fourth metal into a bus above the array; the bottom plates
# share one third-metal plate, which is vss.
CAP_ROWS, CAP_COLUMNS = 3, 3


def cap_array(library, dev):
    block = Block(library, "apf_cap_array")
    cap = dev["apf_cap"]
    px = cap.x1 - cap.x0
    py = cap.y1 - cap.y0 + 0.53
    top = cap.terms["top"]
    x0 = -cap.x0
    y0 = -cap.y0
    for i in range(CAP_COLUMNS):
        x = x0 + i * px
        for j in range(CAP_ROWS):
            y = y0 + j * py
            block.place(cap, x, y)
            if j:
                block.rect(M3, 0, y - py + cap.y1, CAP_COLUMNS * px, y + cap.y0)
        for j in range(CAP_ROWS):
            y = y0 + j * py
            upper = y + py + top[1] if j < CAP_ROWS - 1 else y + top[3] + 1.0
            block.rect(M4, x + top[0] + 3, y + top[3], x + top[2] - 3, upper)
    block.width = CAP_COLUMNS * px
    block.bus = (y0 + (CAP_ROWS - 1) * py + top[3] + 1.0, y0 + (CAP_ROWS - 1) * py + top[3] + 3.0)
    block.rect(M4, 0.5, block.bus[0], block.width - 0.5, block.bus[1])
    block.height = block.bus[1]
    block.plate = (y0 + cap.y0, y0 + cap.y1)
    return block


# REPLICA
# Series-parallel arrays of the unit's own devices, one row of strings at a
# time, each row with its channel above. The sizes of the arrays are set here
# and in cells/apf_replica.spice alone.
PAIR_SERIES, PAIR_STRINGS = 8, 8
MIRROR_SERIES, MIRROR_STRINGS = 6, 6
RS_SERIES, RS_STRINGS = 4, 4
PAIR_ROW_UNITS = [0, 1, 1, 0, 0, 1, 1, 0]
MIRROR_ROW_UNITS = [0, 1, 1, 0, 0, 1]
RS_PITCH = 2.3


class Channel:
    """Buses above a row, in the order their nets first appear."""

    def __init__(self, block, top):
        self.block, self.top, self.buses, self.lines = block, top, [], []

    def line(self, x, y, net):
        if net not in self.buses:
            self.buses.append(net)
        self.lines.append((x, y, net))

    def bus_y(self, net):
        return self.top + 0.6 + BUS_PITCH * self.buses.index(net)

    def finish(self, width):
        for x, y, net in self.lines:
            self.block.vwire(M2, x, y, self.bus_y(net) + 0.185, W2)
            self.block.via2(x, self.bus_y(net))
        for net in self.buses:
            self.block.hwire(M3, self.bus_y(net), 0.1, width - 0.1, W3)
        return self.bus_y(self.buses[-1]) + 0.6


def string_row(library, device, name, strings, series, body, well):
    """Strings of MOS devices in series, left to right, each (source, drain, gate)."""
    block = Block(library, name)
    gap = 0.4
    pitch = device.x1 - device.x0 + gap
    y = 0.3 - device.y0
    channel = Channel(block, y + device.terms["bt"][3])
    x = 0.6 - device.x0
    for source, drain, gate in strings:
        placed = [block.place(device, x + k * pitch, y) for k in range(series)]
        for left, right in zip(placed, placed[1:]):
            block.hwire(M1, y, left.term("r")[0], right.term("l")[2], 0.32)
        g0, g1 = placed[0].term("gt"), placed[-1].term("gt")
        block.rect(M1, g0[0], g0[1], g1[2], g0[3])
        b0, b1 = placed[0].term("bt"), placed[-1].term("bt")
        block.rect(M1, b0[0], b0[1], b1[2], b0[3])
        xs = placed[0].at("l")[0]
        block.via1(xs, y)
        channel.line(xs, y, source)
        if body:
            block.via1(xs, placed[0].at("bt")[1])
        xd = placed[-1].at("r")[0]
        block.via1(xd, y)
        channel.line(xd, y, drain)
        xg = placed[1].x
        block.via1(xg, placed[1].at("gt")[1] + 0.045)
        channel.line(xg, placed[1].at("gt")[1] + 0.045, gate)
        x += series * pitch + 0.6
    block.width = x + device.x0 + 0.6
    if well:
        block.rect(NWELL, 0.6, 0.3, block.width - 0.6, y + device.y1)
    block.height = channel.finish(block.width)
    block.channel = channel
    return block


def rs_row(library, rs, name, strings, series):
    """Strings of Rs in series, folded top and bottom, each from its net to vss."""
    block = Block(library, name)
    y = 0.3 - rs.y0
    channel = Channel(block, y + rs.y1)
    x = 0.6 - rs.x0
    first = x
    for net in strings:
        placed = [block.place(rs, x + k * RS_PITCH, y) for k in range(series)]
        for k, (left, right) in enumerate(zip(placed, placed[1:])):
            end = "b" if k % 2 == 0 else "t"
            block.hwire(M1, left.at(end)[1], left.term(end)[0], right.term(end)[2], 0.3)
        a = placed[0].at("t")
        block.via1(a[0], a[1] + 0.8)
        channel.line(a[0], a[1] + 0.8, net)
        b = placed[-1].at("t")
        ring = placed[-1].at("bb")
        block.via1(b[0], b[1] + 0.8)
        block.via1(b[0], ring[1])
        block.vwire(M2, b[0], ring[1], b[1] + 0.8, W2)
        x += series * RS_PITCH
    return finish_resistor_row(block, channel, rs, y, first, x, 0)


def finish_resistor_row(block, channel, res, y, first, x, width):
    """The vss rail over the rings, then the buses across width or the row."""
    ring = res.terms["bb"]
    rail = y + (ring[1] + ring[3]) / 2
    end = x - RS_PITCH + res.x1 + 1.2
    block.hwire(M1, rail, first + res.x0 + 0.2, end - 0.1, 0.32)
    block.via1(end - 0.4, rail)
    channel.line(end - 0.4, rail, "vss")
    block.width = max(end, width)
    block.height = channel.finish(block.width)
    block.channel = channel
    return block


def rx_row(library, rx, name, ends, width):
    """Two resistors in series a net pair, both ends at the top, rings to vss, buses across width."""
    block = Block(library, name)
    y = 0.3 - rx.y0
    channel = Channel(block, y + rx.y1)
    x = 0.6 - rx.x0
    first = x
    for a, b in ends:
        left, right = block.place(rx, x, y), block.place(rx, x + RS_PITCH, y)
        block.hwire(M1, left.at("b")[1], left.term("b")[0], right.term("b")[2], 0.3)
        for placed, net in ((left, a), (right, b)):
            top = placed.at("t")
            block.via1(top[0], top[1] + 0.8)
            channel.line(top[0], top[1] + 0.8, net)
        x += 2 * RS_PITCH
    return finish_resistor_row(block, channel, rx, y, first, x, width)


SWITCHES = ("apf_switch", "apf_fixswitch")


def chain_row(library, dev, name, chains, well, taps=()):
    """Devices on one centre line, each chain joined strip to strip on first metal.

    A chain is a list of (device, left net, right net, gate net). A switch has
    its left strip on its side ring, which is the rail. Consecutive devices of
    one kind on one gate net share a gate bar.
    """
    block = Block(library, name)
    gap = 0.4
    used = {item[0] for chain in chains for item in chain}
    y = 0.8 - min(dev[n].y0 for n in used)
    channel = Channel(block, y + max(dev[n].y1 for n in used))
    rail = (0.0, 0.3)
    x = 0.6
    for chain in chains:
        placed = []
        for device_name, left, right, gate in chain:
            device = dev[device_name]
            placed.append(block.place(device, x - device.x0, y))
            x += device.x1 - device.x0 + gap
        x += 0.6
        for k, (item, d) in enumerate(zip(chain, placed)):
            device_name, left, right, gate = item
            if device_name in SWITCHES:
                side = d.term("bl")
                block.hwire(M1, y, side[0], d.term("l")[2], 0.32)
                block.rect(M1, side[0], rail[0], side[2], side[3])
                for pad in ("gt", "gb"):
                    block.box(M1, d.at(pad)[0], d.at(pad)[1] + (0.045 if pad == "gt" else -0.045), 0.16, 0.16)
            else:
                band = d.term("bb")
                block.rect(M1, d.x - 0.3, rail[0], d.x + 0.3, band[3])
                if k == 0:
                    block.via1(*d.at("l"))
                    channel.line(d.at("l")[0], y, left)
            if k + 1 < len(chain):
                after = placed[k + 1]
                block.hwire(M1, y, d.term("r")[0], after.term("l")[2], 0.32)
                if right in taps:
                    xj = (d.term("r")[2] + after.term("l")[0]) / 2
                    block.via1(xj, y)
                    channel.line(xj, y, right)
            else:
                block.via1(*d.at("r"))
                channel.line(d.at("r")[0], y, right)
            shared = k > 0 and chain[k - 1][0] == device_name and chain[k - 1][3] == gate
            if shared:
                g0, g1 = placed[k - 1].term("gt"), d.term("gt")
                block.rect(M1, g0[0], g0[1], g1[2], g0[3])
            else:
                block.via1(d.x, d.at("gt")[1] + 0.045)
                channel.line(d.x, d.at("gt")[1] + 0.045, gate)
    block.width = x
    block.rect(M1, 0.1, rail[0], x - 0.1, rail[1])
    if well:
        block.rect(NWELL, 0.6, 0.3, x - 1.0, channel.top)
    block.via1(x - 0.4, 0.15)
    channel.line(x - 0.4, 0.15, "vdd" if well else "vss")
    block.height = channel.finish(block.width)
    block.channel = channel
    return block


def replica_body_rows(library, dev):
    """Switches, tail, split output sources and fixed-source bias of each unit, then the bias NMOS."""
    rows = []
    for u in range(2):
        ss, vfix = f"ss{u}", f"vfix{u}"
        chains = [
            [("apf_switch", "vdd", f"st{u}", "vss"), ("apf_tail", f"st{u}", f"tail{u}", "vtail")],
            [("apf_switch", "vdd", ss, "vss"), ("apf_trim", ss, "repp", "cmr")],
            [("apf_fixsource", ss, f"f8{u}", vfix), ("apf_fixsource", f"f8{u}", "repp", vfix)],
            [("apf_fixsource", "repn", f"f7{u}", vfix), ("apf_fixsource", f"f7{u}", ss, vfix),
             ("apf_trim", ss, "repn", "cmr")],
            [("apf_fixswitch", "vdd", f"sf{u}", "vss"), ("apf_fixtail", f"sf{u}", f"fn{u}", "vtail")],
            [("apf_switch", "vdd", f"sd{u}", "vss"), ("apf_fixsource", f"sd{u}", f"fd{u}", vfix),
             ("apf_fixsource", f"fd{u}", vfix, vfix)],
        ]
        rows.append(chain_row(library, dev, f"apf_replica_body{u}", chains, well=True, taps=(ss,)))
    chains = [[("apf_fixmirror", "fn0", "vss", "fn0"), ("apf_fixmirror", "vss", "vfix0", "fn0")],
              [("apf_fixmirror", "vfix1", "vss", "fn1"), ("apf_fixmirror", "vss", "fn1", "fn1")]]
    rows.insert(0, chain_row(library, dev, "apf_replica_fixbias", chains, well=False, taps=("vss",)))
    return rows


def replica(library, dev):
    """Rows from the bottom: Rs, mirrors, drain resistors, pairs, then the switches and sources."""
    block = Block(library, "apf_replica")
    rows = []
    order = ["s1", "s2", "s5", "s6"]
    centred = order + order[::-1]
    for u in range(2):
        strings = [f"{n}{u}" for n in (centred * RS_STRINGS)[:4 * RS_STRINGS]]
        rows.append(rs_row(library, dev["apf_rs"], f"apf_replica_rs{u}", strings, RS_SERIES))
    mirrors = {"s1": ("d1", "d1"), "s2": ("d2", "d2"), "s5": ("repp", "d1"), "s6": ("repn", "d2")}
    arrays = ["s1", "s5", "s2", "s6"]
    per_row = 4 * MIRROR_STRINGS * 2 // len(MIRROR_ROW_UNITS)
    for k, u in enumerate(MIRROR_ROW_UNITS):
        names = ((arrays + arrays[::-1]) * per_row)[:per_row]
        strings = []
        for n in names:
            drain, gate = mirrors[n]
            strings.append((f"{n}{u}", drain if drain.startswith("rep") else f"{drain}{u}", f"{gate}{u}"))
        rows.append(string_row(library, dev["apf_mirror"], f"apf_replica_mirror{k}", strings,
                               MIRROR_SERIES, body=False, well=False))
    rx_at = len(rows)
    per_row = 2 * PAIR_STRINGS * 2 // len(PAIR_ROW_UNITS)
    for k, u in enumerate(PAIR_ROW_UNITS):
        names = (["1", "2", "2", "1"] * per_row)[:per_row]
        strings = [(f"tail{u}", f"e{n}{u}", "dvp" if n == "1" else "dvn") for n in names]
        rows.append(string_row(library, dev["apf_pair"], f"apf_replica_pair{k}", strings,
                               PAIR_SERIES, body=True, well=True))
    rows += replica_body_rows(library, dev)
    rows.insert(rx_at, rx_row(library, dev["apf_rx"], "apf_replica_rx",
                              [(f"e{n}{u}", f"d{n}{u}") for u in range(2) for n in ("1", "2")],
                              max(row.width for row in rows)))
    y = 0.0
    drops = {}
    for row in rows:
        block.sub(row, 0, y)
        for net in row.channel.buses:
            drops.setdefault(net, []).append(y + row.channel.bus_y(net))
        y += row.height + 0.4
    block.height = y
    block.width = max(row.width for row in rows)
    block.drops = drops
    return block


# CORE
# Rows from the bottom: the triode row, OTA1, then the three slices of OTA2,
# with the replica beside OTA2 and the two C arrays under it. Fourth-metal
# trunks run up over the rows and drop onto the row buses; each trunk carries
# its port's label at its top end.
TRUNK_PITCH = 2.0
FLIPPED = ("s1",)
LAGGED = ("ota1", "s0", "s1")
CORE_PITCH = 4.0  # wider over the slices, where the trunks run long side by side
TRUNK_WIDTH = 0.5


def interleaved_columns():
    columns = []
    for position, group in enumerate(GROUPS):
        if position == len(GROUPS) // 2 + 1:
            columns += [("repp", "mr", None, "vc")] * 2 + [("repn", "mr", None, "vc")] * 2
        three = {"vc": "vc", "g1": "g31", "g2": "g32", "g4": "g34"}[group]
        four = {"vc": "vc", "g1": "g41", "g2": "g42", "g4": "g44"}[group]
        columns.append(("bp", "bn", "m3", three))
        columns.append(("outp", "outn", "m4", four))
    return columns


def trunks(block, drops, order, x, top, low=None, width=TRUNK_WIDTH):
    """Fourth-metal trunks from the lowest drop to top, one a net."""
    placed = {}
    for net in order:
        ys = drops[net]
        bottom = low.get(net, min(ys)) if low else min(ys)
        block.vwire(M4, x, bottom, top, width)
        for y in ys:
            block.via3(x, y)
        placed[net] = x
        x += TRUNK_PITCH
    return placed


def trunk_slots(unit, lagged):
    """Trunk places clear of the lag capacitors: one over the left dummy column, then two a unit."""
    slots = [DUMMY_WIDTH - 1.6]
    for position in range(len(SLICE_ORDER)):
        centre = DUMMY_WIDTH + (position + 0.5) * unit.width
        slots += [centre - CORE_PITCH / 2, centre + CORE_PITCH / 2]
    return slots


def clear_of_lag(unit, lagged, x):
    # a trunk's fourth metal must keep 0.3 um from the plates under it
    half = TRUNK_WIDTH / 2 + 0.3
    for position in range(len(SLICE_ORDER)):
        x0 = DUMMY_WIDTH + position * unit.width
        for left, right in lagged.keepout:
            if x + half > x0 + left and x - half < x0 + right:
                sys.exit(f"apf_core.py: the trunk at x = {x:.2f} crosses a lag capacitor")


def core(library, dev, unit, row_cells, lag_row, lagged, caps, rep):
    block = Block(library, "apf_core")
    drivers = [("enb0", "g31"), ("enb1", "g32"), ("enb2", "g34"), ("enb0", "g41"), ("enb1", "g42"), ("enb2", "g44")]
    # empty tracks keep outp, m4 and outn apart in the triode channel
    triodes = TriodeRow(library, dev, "apf_triode_row", interleaved_columns(), drivers,
                        order=["outp", "-0", "-1", "m4", "-2", "-3", "outn", "-4", "-5",
                               "bp", "m3", "bn", "vc"])

    # OTA1 at the foot, then the slices of OTA2 with the triode row under the
    # top slice, which is upside down: its out buses then lie next to those
    # of the slice below, and the out trunks are short
    rows = {}
    y = 0.0
    for name in ("ota1", "s2", "s0", "triode", "s1"):
        rows[name] = y
        if name == "triode":
            block.sub(triodes.block, 0, y)
            y += triodes.height + 1.0
        else:
            block.sub(lag_row if name in LAGGED else row_cells, 0, y, flip=name in FLIPPED)
            y += row_cells.height
    y_triode = rows["triode"]

    def at(name, y_local):
        if name in FLIPPED:
            return rows[name] + row_cells.height - y_local
        return rows[name] + y_local

    # out trunks outside the rows, outp on the left and outn on the right
    right = max(row_cells.width, triodes.width)
    x_out = {"outp": -1.5, "outn": right + 2.0}

    # C under the replica, which sits beside OTA2
    x_caps = right + 8.0
    block.sub(caps, x_caps, 0)
    block.sub(caps, x_caps + caps.width + 1.0, 0, mirror=True)
    block.rect(M3, x_caps + caps.width - 0.5, caps.plate[0], x_caps + caps.width + 1.5, caps.plate[1])
    x_rep = x_caps
    y_rep = caps.height + 3.0
    block.sub(rep, x_rep, y_rep)
    height = max(y, y_rep + rep.height)
    straps = ["vdd", "vss", "vtail", "repp", "repn"]
    strap_y = {net: height + 1.5 + 3.2 * k for k, net in enumerate(straps)}
    block.height = strap_y[straps[-1]] + 1.5

    # slice buses to nets
    slices = {
        "ota1": {"ip": "inp", "in": "inn", "outp": "bp", "outn": "bn", "cmc": "cmb"},
        "s0": {"ip": "bp", "in": "bn", "outp": "outp", "outn": "outn", "cmc": "cmo"},
        "s1": {"ip": "bp", "in": "bn", "outp": "outp", "outn": "outn", "cmc": "cmo"},
        "s2": {"ip": "inn", "in": "inp", "outp": "outp", "outn": "outn", "cmc": "cmo"},
    }
    drops = {}
    for name, nets in slices.items():
        for bus in BUSES:
            net = nets.get(bus, bus)
            drops.setdefault(net, []).append(at(name, bus_y(unit, bus)))
        for bus, y_bus in unit.out_y.items():
            drops.setdefault(nets[bus], []).append(at(name, y_bus))
    for bus in triodes.buses:
        if (bus.startswith("g") and bus[1] in "34") or bus == "mr" or bus.startswith("-"):
            continue
        drops.setdefault(bus, []).append(y_triode + triodes.bus_y(bus))

    # out buses reach their trunks beyond the row ends
    for net, x in x_out.items():
        for y_bus in drops[net]:
            end = 0.3 if x < 0 else min(row_cells.width, triodes.width) - 0.5
            block.hwire(M3, y_bus, x - 0.15, end, W_OUT)
        trunks(block, drops, [net], x, max(drops[net]) + 1.0, width=W_OUT)

    order = ["vss", "vdd", "vc", "inp", "enb0", "inn", "enb1", "m3", "enb2", "m4",
             "vtail", "cmb", "repp", "cmo", "repn"]
    y_plate = rows["ota1"] + 20.0
    low = {"vss": y_plate - 0.6}
    top = {net: strap_y.get(net, max(drops[net]) + 1.0) for net in order + ["bp", "bn", "outp", "outn"]}
    placed = dict(x_out)
    x_b = {"bp": DUMMY_WIDTH + unit.width / 2}
    x_b["bn"] = x_b["bp"] + caps.width + 1.0
    slots = [x for x in trunk_slots(unit, lagged) if min(abs(x - b) for b in x_b.values()) > 2.5]
    for net, x in zip(order, slots):
        placed.update(trunks(block, drops, [net], x, top[net], low))
    for x in list(placed.values()) + list(x_b.values()):
        clear_of_lag(unit, lagged, x)

    # the plates reach the vss trunk on third metal under OTA1's Rs
    block.rect(M3, placed["vss"] - 0.5, y_plate - 0.5, x_caps + 1.0, y_plate + 0.5)
    block.via3(placed["vss"], y_plate)

    # the top plates reach their trunks on fifth metal, both straps of one length
    for k, net in enumerate(("bp", "bn")):
        x = x_b[net]
        low[net] = caps.bus[0] + 1.6 + 3.4 * k
        placed.update(trunks(block, drops, [net], x, top[net], {net: min(min(drops[net]), low[net] - 0.6)}))
        x_bus = x_caps + (0.5 + k) * caps.width + k * 1.0
        block.rect(M4, x_bus - 0.6, caps.bus[0], x_bus + 0.6, low[net] + 0.6)
        block.via4(x_bus, low[net])
        block.via4(x, low[net])
        block.hwire(M5, low[net], x - 0.8, x_bus + 0.8, 1.6)

    # replica trunks, joined to the core by fifth-metal straps
    rep_drops = {net: [y_rep + y for y in ys] for net, ys in rep.drops.items()}
    rep_order = sorted(rep_drops, key=lambda n: (n not in straps, n))
    x = x_rep + 2.0
    for net in rep_order:
        top.setdefault(net, strap_y.get(net, max(rep_drops[net]) + 1.0))
        trunks(block, rep_drops, [net], x, strap_y.get(net, max(rep_drops[net]) + 1.0))
        if net in straps:
            block.via4(x, strap_y[net])
            block.via4(placed[net], strap_y[net])
            block.hwire(M5, strap_y[net], placed[net] - 0.8, x + 0.8, 1.6)
        else:
            placed[net] = x
        x += TRUNK_PITCH

    # port labels at the trunk tops
    ports = ["vdd", "vss", "inp", "inn", "outp", "outn", "bp", "bn", "m3", "m4", "cmb", "cmo", "cmr",
             "repp", "repn", "dvp", "dvn", "vc", "vtail", "enb0", "enb1", "enb2"]
    for net in ports:
        block.label(M4, placed[net], top[net] - 0.5, net)
    return block


def main():
    DEVICE_DIR.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("apf", unit=1e-6, precision=5e-9)
    dev = {name: Device(library, name) for name in DEVICES}
    unit = unit_cell(library, dev)
    dummy = dummy_column(library, dev, unit)
    lagged = lagged_unit(library, dev, unit)
    row = slice_row(library, dev, unit, dummy, "apf_ota_slice")
    lag_row = slice_row(library, dev, lagged, dummy, "apf_ota_slice_lag")
    for cells in (row, lag_row):
        label_row(cells, unit, {"vss": "vss", "enb0": "enb0", "enb1": "enb1", "enb2": "enb2", "vtail": "vtail",
                                "cmc": "cmc", "ip": "inp", "in": "inn", "outp": "outp", "outn": "outn"})
    trires = TriodeRow(library, dev, "apf_trires", [("p", "n", "mid", g) for g in GROUPS],
                       [("enb0", "g1"), ("enb1", "g2"), ("enb2", "g4")])
    for net in ("p", "n", "mid", "vc", "enb0", "enb1", "enb2"):
        trires.block.label(M3, 0.3, trires.bus_y(net), net)
    trires.block.label(M1, 1.0, 0.3, "vss")
    caps = cap_array(library, dev)
    rep = replica(library, dev)
    top = core(library, dev, unit, row, lag_row, lagged, caps, rep)
    for cell in (row, lag_row, trires.block, top):
        write(cell.cell)


def write(cell):
    library = gdstk.Library("apf", unit=1e-6, precision=5e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(str(BUILD / f"{cell.name}.gds"))


if __name__ == "__main__":
    main()
