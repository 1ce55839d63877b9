import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
PCELLS = BUILD / "pcells"

GATPOLY, CONT = (5, 0), (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
CUT = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2)}

TRACK = 0.29
SPINE = 0.29

# device variants, each generated in its own klayout run
DEVICES = {
    "nmos_triode": ("nmos", "w=8u l=0.13u ng=2"),
    "nmos_switch": ("nmos", "w=40u l=0.13u ng=8"),
    "nmos_mux": ("nmos", "w=20u l=0.13u ng=8"),
    "rppd_branch": ("rppd", "w=12u l=0.5u b=0"),
    "rppd_centre": ("rppd", "w=0.5u l=38u b=0"),
    "cmim_main": ("cmim", "w=11.5u l=11.5u"),
    "cmim_bypass": ("cmim", "w=2.58u l=2.58u"),
    "cmim_gate": ("cmim", "w=6u l=6u"),
    "ptap_strip": ("ptap1", "w=10u l=0.5u"),
}


def generate_pcells():
    PCELLS.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout"
    for name, (device, params) in DEVICES.items():
        target = PCELLS / f"{name}.gds"
        stamp = PCELLS / f"{name}.params"
        if target.exists() and stamp.exists() and stamp.read_text() == params:
            continue
        subprocess.run(["klayout", "-zz", "-rd", f"device={device}", "-rd", f"name={name}",
                        "-rd", f"params={params}", "-rd", f"out={target}",
                        "-r", str(ROOT / "layout" / "pcell.py")], check=True, env=environment)
        stamp.write_text(params)


def load_pcells(library):
    cells = {}
    for name in DEVICES:
        source = gdstk.read_gds(str(PCELLS / f"{name}.gds"))
        cell = [c for c in source.cells if c.name == name][0]
        cell = cell.copy(name)
        cell.remove(*cell.labels)
        library.add(cell)
        cells[name] = cell
    return cells


class Drawing:
    def __init__(self, library, name, spines):
        self.cell = library.new_cell(name)
        self.spine_x = dict(spines)
        self.spine_y = {net: [] for net in spines}

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, device, x, y):
        self.cell.add(gdstk.Reference(device, (x, y)))

    def via(self, lower, x, y, pads=(0.29, 0.29)):
        if lower == 5:
            self.square(CUT[5], x, y, 0.42)
            self.square(METAL[5], x, y, 1.0)
            self.square(METAL[6], x, y, 1.7)
            return
        self.square(CUT[lower], x, y, 0.19)
        self.square(METAL[lower], x, y, pads[0])
        self.square(METAL[lower + 1], x, y, pads[1])

    def stack(self, x, y, low, high):
        for level in range(low, high):
            self.via(level, x, y, pads=(0.29 if level == 1 else 0.39, 0.39))

    def track(self, net, y, xs, pins=()):
        """M2 from the pins at xs to the net's spine, with a via1 at each of pins."""
        spine = self.spine_x[net]
        left, right = min(list(xs) + [spine]), max(list(xs) + [spine])
        right = max(right, left + 0.3)
        self.rect(METAL[2], left - TRACK / 2, y - TRACK / 2, right + TRACK / 2, y + TRACK / 2)
        for x in pins:
            self.via(1, x, y)
        self.via(2, spine, y)
        self.spine_y[net].append(y)

    def finish(self, labels):
        for net, ys in self.spine_y.items():
            if not ys:
                continue
            x = self.spine_x[net]
            ends = list(ys)
            if net in labels:
                ends += [labels[net] - 0.2, labels[net] + 0.6]
            self.rect(METAL[3], x - SPINE / 2, min(ends) - 0.2, x + SPINE / 2, max(ends) + 0.2)
        for net, y in labels.items():
            x = self.spine_x[net]
            self.rect(PIN[3], x - SPINE / 2, y - 0.2, x + SPINE / 2, y + 0.4)
            self.cell.add(gdstk.Label(net, (x, y + 0.1), layer=PIN[3][0], texttype=PIN[3][1]))


def strips(fingers):
    return [0.15 + 0.51 * k for k in range(fingers + 1)]


