# beico_core layout

import os
import re

import pya

SPICE = ["spice/beico_core.spice", "spice/beico_bias.spice", "spice/beico_stage1.spice"]
GDS = "build/gds/beico_core.gds"
PNG = "doc/beico_core.png"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

PAD = 0.29
CUT = 0.19
TRACK_PITCH = 0.6
TRUNK_PITCH = 0.8
UNIT_GAP = 0.8
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


# Netlist

def si_to_um(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnumk]?)", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0) * 1e6


def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        lines = []
        with open(path) as handle:
            for raw in handle:
                line = raw.split("$")[0].split(";")[0].rstrip()
                if not line.strip() or line.lstrip().startswith("*"):
                    continue
                if line.lstrip().startswith("+"):
                    lines[-1] += " " + line.lstrip()[1:]
                else:
                    lines.append(line.strip())
        current = None
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = {"ports": words[2:], "instances": []}
                subcircuits[words[1]] = current
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                current["instances"].append((words[0].upper(), nodes[:-1], nodes[-1], params))
    return subcircuits


def flatten(subcircuits, name, nets=None, devices=None):
    cell = subcircuits[name]
    nets = nets or {port: port for port in cell["ports"]}
    devices = {} if devices is None else devices
    for instance, nodes, model, params in cell["instances"]:
        mapped = [nets.get(node, node) for node in nodes]
        if model in subcircuits:
            flatten(subcircuits, model, dict(zip(subcircuits[model]["ports"], mapped)), devices)
            continue
        if instance in devices:
            raise ValueError(f"device name {instance} appears twice in the netlists")
        if params.get("m", "1") != "1":
            raise ValueError(f"{instance}: m is not drawn, repeat the instance instead")
        devices[instance] = {"model": model, "nets": mapped,
                             **{key: si_to_um(value) for key, value in params.items() if key in ("w", "l")},
                             "ng": int(params.get("ng", "1"))}
    return devices


# Drawing primitives

class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(
            pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, bottom, top):
        for level in range(bottom, top + 1):
            if bottom < level < top:
                # widen the pads that nothing else joins, to meet the minimum metal area
                self.box(METALS[level - 1], x - 0.26, y - PAD / 2, x + 0.26, y + PAD / 2)
            else:
                self.square(METALS[level - 1], x, y, PAD)
            if level < top:
                self.square(CUTS[level - 1], x, y, CUT)

    def label(self, metal, x, y, text):
        number = LAYERS[metal][0]
        for purpose in (2, 25):
            layer = self.layout.layer(number, purpose)
            if purpose == 2:
                self.cell.shapes(layer).insert(pya.DBox(snap(x - PAD / 2), snap(y - PAD / 2),
                                                        snap(x + PAD / 2), snap(y + PAD / 2)))
            self.cell.shapes(layer).insert(pya.DText(text, snap(x), snap(y)))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            variant = self.layout.create_cell(name, "SG13_dev", params)
            if variant is None:
                raise RuntimeError(f"PCell {name} not found in SG13_dev")
            self.pcells[key] = variant
        return self.pcells[key]

    def place(self, name, params, x, y, rotation=0):
        variant = self.pcell(name, params)
        self.cell.insert(pya.DCellInstArray(variant.cell_index(),
                                            pya.DCplxTrans(1.0, rotation, False, snap(x), snap(y))))
        return variant


def um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


# Transistor units

