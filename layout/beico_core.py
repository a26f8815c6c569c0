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
RING_GAP = 0.8
BAND_GAP = 0.4
WELL_GAP = 1.0
GRID = 0.005
CENTROID_TOLERANCE = 0.005

# Rows between two substrate ties span at most this height, so every N+ area lies within 18 um
# of a tie (LU.b allows 20 um).
TIE_SPAN = 36.0

# input pair, ABBA BAAB
PAIR = ["XPO1", "XPD1", "XPD2", "XPO2", "XPD3", "XPO3", "XPO4", "XPD4"]
CASCODE_FINGERS = 8
LOWER_FINGERS = 5

# matched groups whose two sides must share one centroid
MATCHED = [
    (["XPO1", "XPO2", "XPO3", "XPO4"], ["XPD1", "XPD2", "XPD3", "XPD4"]),
    (["XMNO"], ["XMND"]),
    (["XMCO"], ["XMCD"]),
]

# Trunk columns from the rings outward. Nets in one column take separate heights: the pair's
# nets above, the mirror's below. VSSQ comes first to keep the trunks off the rings. FB has VSSQ
# on one side and nothing at its height on the other. X and XD have a column between them and a
# quiet net (VSSQ, NCAS) on their other sides.
TRUNKS = [["VSSQ"], ["FB", "X"], ["TAIL"], ["VREF", "XD"], ["NCAS"], ["G"], ["NBIAS"], ["D"], ["DG"]]
TOP_PORTS = ["FB", "VREF", "VSSQ"]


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


def read_devices(paths=SPICE):
    return flatten(read_subcircuits(paths), "beico_core")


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
        self.top = list(top)
        # a net that a unit uses and the floorplan gives no track takes one below the others
        self.bottom = list(bottom)
        for unit in units:
            for net in unit.nets.values():
                if net not in self.top and net not in self.bottom:
                    self.bottom.append(net)
        self.shields = shields
        self.height_active = max(unit.finger for unit in units)
        self.below = 0.9 + TRACK_PITCH * (len(self.bottom) - 1) + PAD / 2 + 0.4
        self.above = self.height_active + 0.9 + TRACK_PITCH * (len(self.top) - 1) + PAD / 2 + 0.4
        self.width = sum(unit.slot for unit in units)
        self.kind = units[0].kind
        if any(unit.kind != self.kind for unit in units):
            raise ValueError(f"row {self.name} mixes PMOS and NMOS")

    def tracks(self, base):
        top = base + self.height_active
        return ([(net, top + 0.9 + TRACK_PITCH * index) for index, net in enumerate(self.top)]
                + [(net, base - 0.9 - TRACK_PITCH * index) for index, net in enumerate(self.bottom)])

    def track_y(self, base, net):
        # a net with two tracks, such as a shield, joins its units on the one nearest them
        return next(y for name, y in self.tracks(base) if name == net)

    def draw(self, canvas, left, base, pins):
        x = left
        for unit in self.units:
            ends = unit.draw(canvas, x, base)
            for terminal, (rx, ry) in ends.items():
                net = unit.nets[terminal]
                ty = self.track_y(base, net)
                canvas.box("Metal3", rx - PAD / 2, min(ry, ty) - PAD / 2, rx + PAD / 2, max(ry, ty) + PAD / 2)
                canvas.via(rx, ty, 2, 3)
                pins.setdefault((net, ty), []).append(rx)
            x += unit.slot
        if self.kind == "pmos":
            canvas.box("pSD", left + 0.2, base - 0.3, left + self.width - 0.2, base + self.height_active + 0.3)


# Floorplan

def interleave(first, second, pieces, per_row):
    names = []
    for index in range(2 * pieces):
        row, place = divmod(index, per_row)
        lead = place % 4 in (0, 3)
        names.append(first if lead == (row % 2 == 0) else second)
    return [names[start:start + per_row] for start in range(0, len(names), per_row)]


def unit_of(devices, name, fingers=None):
    device = devices[name]
    drain, gate, source = device["nets"][:3]
    finger = device["w"] / device["ng"]
    kind = "pmos" if device["model"] == "sg13_lv_pmos" else "nmos"
    return Unit(kind, finger, device["l"], fingers or device["ng"], source, drain, gate, name)