def mos(drawing, device, x, y, fingers, height, nets, tracks, gate_bar=True):
    """Place one nmos and tie its strips to the row tracks; nets = (even strips, odd strips)."""
    drawing.place(device, x, y)
    for index, sx in enumerate(strips(fingers)):
        net = nets[index % 2]
        drawing.via(1, x + sx, tracks[net])
    if gate_bar:
        gate_bar_draw(drawing, x + 0.34, x + 0.34 + 0.51 * (fingers - 1) + 0.13, y + height)
    return [x + sx for sx in strips(fingers)]


def gate_bar_draw(drawing, x0, x1, top):
    """Poly bar over the finger ends with contacts and a Metal1 bar above the strips."""
    drawing.rect(GATPOLY, x0, top + 0.10, x1, top + 0.50)
    count = max(1, int((x1 - x0 - 0.30) / 0.36) + 1)
    span = (count - 1) * 0.36
    start = (x0 + x1) / 2 - span / 2
    for k in range(count):
        drawing.square(CONT, start + 0.36 * k, top + 0.35, 0.16)
    drawing.rect(METAL[1], x0, top + 0.22, x1, top + 0.48)


def row_tracks(base, nets, pitch=0.5):
    return {net: base + 0.25 + pitch * k for k, net in enumerate(nets)}


def ptap(drawing, device, x, y, net="vss"):
    drawing.place(device, x, y)
    drawing.track(net, y + 0.25, [x + 0.5], pins=[x + 0.5])


def cap_stacks(drawing, x_plate, y_centre, top_net, bottom_net, top_side, bottom_side, size,
               top_y=None, bottom_y=None):
    """Top plate out on top_side through TopVia1, bottom plate out on bottom_side, both to M2."""
    enclosure = 0.6
    half = size / 2 + enclosure
    centre = x_plate + size / 2
    top_y = y_centre if top_y is None else top_y
    bottom_y = y_centre if bottom_y is None else bottom_y

    # top plate: TopMetal1 tab over a Metal5 island clear of the bottom plate
    island = centre + top_side * (half + 1.8)
    edge = centre + top_side * (size / 2 - 0.5)
    drawing.rect(METAL[6], edge, top_y - 0.85, island + top_side * 0.85, top_y + 0.85)
    drawing.via(5, island, top_y)
    drawing.stack(island, top_y, 2, 5)
    drawing.track(top_net, top_y, [island])

    # bottom plate: Metal5 tab
    tab = centre + bottom_side * (half + 0.6)
    drawing.rect(METAL[5], centre + bottom_side * (half - 0.2), bottom_y - 0.5,
                 tab + bottom_side * 0.5, bottom_y + 0.5)
    drawing.stack(tab, bottom_y, 2, 5)
    drawing.track(bottom_net, bottom_y, [tab])


def dummy_cap(drawing, device, x, y, size, side):
    """Shorted dummy on vss, top plate tied down onto its own bottom plate's tab."""
    drawing.place(device, x, y)
    centre_x, centre_y = x + size / 2, y + size / 2
    half = size / 2 + 0.6
    tab = centre_x + side * (half + 1.4)
    drawing.rect(METAL[5], centre_x + side * (half - 0.2), centre_y - 0.9, tab + side * 0.9,
                 centre_y + 0.9)
    drawing.rect(METAL[6], centre_x + side * (size / 2 - 0.5), centre_y - 0.85,
                 tab + side * 0.85, centre_y + 0.85)
    drawing.via(5, tab, centre_y)
    drawing.stack(tab, centre_y, 2, 5)
    drawing.track("vss", centre_y, [tab])