class Unit:
    def __init__(self, kind, finger, length, fingers, source, drain, gate, name):
        # the drain bar needs 0.35 um between the source and gate pads, and the PCell needs 10 nm steps
        if finger < 0.35 or abs(finger / 0.01 - round(finger / 0.01)) > 1e-6:
            raise ValueError(f"{name}: finger width {finger:.4f} um is not drawable (0.35 um or more, 10 nm steps)")
        if abs(length / GRID - round(length / GRID)) > 1e-6:
            raise ValueError(f"{name}: length {length:.4f} um is off the 5 nm grid")
        self.kind = kind
        self.finger = finger
        self.length = length
        self.fingers = fingers
        self.nets = {"S": source, "D": drain, "G": gate}
        self.name = name
        self.pitch = length + 0.38
        self.width = fingers * self.pitch + 0.3
        self.slot = snap(max(self.width + UNIT_GAP, 1.9))

    def strips(self, kind):
        first = 0 if kind == "S" else 1
        return [0.15 + index * self.pitch for index in range(first, self.fingers + 1, 2)]

    def gates(self):
        return [0.34 + self.length / 2 + index * self.pitch for index in range(self.fingers)]

    def draw(self, canvas, left, base):
        x0 = left + snap((self.slot - self.width) / 2)
        canvas.place(self.kind, {"w": um(self.finger * self.fingers), "l": um(self.length),
                                 "ng": self.fingers}, x0, base)
        riser = {"S": left + 0.3, "G": left + self.slot - 0.3}
        riser["D"] = snap((riser["S"] + riser["G"]) / 2)
        top = base + self.finger

        # tie the sources below the active area
        sources = [x0 + x for x in self.strips("S")]
        for x in sources:
            canvas.box("Metal1", x - 0.08, base - 0.185, x + 0.08, base)
        xs = sources + [riser["S"]]
        canvas.box("Metal1", min(xs) - PAD / 2, base - 0.475, max(xs) + PAD / 2, base - 0.185)
        canvas.via(riser["S"], base - 0.33, 1, 3)

        # tie the drains on Metal2 across the middle
        middle = base + snap(self.finger / 2)
        drains = [x0 + x for x in self.strips("D")]
        for x in drains:
            canvas.via(x, middle, 1, 2)
        xs = drains + [riser["D"]]
        reach = max(PAD / 2, 0.26 - (max(xs) - min(xs)) / 2)
        canvas.box("Metal2", min(xs) - reach, middle - PAD / 2, max(xs) + reach, middle + PAD / 2)
        canvas.via(riser["D"], middle, 2, 3)

        # contact each gate on a poly head and join the heads on Metal1
        gates = [x0 + x for x in self.gates()]
        reach = max(self.length / 2, 0.15)
        for x in gates:
            canvas.box("GatPoly", x - reach, top + 0.18, x + reach, top + 0.48)
            canvas.square("Cont", x, top + 0.33, 0.16)
        xs = [gates[0] - 0.13, gates[-1] + 0.13, riser["G"] - PAD / 2, riser["G"] + PAD / 2]
        canvas.box("Metal1", min(xs), top + 0.185, max(xs), top + 0.475)
        canvas.via(riser["G"], top + 0.33, 1, 3)

        ends = {"S": base - 0.33, "D": middle, "G": top + 0.33}
        return {terminal: (riser[terminal], ends[terminal]) for terminal in ends}


class Row:
    def __init__(self, name, units, top, bottom, shields=()):
        self.name = name
        self.units = units
        self.top = top
        # a net that a unit uses and the floorplan gives no track takes one below the others
        self.bottom = list(bottom)
        for unit in units:
            for net in unit.nets.values():
                if net not in top and net not in self.bottom:
                    self.bottom.append(net)
        self.shields = shields
        self.height_active = max(unit.finger for unit in units)
        self.below = 0.9 + TRACK_PITCH * (len(self.bottom) - 1) + PAD / 2 + 0.4
        self.above = self.height_active + 0.9 + TRACK_PITCH * (len(top) - 1) + PAD / 2 + 0.4
        self.width = sum(unit.slot for unit in units)
        self.kind = units[0].kind

    def track_y(self, base, net):
        if net in self.top:
            return base + self.height_active + 0.9 + TRACK_PITCH * self.top.index(net)
        return base - 0.9 - TRACK_PITCH * self.bottom.index(net)

    def draw(self, canvas, left, base, pins):
        x = left
        for unit in self.units:
            ends = unit.draw(canvas, x, base)
            for terminal, (rx, ry) in ends.items():
                net = unit.nets[terminal]
                ty = self.track_y(base, net)
                canvas.box("Metal3", rx - PAD / 2, min(ry, ty) - PAD / 2, rx + PAD / 2, max(ry, ty) + PAD / 2)
                canvas.via(rx, ty, 2, 3)
                pins.setdefault(net, []).append((rx, ty))
            x += unit.slot
        if self.kind == "pmos":
            canvas.box("pSD", left + 0.2, base - 0.3, left + self.width - 0.2, base + self.height_active + 0.3)