def dummy_of(unit, rail, fingers=None):
    return Unit(unit.kind, unit.finger, unit.length, fingers or unit.fingers, rail, rail, rail,
                unit.name + "_dummy")


def check_devices(devices):
    expected = ["XMT", "XMF", "XMFN", "XMNB", "XMB", "XDEC", "XCC", "XMND", "XMNO", "XMCD", "XMCO",
                "XMSD", "XMSO", "XRLS", "XCLS"]
    expected += [f"XP{side}{index}" for side in "OD" for index in range(1, 5)]
    missing = sorted(set(expected) - set(devices))
    extra = sorted(set(devices) - set(expected))
    if missing or extra:
        raise ValueError(f"netlist devices differ from the floorplan: missing {missing}, extra {extra}")
    for name, device in devices.items():
        if device["model"] == "sg13_lv_pmos" and device["nets"][3] != "VDD":
            raise ValueError(f"{name}: PMOS body must be VDD, the pair's n-well")
        if device["model"] in ("sg13_lv_nmos", "rppd") and device["nets"][-1] != "VSS":
            raise ValueError(f"{name}: the body must be VSS, the substrate")
        if device["model"] in ("sg13_lv_pmos", "sg13_lv_nmos") and device["ng"] < 1:
            raise ValueError(f"{name}: ng must be at least 1")
    if devices["XRLS"]["model"] != "rppd" or devices["XCLS"]["model"] != "cap_cmim":
        raise ValueError("XRLS must be an rppd and XCLS a cap_cmim")