def draw_filter(library, devices):
    middle = 45.0
    offsets = {
        "t1": -10.0, "t3": -11.3, "ip": -12.6, "in": -13.9, "a3": -23.5, "a1": -25.0,
        "ifp": -27.0, "gate": -28.5, "centre": -30.0, "vdd": -31.5, "vss": -33.0,
        "t2": 10.0, "t4": 11.3, "qp": 12.6, "qn": 13.9, "a4": 23.5, "a2": 25.0,
        "ifn": 27.0, "type2": 28.5, "centre_right": 30.0, "type2_b": 31.5,
        "in_cap": -1.2, "ip_cap": -0.4, "qp_cap": 0.4, "qn_cap": 1.2,
    }
    drawing = Drawing(library, "filter", {net: middle + x for net, x in offsets.items()})

    # mode switches, mirrored about the middle
    order = [("sa1", "a1", "ifp", "vdd"), ("ka1", "a1", "centre", "vss"),
             ("sa3", "a3", "ifn", "vdd"), ("ka3", "a3", "centre", "vss"),
             ("ka4", "a4", "centre", "type2_b"), ("sa4", "a4", "ifn", "type2"),
             ("ka2", "a2", "centre", "type2_b"), ("sa2", "a2", "ifp", "type2")]
    y = 2.0
    ptap(drawing, devices["ptap_strip"], middle - 5.0, y - 1.5)
    tracks = row_tracks(y, ["a2", "ifp", "a1", "centre", "a3", "ifn", "a4"], pitch=0.7)
    gate_tracks = {net: y + 5.9 + 0.5 * k for k, net in enumerate(["vdd", "vss", "type2", "type2_b"])}
    switch_pitch = 5.4
    start = middle - 4 * switch_pitch + (switch_pitch - 4.38) / 2
    pins, gate_pins = {}, {}
    for index, (name, node, side, gate) in enumerate(order):
        x = start + switch_pitch * index
        xs = mos(drawing, devices["nmos_switch"], x, y, 8, 5.0, (side, node), tracks)
        pins.setdefault(side, []).extend(xs[0::2])
        pins.setdefault(node, []).extend(xs[1::2])
        connector = x + 4.38 / 2
        drawing.rect(METAL[1], connector - 0.13, y + 5.22, connector + 0.13, gate_tracks[gate] + 0.15)
        gate_pins.setdefault(gate, []).append(connector)
    for net, y_track in tracks.items():
        drawing.track(net, y_track, pins[net])
    drawing.track("centre_right", tracks["centre"], pins["centre"])
    for net, y_track in gate_tracks.items():
        drawing.track(net, y_track, gate_pins[net], pins=gate_pins[net])

    # triode array, every branch centred on the array's middle
    # The tap strips drop below the devices to their own tracks, so that no tap track runs
    # beside a port track and adds lead across the triode.
    pattern = [1, 3, 2, 4, 3, 1, 4, 2]
    rows = [pattern, pattern[::-1], pattern[::-1], pattern]
    port = {1: "ip", 2: "qp", 3: "in", 4: "qn"}
    y = 14.5
    row_pitch = 9.0
    ptap(drawing, devices["ptap_strip"], middle - 5.0, y - 3.8)
    triode_pitch = 1.92
    start = middle - 4 * triode_pitch + (triode_pitch - 1.32) / 2
    for row_index, row in enumerate(rows):
        base = y + row_index * row_pitch
        # each row turns the track order by one, so every net takes every track once
        ports = ["ip", "in", "qp", "qn"][row_index:] + ["ip", "in", "qp", "qn"][:row_index]
        taps = ["t1", "t3", "t2", "t4"][row_index:] + ["t1", "t3", "t2", "t4"][:row_index]
        port_tracks = {net: base + 0.8 + 0.9 * k for k, net in enumerate(ports)}
        tap_tracks = {net: base - 0.6 - 0.5 * k for k, net in enumerate(taps)}
        pins = {}
        for column, branch in enumerate(row):
            x = start + column * triode_pitch
            drawing.place(devices["nmos_triode"], x, base)
            xs = [x + sx for sx in strips(2)]
            tap, net = f"t{branch}", port[branch]
            for strip in (xs[0], xs[2]):
                drawing.via(1, strip, port_tracks[net])
            drawing.rect(METAL[1], xs[1] - 0.08, tap_tracks[tap], xs[1] + 0.08, base)
            drawing.via(1, xs[1], tap_tracks[tap])
            pins.setdefault(net, []).extend([xs[0], xs[2]])
            pins.setdefault(tap, []).append(xs[1])
        gate_bar_draw(drawing, start + 0.34, start + 7 * triode_pitch + 0.98, base + 4.0)
        drawing.track("gate", base + 4.35, [start + 0.5], pins=[start + 0.5])
        for net, y_track in list(port_tracks.items()) + list(tap_tracks.items()):
            drawing.track(net, y_track, pins[net])

    # branch resistors in the row gaps, tap strips dropped onto their spines
    for gap, (left_pair, right_pair) in ((0, (("t1", "a1"), ("t2", "a2"))),
                                         (2, (("t3", "a3"), ("t4", "a4")))):
        base = y + gap * row_pitch + 5.35
        for (tap, node), x in ((left_pair, middle - 21.8), (right_pair, middle + 9.8)):
            drawing.place(devices["rppd_branch"], x, base)
            spine = drawing.spine_x[tap]
            drawing.via(1, spine, base - 0.28)
            drawing.via(2, spine, base - 0.28, pads=(0.39, 0.29))
            drawing.spine_y[tap].append(base - 0.28)
            contacts = [x + 0.5 + 1.1 * k for k in range(11)]
            drawing.track(node, base + 0.78, contacts, pins=contacts)

    # ports climb to the capacitors through the central channel
    top = y + 3 * row_pitch + 4.5
    ptap(drawing, devices["ptap_strip"], middle - 5.0, top + 0.3)
    for net, jog in (("ip", top + 1.5), ("in", top + 2.3), ("qp", top + 1.5), ("qn", top + 2.3)):
        drawing.track(net, jog, [drawing.spine_x[net + "_cap"]])
        drawing.track(net + "_cap", jog, [drawing.spine_x[net]])

    # main capacitors, 2x2 with a dummy row above and below
    size = 11.5
    cap_pitch = 15.0
    columns = (middle - 2.6 - size - 0.6, middle + 2.6 + 0.6)
    y0 = top + 4.0
    main = {"c1": ("a1", "qp_cap"), "c2": ("a2", "in_cap"), "c3": ("a3", "qn_cap"),
            "c4": ("a4", "ip_cap")}
    grid = [["dummy", "dummy"], ["c1", "c2"], ["c3", "c4"], ["dummy", "dummy"]]
    for row_index, row in enumerate(grid):
        for column, name in enumerate(row):
            x = columns[column]
            base = y0 + 0.6 + row_index * cap_pitch
            outer = -1 if column == 0 else 1
            if name == "dummy":
                dummy_cap(drawing, devices["cmim_main"], x, base, size, outer)
                continue
            drawing.place(devices["cmim_main"], x, base)
            top_net, bottom_net = main[name]
            cap_stacks(drawing, x, base + size / 2, top_net, bottom_net, outer, -outer, size,
                       top_y=base + size / 2 + 3.0, bottom_y=base + size / 2 - outer)
    cap_top = y0 + 4 * cap_pitch

    # bypass capacitors above the array, top plates out, bottom plates to the central channel
    small = 2.58
    for name, (top_net, bottom_net), side, row_index in (
            ("cb1", ("a1", "ip_cap"), -1, 0), ("cb2", ("a2", "qp_cap"), 1, 0),
            ("cb3", ("a3", "in_cap"), -1, 1), ("cb4", ("a4", "qn_cap"), 1, 1)):
        x = middle - 5.575 - small / 2 if side < 0 else middle + 5.575 - small / 2
        base = cap_top + 1.5 + row_index * 6.0
        drawing.place(devices["cmim_bypass"], x, base)
        cap_stacks(drawing, x, base + small / 2, top_net, bottom_net, side, -side, small,
                   top_y=base + small / 2, bottom_y=base + small / 2 - 1.0)

    # gate decoupling on top
    gate_size = 6.0
    x = middle - gate_size / 2
    base = cap_top + 14.0
    drawing.place(devices["cmim_gate"], x, base)
    cap_stacks(drawing, x, base + gate_size / 2, "gate", "vss", -1, 1, gate_size,
               top_y=base + gate_size / 2 + 1.0, bottom_y=base + gate_size / 2 - 1.0)

    # centre bias resistors outside the spines
    for net, link, x in (("ifp", "centre", middle - 36.0), ("ifn", "centre_right", middle + 36.0)):
        base = 16.0
        drawing.place(devices["rppd_centre"], x - 0.25, base)
        drawing.track(net, base - 0.28, [x], pins=[x])
        drawing.track(link, base + 38.28, [x], pins=[x])

    ports = ["ip", "in", "qp", "qn", "ifp", "ifn", "gate", "type2", "type2_b", "vss", "vdd"]
    drawing.finish({net: min(drawing.spine_y[net]) for net in ports})
    return drawing.cell