# Floorplan

def interleave(first, second, count):
    pattern = []
    for index in range(2 * count):
        pattern.append(first if index % 4 in (0, 3) else second)
    return pattern


def unit_of(devices, name, fingers=None):
    device = devices[name]
    drain, gate, source = device["nets"][:3]
    finger = device["w"] / device["ng"]
    kind = "pmos" if device["model"] == "sg13_lv_pmos" else "nmos"
    return Unit(kind, finger, device["l"], fingers or device["ng"], source, drain, gate, name)


def dummy_of(unit, rail):
    return Unit(unit.kind, unit.finger, unit.length, unit.fingers, rail, rail, rail, unit.name + "_dummy")


def cascode_split(fingers):
    for pieces in (8, 6, 4, 10, 12, 3, 5, 2):
        if fingers % pieces == 0:
            return pieces
    return 1


def check_devices(devices):
    expected = ["XMT", "XMF", "XMB", "XDEC", "XCC", "XMND", "XMNO", "XMCD", "XMCO"]
    expected += [f"XP{side}{index}" for side in "OD" for index in range(1, 5)]
    missing = sorted(set(expected) - set(devices))
    extra = sorted(set(devices) - set(expected))
    if missing or extra:
        raise ValueError(f"netlist devices differ from the floorplan: missing {missing}, extra {extra}")
    for name, device in devices.items():
        if device["model"] == "sg13_lv_pmos" and device["nets"][3] != "VDD":
            raise ValueError(f"{name}: PMOS body must be VDD, the pair's n-well")
        if device["model"] == "sg13_lv_nmos" and device["nets"][3] != "VSS":
            raise ValueError(f"{name}: NMOS body must be VSS, the substrate")
        if device["model"] in ("sg13_lv_pmos", "sg13_lv_nmos") and device["ng"] < 1:
            raise ValueError(f"{name}: ng must be at least 1")