def matched_units(devices, first, second, fingers):
    for name in (first, second):
        if devices[name]["ng"] % fingers:
            raise ValueError(f"{name}: {devices[name]['ng']} fingers do not split into units of {fingers}")
    if devices[first]["ng"] != devices[second]["ng"] or devices[first]["w"] != devices[second]["w"]:
        raise ValueError(f"{first} and {second} must match to be interleaved")
    return interleave(first, second, devices[first]["ng"] // fingers, 4)


def build_rows(devices):
    rows = []

    # Shield FB with a VSSQ track on each side, one empty track away to keep its capacitance low,
    # and give D and G alike tracks either side of TAIL.
    units = [unit_of(devices, name) for name in PAIR]
    units = [dummy_of(units[0], "VDD")] + units + [dummy_of(units[0], "VDD")]
    rows.append(Row("pair", units, top=["VSSQ", None, "FB", None, "VSSQ", "VREF"],
                    bottom=["G", "TAIL", "D", "VDD"], shields=["VSSQ"]))

    # Keep the 16 um finger of beico_ref's unit in every copy of PB: folded into two 8 um fingers,
    # XMFN alone cost 2.2 dB of ground rejection at ff_hot and XMT 1.3 dB. Split the tail in two
    # around the feeds, so that all three share a centre.
    half = devices["XMT"]["ng"] // 2
    units = [unit_of(devices, "XMT", half), unit_of(devices, "XMF"), unit_of(devices, "XMFN"),
             unit_of(devices, "XMT", half)]
    units = [dummy_of(units[1], "VDD")] + units + [dummy_of(units[1], "VDD")]
    rows.append(Row("bias", units, top=["PB"], bottom=["VDD", "TAIL", "NCAS", "NBIAS"]))

    # level-shift sinks either side of their diode, then the NCAS diode between dummies of its own
    sinks = [unit_of(devices, name) for name in ("XMSD", "XMNB", "XMSO")]
    diode = unit_of(devices, "XMB")
    units = [dummy_of(sinks[0], "VSS")] + sinks + [dummy_of(sinks[0], "VSS")]
    units += [dummy_of(diode, "VSS"), diode, dummy_of(diode, "VSS")]
    rows.append(Row("sinks", units, top=["NBIAS"], bottom=["G", "VSS", "DG", "VSSQ", "NCAS"]))

    # Interleave the cascodes and the lower mirror DOOD over ODDO. Swap XD and X from row to
    # row, so that each meets the next row's tracks as often as the other.
    for index, names in enumerate(matched_units(devices, "XMCD", "XMCO", CASCODE_FINGERS)):
        units = [unit_of(devices, name, CASCODE_FINGERS) for name in names]
        units = [dummy_of(units[0], "VSS", 2)] + units + [dummy_of(units[0], "VSS", 2)]
        sources = ["XD", "VSS", "X"] if index % 2 == 0 else ["X", "VSS", "XD"]
        rows.append(Row(f"cascode{index + 1}", units, top=["D", "NCAS", "G"], bottom=sources))
    for index, names in enumerate(matched_units(devices, "XMND", "XMNO", LOWER_FINGERS)):
        units = [unit_of(devices, name, LOWER_FINGERS) for name in names]
        units = [dummy_of(units[0], "VSS", 2)] + units + [dummy_of(units[0], "VSS", 2)]
        drains = ["XD", "VSS", "X"] if index % 2 == 0 else ["X", "VSS", "XD"]
        rows.append(Row(f"lower{index + 1}", units, top=["DG"], bottom=drains))
    return rows


class Floorplan:
    def __init__(self, rows):
        pmos = [row for row in rows if row.kind == "pmos"]
        nmos = [row for row in rows if row.kind == "nmos"]
        if not pmos or not nmos or rows != pmos + nmos:
            raise ValueError("the floorplan needs PMOS rows above NMOS rows")
        self.rows = rows

        # rows share their right edge, where the trunks run
        pmos_width = max(row.width for row in pmos)
        nmos_width = max(row.width for row in nmos)
        self.rows_right = max(pmos_width, nmos_width) + RING_GAP + 1.0 + 0.4
        self.ntap_left = self.rows_right - pmos_width - RING_GAP - 1.0
        self.ptap_left = self.rows_right - nmos_width - RING_GAP - 0.78
        self.ring_right = self.rows_right + RING_GAP + 1.0
        self.rails = {"VDD": (self.ntap_left + 0.5, self.ring_right - 0.5),
                      "VSS": (self.ptap_left + 0.39, self.ring_right - 0.39)}

        # stack the rows from VDD down
        self.nwell_top = 0.0
        self.ntap_top = self.nwell_top - 0.5
        cursor = self.ntap_top - 1.0 - BAND_GAP
        self.places = []
        self.ladders = []
        since_tie = 0.0
        for row in rows:
            if row is nmos[0]:
                self.ntap_bottom = cursor - BAND_GAP - 1.0
                self.nwell_bottom = self.ntap_bottom - 0.5
                self.ptap_top = self.nwell_bottom - WELL_GAP
                cursor = self.ptap_top - 0.78 - BAND_GAP

            # add a substrate tie across the rows to keep every N+ area near one (LU.b)
            if row.kind == "nmos":
                if since_tie + row.above + row.below > TIE_SPAN:
                    self.ladders.append(snap(cursor - 0.6 - 0.78))
                    cursor -= 0.6 + 0.78 + 0.6
                    since_tie = 0.0
                since_tie += row.above + row.below
            base = snap(cursor - row.above)
            self.places.append((row, self.rows_right - row.width, base))
            cursor = base - row.below
        self.ptap_bottom = cursor - BAND_GAP - 0.78

    def placements(self):
        """Each unit as (name, fingers, left, right, finger centre height)."""
        placed = []
        for row, left, base in self.places:
            x = left
            for unit in row.units:
                placed.append((unit.name, unit.fingers, x, x + unit.slot, base + unit.finger / 2))
                x += unit.slot
        return placed


# Matching checks

def check_matched(placed, first, second):
    sides = []
    for names in (first, second):
        units = [(fingers, (left + right) / 2, y, left, right)
                 for name, fingers, left, right, y in placed if name in names]
        count = sum(fingers for fingers, *_ in units)
        if not count:
            raise ValueError(f"{' '.join(names)}: no unit drawn")
        x = sum(fingers * centre for fingers, centre, *_ in units) / count
        y = sum(fingers * height for fingers, _, height, *_ in units) / count
        sides.append((count, x, y, units))
    (count_a, xa, ya, units_a), (count_b, xb, yb, units_b) = sides
    label = f"{'/'.join(first)} against {'/'.join(second)}"
    if count_a != count_b:
        raise ValueError(f"{label}: {count_a} and {count_b} fingers drawn")
    if abs(xa - xb) > CENTROID_TOLERANCE or abs(ya - yb) > CENTROID_TOLERANCE:
        raise ValueError(f"{label}: centroids differ by {xa - xb:.3f} um in x and {ya - yb:.3f} um in y")

    # refuse an interleave that leans to one side of the span it covers
    span = [edge for *_, left, right in units_a + units_b for edge in (left, right)]
    middle = (min(span) + max(span)) / 2
    if abs(xa - middle) > CENTROID_TOLERANCE:
        raise ValueError(f"{label}: the common centroid lies {xa - middle:.3f} um off the middle of its span")
    return xa, ya


def check_floorplan(plan, devices):
    placed = plan.placements()

    # check every transistor is drawn whole
    widths = {}
    for row in plan.rows:
        for unit in row.units:
            if unit.name not in devices:
                continue
            if abs(unit.length - devices[unit.name]["l"]) > 1e-6:
                raise ValueError(f"{unit.name}: drawn length {unit.length:.3f} um, "
                                 f"netlist {devices[unit.name]['l']:.3f} um")
            widths[unit.name] = widths.get(unit.name, 0.0) + unit.finger * unit.fingers
    for name, device in devices.items():
        if device["model"].startswith("sg13_lv_") and abs(widths.get(name, 0.0) - device["w"]) > 1e-6:
            raise ValueError(f"{name}: {widths.get(name, 0.0):.2f} um drawn of {device['w']:.2f} um")

    for first, second in MATCHED:
        x, y = check_matched(placed, first, second)
        print(f"matched {'/'.join(first)} and {'/'.join(second)}: common centroid at ({x:.3f}, {y:.3f}) um")


# Wiring

def run_tracks(canvas, plan, pins, trunk_x, reach):
    for row, left, base in plan.places:
        rail = "VDD" if row.kind == "pmos" else "VSS"
        for net, y in row.tracks(base):
            xs = list(pins.get((net, y), []))
            if net in row.shields:
                xs.append(left)

            # leave out spare slots and tracks that no unit uses
            if not xs:
                continue
            if net == rail:
                tie_to_ring(canvas, plan.rails[rail], left + row.width / 2, xs, y)
                continue
            if net in trunk_x:
                xs.append(trunk_x[net])
                canvas.via(trunk_x[net], y, 2, 3)
                reach.setdefault(net, []).append(y)
            elif net == "PB":
                xs.append(plan.ntap_left - 1.0)
                canvas.label("Metal2", plan.ntap_left - 1.0, y, "PB")
            else:
                raise RuntimeError(f"row {row.name}: net {net} has no trunk, rail or port")
            canvas.box("Metal2", min(xs) - PAD / 2, y - PAD / 2, max(xs) + PAD / 2, y + PAD / 2)


def tie_to_ring(canvas, rails, middle, xs, y):
    # tie each half of a rail track to its own side of the ring, so no rail runs the whole row
    for side, rail_x in (([x for x in xs if x < middle], rails[0]), ([x for x in xs if x >= middle], rails[1])):
        if side:
            canvas.via(rail_x, y, 1, 2)
            canvas.box("Metal2", min(side + [rail_x]) - PAD / 2, y - PAD / 2, max(side + [rail_x]) + PAD / 2,
                       y + PAD / 2)


def draw_trunks(canvas, trunk_x, reach):
    for column in TRUNKS:
        spans = []
        for net in column:
            if not reach.get(net):
                raise RuntimeError(f"net {net} has a trunk but nothing reaches it")
            low, high = min(reach[net]), max(reach[net])
            x = trunk_x[net]
            canvas.box("Metal3", x - PAD / 2, low - PAD / 2, x + PAD / 2, high + PAD / 2)
            spans.append((low, high, net))

        # refuse two nets that meet in one column
        spans.sort()
        for (_, high, net), (low, _, other) in zip(spans, spans[1:]):
            if low - high < 1.0:
                raise RuntimeError(f"trunks {net} and {other} share a column and overlap")


# Rings, resistor and capacitors

def draw_rings(canvas, plan):
    # n-well with its ring of ties
    canvas.box("NWell", plan.ntap_left - 0.5, plan.nwell_top, plan.ring_right + 0.5, plan.nwell_bottom)
    ring(canvas, "ntap1", plan.ntap_left, plan.ntap_bottom, plan.ring_right, plan.ntap_top, 1.0)
    canvas.label("Metal1", (plan.ntap_left + plan.ring_right) / 2, plan.ntap_top - 0.5, "VDD")

    # substrate ring with its ladders
    ring(canvas, "ptap1", plan.ptap_left, plan.ptap_bottom, plan.ring_right, plan.ptap_top, 0.78)
    for y in plan.ladders:
        tie_strip(canvas, "ptap1", plan.ptap_left, plan.ring_right, y, 0.78)
    canvas.label("Metal1", (plan.ptap_left + plan.ring_right) / 2, plan.ptap_bottom + 0.39, "VSS")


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


def draw_resistor(canvas, resistor, left, top, trunk_x, reach):
    # Draw it straight, because a bent rppd extracts longer than its PCell's l.
    width, length = resistor["w"], resistor["l"]
    bottom = top - 0.28 - length
    canvas.place("rppd", {"w": um(width), "l": um(length), "b": 0}, left, bottom)

    # join the first net at the top contact and the second at the bottom one
    x = left + width / 2
    for net, y in zip(resistor["nets"][:2], (bottom + length + 0.28, bottom - 0.28)):
        canvas.via(x, y, 1, 2)
        canvas.via(trunk_x[net], y, 2, 3)
        canvas.box("Metal2", trunk_x[net] - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        reach.setdefault(net, []).append(y)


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


def main():
    devices = read_devices()
    check_devices(devices)
    plan = Floorplan(build_rows(devices))
    check_floorplan(plan, devices)

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("beico_core")
    canvas = Canvas(layout, top)

    trunk_x = {net: plan.ring_right + 0.7 + index * TRUNK_PITCH
               for index, column in enumerate(TRUNKS) for net in column}
    columns_right = plan.ring_right + 0.7 + (len(TRUNKS) - 1) * TRUNK_PITCH
    reach = {}

    # draw the rows and run their tracks out
    pins = {}
    for row, left, base in plan.places:
        row.draw(canvas, left, base, pins)
    run_tracks(canvas, plan, pins, trunk_x, reach)
    draw_rings(canvas, plan)

    # level-shift resistor beside the last trunk, the length of the core
    resistor = devices["XRLS"]
    resistor_left = columns_right + 0.8
    draw_resistor(canvas, resistor, resistor_left, plan.nwell_top - 1.3, trunk_x, reach)

    # capacitors beside the resistor, Cc lowest to keep X short
    caps_left = resistor_left + resistor["w"] + 1.6
    cursor = plan.nwell_top
    for name in ("XDEC", "XCLS", "XCC"):
        cap = devices[name]
        bottom = cursor - 0.6 - cap["l"]
        draw_cap(canvas, cap, caps_left, bottom, trunk_x, reach)
        cursor = bottom - 0.6 - 1.0
        if name == "XCC":
            canvas.label("Metal5", caps_left + cap["w"] / 2, bottom - 0.3, cap["nets"][1])

    # bring FB, VREF and VSSQ out side by side at the top edge, the side for the divider
    for net in TOP_PORTS:
        if net not in reach:
            raise RuntimeError(f"port {net} reaches no device")
        reach[net].append(plan.nwell_top - PAD / 2)

    # draw the trunks and label the ports on them
    draw_trunks(canvas, trunk_x, reach)
    for net in TOP_PORTS + ["G"]:
        canvas.label("Metal3", trunk_x[net], max(reach[net]), net)

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    box = top.dbbox()
    print(f"wrote {GDS}, {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    save_picture()


# doc/beico_core.png is generated here and committed with this script
def save_picture():
    view = pya.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 640, 720)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