def draw_mux(library, devices):
    fingers = 8
    width = 0.3 + 0.51 * fingers
    left = ["vss", "mux_i", "in", "ip"]
    right = ["mux_q", "qn", "qp"]
    centre = ["det_p", "dum_p", "dum_n", "det_n"]
    pitch = 1.2
    x_left = 0.5 + pitch * len(left) + 1.0
    x_centre = x_left + width + 1.2
    x_right = x_centre + pitch * len(centre) + 0.8
    spines = {net: 0.5 + pitch * k for k, net in enumerate(left)}
    spines.update({net: x_centre + 0.3 + pitch * k for k, net in enumerate(centre)})
    right_edge = x_right + width + 1.0 + pitch * len(right)
    spines.update({net: right_edge - pitch * k for k, net in enumerate(right)})
    drawing = Drawing(library, "mux", spines)

    # Each row holds one output, so the selected and the parked pair meet the same shapes.
    # The input of opposite polarity runs beside each output as an open stub, so that the
    # output couples to both phases of the pair that is not read and the two leaks cancel.
    opposite = {"ip": "in", "in": "ip", "qp": "qn", "qn": "qp"}
    rows = [("det_p", ("ip", "mux_i"), ("qp", "mux_q")),
            ("dum_p", ("ip", "mux_q"), ("qp", "mux_i")),
            ("dum_n", ("in", "mux_q"), ("qn", "mux_i")),
            ("det_n", ("in", "mux_i"), ("qn", "mux_q"))]
    y = 2.0
    ptap(drawing, devices["ptap_strip"], x_left, y - 1.5)
    for index, (output, (left_input, left_gate), (right_input, right_gate)) in enumerate(rows):
        base = y + index * 5.0
        gate_y = {"mux_i": base + 3.35, "mux_q": base + 3.9}
        outputs = []
        middle = (x_left + x_right + width) / 2
        for x, input_net, gate in ((x_left, left_input, left_gate), (x_right, right_input, right_gate)):
            tracks = {input_net: base + 0.25, output: base + 1.5}
            xs = mos(drawing, devices["nmos_mux"], x, base, fingers, 2.5, (input_net, output), tracks)
            drawing.track(input_net, base + 0.25, xs[0::2])
            end = middle - 0.3 if x < middle else middle + 0.3
            drawing.track(opposite[input_net], base + 2.0, [end])

            # Eight fingers couple each output to its own input more than the stub above can
            # balance, so a shorter stub below the output, over the device alone, joins it through
            # a Metal3 jog. Routed to the spine beside the input track, it coupled the pair's pins.
            outer, reach = (xs[0], xs[6]) if x < middle else (xs[-1], xs[-7])
            drawing.rect(METAL[2], outer, base + 1.0 - TRACK / 2, reach, base + 1.0 + TRACK / 2)
            drawing.via(2, outer, base + 1.0)
            drawing.via(2, outer, base + 2.0)
            drawing.rect(METAL[3], outer - TRACK / 2, base + 1.0, outer + TRACK / 2, base + 2.0)
            outputs.extend(xs[1::2])
            connector = x + width / 2
            drawing.rect(METAL[1], connector - 0.13, base + 2.72, connector + 0.13, gate_y[gate] + 0.15)
            drawing.track(gate, gate_y[gate], [connector], pins=[connector])
        drawing.track(output, base + 1.5, outputs)
    drawing.finish({net: max(ys) - 0.3 for net, ys in drawing.spine_y.items()})
    return drawing.cell


def main():
    generate_pcells()
    library = gdstk.Library("elliq_core", unit=1e-6, precision=1e-9)
    devices = load_pcells(library)
    for name, draw in (("filter", draw_filter), ("mux", draw_mux)):
        cell = draw(library, devices)
        out = gdstk.Library(name, unit=1e-6, precision=1e-9)
        for dependency in [cell] + cell.dependencies(True):
            out.add(dependency)
        out.write_gds(str(BUILD / f"{name}.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