def build_rows(devices):
    tail = unit_of(devices, "XMT")
    feed = unit_of(devices, "XMF")
    rows = [Row("bias", [tail, feed], top=["PB"], bottom=["VDD", "TAIL", "NCAS"])]

    # input pair, ABBA over BAAB with end dummies
    arrangement = [["XPO1", "XPD1", "XPD2", "XPO2"], ["XPD3", "XPO3", "XPO4", "XPD4"]]
    for index, names in enumerate(arrangement):
        units = [unit_of(devices, name) for name in names]
        units = [dummy_of(units[0], "VDD")] + units + [dummy_of(units[0], "VDD")]

        # keep FB nearest its gates with VDD between it and VREF, and give D and G alike tracks
        bottom = ["G", "TAIL", "D"] if index == 0 else ["D", "TAIL", "G"]
        rows.append(Row(f"pair{index + 1}", units, top=["FB", "VDD", "VREF"], bottom=bottom))

    # lower mirror, single fingers interleaved between dummies
    lower_d = devices["XMND"]
    lower_o = devices["XMNO"]
    if lower_d["ng"] != lower_o["ng"] or lower_d["w"] != lower_o["w"]:
        raise ValueError("XMND and XMNO must match to be interleaved")
    units = []
    for name in interleave("XMND", "XMNO", lower_d["ng"]):
        units.append(unit_of(devices, name, fingers=1))
    units = [dummy_of(units[0], "VSS")] + units + [dummy_of(units[0], "VSS")]
    rows.append(Row("mirror", units, top=["D"], bottom=["VSS", "XD", "VSSQ", "X"], shields=["VSSQ"]))

    # cascodes, interleaved in rows of four units
    cascode_d = devices["XMCD"]
    cascode_o = devices["XMCO"]
    if cascode_d["ng"] != cascode_o["ng"] or cascode_d["w"] != cascode_o["w"]:
        raise ValueError("XMCD and XMCO must match to be interleaved")
    pieces = cascode_split(cascode_d["ng"])
    fingers = cascode_d["ng"] // pieces
    chunks = [["XMCD", "XMCO", "XMCO", "XMCD"] if index % 2 == 0 else ["XMCO", "XMCD", "XMCD", "XMCO"]
              for index in range(pieces // 2)]
    if pieces % 2:
        chunks.append(["XMCD", "XMCO"])
    for index, names in enumerate(chunks):
        units = [unit_of(devices, name, fingers=fingers) for name in names]
        if index == len(chunks) - 1:
            units.append(unit_of(devices, "XMB"))
        rows.append(Row(f"cascode{index + 1}", units, top=["D", "NCAS", "G"], bottom=["XD", "VSSQ", "X"],
                        shields=["VSSQ"]))
    return rows


def main():
    devices = flatten(read_subcircuits(SPICE), "beico_core")
    check_devices(devices)
    rows = build_rows(devices)

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("beico_core")
    canvas = Canvas(layout, top)

    # rows share their right edge, where the trunks run
    pmos_width = max(row.width for row in rows if row.kind == "pmos")
    nmos_width = max(row.width for row in rows if row.kind == "nmos")
    rows_right = max(pmos_width, nmos_width) + 1.6 + 1.0 + 0.4
    ntap_left = rows_right - pmos_width - 1.6 - 1.0
    ptap_left = rows_right - nmos_width - 1.6 - 0.78
    ring_right = rows_right + 1.6 + 1.0
    trunk_nets = ["G", "TAIL", "D", "XD", "VREF", "FB", "VSSQ", "NCAS", "X"]
    trunk_x = {net: ring_right + 0.7 + index * TRUNK_PITCH for index, net in enumerate(trunk_nets)}
    caps_left = ring_right + 0.7 + len(trunk_nets) * TRUNK_PITCH + 2.0
    rails = {"VDD": ntap_left + 0.5, "VSS": ptap_left + 0.39}

    # stack the rows from VDD down
    pins = {}
    reach = {}
    nwell_top = 0.0
    ntap_top = nwell_top - 0.5
    cursor = ntap_top - 1.0 - 1.0
    places = []
    ladders = []
    for row in rows:
        if row.name == "mirror":
            ntap_bottom = cursor - 2.0
            nwell_bottom = ntap_bottom - 0.5
            ptap_top = nwell_bottom - 2.5
            cursor = ptap_top - 0.78 - 1.0
            since_tie = 0.0

        # add a substrate tie across the rows to keep every N+ area within 20 um of one (LU.b)
        if row.kind == "nmos":
            if since_tie + row.above + row.below > 30.0:
                ladders.append(snap(cursor - 0.6 - 0.78))
                cursor -= 0.6 + 0.78 + 0.6
                since_tie = 0.0
            since_tie += row.above + row.below
        base = snap(cursor - row.above)
        places.append((row, base))
        cursor = base - row.below
    ptap_bottom = cursor - 1.0 - 0.78

    for row, base in places:
        row.draw(canvas, rows_right - row.width, base, pins)

    # run each track out to its trunk or to its tie ring
    for row, base in places:
        for net in row.top + row.bottom:
            y = row.track_y(base, net)
            xs = [x for x, yy in pins.get(net, []) if abs(yy - y) < 1e-6]
            if net in row.shields:
                xs.append(rows_right - row.width)
            if net in trunk_x:
                xs.append(trunk_x[net])
                canvas.via(trunk_x[net], y, 2, 3)
                reach.setdefault(net, []).append(y)
            elif net in rails:
                xs.append(rails[net])
                canvas.via(rails[net], y, 1, 2)
            elif net == "PB":
                xs.append(ntap_left - 1.0)
                canvas.label("Metal2", ntap_left - 1.0, y, "PB")
            canvas.box("Metal2", min(xs) - PAD / 2, y - PAD / 2, max(xs) + PAD / 2, y + PAD / 2)

    # n-well with its ring of ties
    canvas.box("NWell", ntap_left - 0.5, nwell_top, ring_right + 0.5, nwell_bottom)
    ring(canvas, "ntap1", ntap_left, ntap_bottom, ring_right, ntap_top, 1.0)
    canvas.label("Metal1", (ntap_left + ring_right) / 2, ntap_top - 0.5, "VDD")

    # substrate ring
    ring(canvas, "ptap1", ptap_left, ptap_bottom, ring_right, ptap_top, 0.78)
    for y in ladders:
        tie_strip(canvas, "ptap1", ptap_left, ring_right, y, 0.78)
    canvas.label("Metal1", (ptap_left + ring_right) / 2, ptap_bottom + 0.39, "VSS")

    # capacitors beside the quiet trunks, Cc lowest to keep X short
    cap_cc = devices["XCC"]
    cap_dec = devices["XDEC"]
    cc_y = ptap_bottom + 0.6
    dec_y = cc_y + cap_cc["l"] + 0.6 + 3.0 + 0.6
    draw_cap(canvas, cap_cc, caps_left, cc_y, trunk_x, reach)
    draw_cap(canvas, cap_dec, caps_left, dec_y, trunk_x, reach)
    canvas.label("Metal5", caps_left + cap_cc["w"] / 2, cc_y - 0.3, "VOUT")

    # bring VSSQ up beside FB
    reach["VSSQ"].append(max(reach["FB"]))

    # draw the trunks and label the ports on them
    for net, x in trunk_x.items():
        if not reach.get(net):
            raise RuntimeError(f"net {net} has a trunk but nothing reaches it")
        canvas.box("Metal3", x - PAD / 2, min(reach[net]) - PAD / 2, x + PAD / 2, max(reach[net]) + PAD / 2)
    for net in ("G", "VREF", "FB", "VSSQ"):
        canvas.label("Metal3", trunk_x[net], max(reach[net]), net)

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    print(f"wrote {GDS}, {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
    save_picture()


def ring(canvas, tap, x1, y1, x2, y2, width):
    for x in (x1, x2 - width):
        canvas.place(tap, {"w": um(width), "l": um(y2 - y1)}, x, y1)
        canvas.box("Metal1", x, y1, x + width, y2)

    for y in (y1, y2 - width):
        tie_strip(canvas, tap, x1, x2, y, width)


def tie_strip(canvas, tap, x1, x2, y, width):
    # stop short of the side strips, whose contacts would merge with these at the corners
    inner = x2 - x1 - 2 * width - 0.6
    canvas.place(tap, {"w": um(width), "l": um(inner)}, x2 - width - 0.3, y, 90)
    canvas.box("Metal1", x1, y, x2, y + width)
    if tap == "ptap1":
        canvas.box("pSD", x1 - 0.03, y - 0.03, x2 + 0.03, y + width + 0.03)


def draw_cap(canvas, cap, left, bottom, trunk_x, reach):
    canvas.place("cmim", {"w": um(cap["w"]), "l": um(cap["l"])}, left, bottom)
    top_net, bottom_net = cap["nets"]

    # strap the top plate on TopMetal1 to its trunk
    y = bottom + cap["l"] / 2
    x = trunk_x[top_net]
    canvas.box("TopMetal1", x - 0.82, y - 0.82, left + 2.0, y + 0.82)
    canvas.square("TopVia1", x, y, 0.42)
    canvas.square("Metal5", x, y, 0.62)
    canvas.via(x, y, 3, 5)
    reach.setdefault(top_net, []).append(y)

    # strap the bottom plate on Metal5 where it has a trunk
    if bottom_net in trunk_x:
        x = trunk_x[bottom_net]
        y = bottom + 2.0
        canvas.box("Metal5", x - PAD / 2, y - 0.3, left, y + 0.3)
        canvas.via(x, y, 3, 5)
        reach.setdefault(bottom_net, []).append(y)


# doc/beico_core.png is generated here and committed with this script
def save_picture():
    view = pya.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 640, 720)
    print(f"wrote {PNG}")


main()
