#!/usr/bin/env python3
"""BEICO model fit from block responses."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from loop_gain import read_wrdata

# Terminals that the block testbench drives, in the order of its runs. The block testbench holds
# every block port of beico_cut at the operating point that the blocks give and drives one at a
# time: VSS, VDD, VREF, VSENSE (through the divider to FB), the core's G, the second stage's G,
# VOUT, and last an AC current into PB.
DRIVES = ("vss", "vdd", "vref", "vsense", "g_core", "g_stage2", "vout", "pb")

# Responses of each run: the currents that the sources push into the blocks at the held ports, and
# the block-terminal voltages FB and PB, which no source holds.
RESPONSES = ("i_g_core", "i_g_stage2", "i_vout", "i_vsense", "v_fb", "v_pb")

# DC records of the block testbench, by name
DC_RECORDS = ("vdd", "vref", "vout", "g", "fb", "pb", "i_vout", "i_load", "i_tail",
              "vout_high", "vout_low", "g_high")

FIT_BAND = (1e3, 3e8)
LARGEST_RMS = 0.1
LEAST_POINTS = 10


class FitError(Exception):
    pass


# model parameters: name, unit, starting value, and whether the fit moves it
# Conductances in S, capacitances in F, resistances in Ohm. A starting value is a typical figure of
# the circuit at 27 C; the fit moves every free parameter from there in log steps, with a weak pull
# back towards it for those that the block terminals leave loosely defined.
PARAMETERS = {
    # input pair and tail
    "gm1": 5.3e-4,       # transconductance of each pair side; core G current per volt of VREF
    "g_tail": 1e-4,      # tail transconductance from PB
    "c_tail": 3e-13,     # TAIL to VDD, the pair's n-well and the tail's drain
    "c_tail_pb": 1e-13,  # TAIL to PB, the tail's gate-to-drain capacitance
    "g_pair": 7e-6,      # output conductance of the pair's output side, G to TAIL
    "g_pair_d": 7e-6,    # output conductance of the pair's diode side, D to TAIL
    "c_gd_pair": 2e-14,  # gate-to-drain capacitance of each pair side, G and D to TAIL
    "c_in": 2e-13,       # gate-to-source capacitance of each pair side, FB and VREF to TAIL
    "c_well": 1e-13,     # drain junctions of each pair side to the n-well, G and D to VDD
    "gmb_p": 2e-4,       # body transconductance of each pair side, the n-well on VDD against TAIL
    # wide-swing mirror, both sides
    "gm_n": 1e-3,        # lower devices
    "g_o": 5e-6,         # lower devices' output conductance
    "c_d": 6e-14,        # diode node D to VSS
    "c_xd": 1.5e-13,     # diode-side cascode source to VSS
    # level shift from D to the lower devices' gates DG, and its sinks at DG and G
    "r_ls": 2.6e4,       # level-shift resistor, D to DG
    "c_ls": 5e-13,       # capacitor across it
    "c_dg": 5e-13,       # DG to VSS, the lower devices' gates
    "g_s": 1e-7,         # output conductance of each sink, DG and G to VSS
    "g_sf": 1e-6,        # each sink's current per volt of VDD - PB
    # output cascode, the current buffer of Cc
    "gm_c": 1.5e-3,      # cascode gate transconductance
    "gmb_c": 3e-4,       # cascode body transconductance, body on VSS
    "gds_c": 1e-4,       # cascode drain conductance
    "c_gd_c": 1e-13,     # cascodes' gate-to-drain capacitance, G and D to NCAS
    "c_x": 1.5e-13,      # X to VSS
    "c_g": 1e-13,        # core's share of G to VSS
    "cc": 1.1e-12,       # compensation capacitor, X to VOUT
    "c_cc_plate": 1e-13,  # Cc's bottom plate on VOUT to the substrate
    # cascode gate bias
    "g_b": 2.5e-4,       # NCAS diode, gate and drain conductance
    "gmb_b": 4e-5,       # NCAS diode body transconductance, body on VSS and source on VSSQ
    "c_n": 2e-12,        # NCAS to VSSQ, the decoupling capacitor and the cascodes' gates
    "c_gb": 2e-13,       # cascodes' gate-to-body capacitance, NCAS to VSS
    "g_f": 1e-4,         # NCAS bias current's transconductance from PB
    # second stage
    "gm2": 6.4e-3,       # M2
    "g_o2": 2e-5,        # cascoded M2's output conductance to VSS
    "g_load": 2e-5,      # PMOS load's output conductance to VDD
    "gm3": 6e-3,         # PMOS load's transconductance from PB
    "c_g2": 1e-13,       # M2 gate to VSS
    "r_z": 1.5e3,        # damping resistor
    "c_z": 1e-12,        # damping capacitor to VSS
    "c_gd2": 5e-15,      # G to VOUT through the cascoded M2
    "c_out": 5e-13,      # VOUT to VSS, the second stage's drains
    "c_out_vdd": 1e-13,  # VOUT to VDD, the load's drains to its n-well
    "c_gd3": 3e-13,      # VOUT to PB, the load's gate-to-drain capacitance
    # current reference
    "g_ref": 1e-4,       # PB's conductance to VDD, the reference's diode
    "g_ref_vss": 3e-6,   # current into PB per volt of VSS
    "g_pb_vss": 2e-6,    # PB to VSS, the reference's output conductance
    "c_pb": 1e-12,       # PB to VDD, the gates of every PMOS mirror
    "c_pb_vss": 5e-14,   # PB to VSS, its wire and the reference's drains
    # divider
    "r_top": 1e4,
    "r_bottom": 1e4,
    "c_top": 2.5e-13,    # speed-up capacitor, VSENSE to FB
    "c_fb": 5e-14,       # FB to VSS, the rppd bodies and the wire
    "c_sense": 5e-14,    # VSENSE to VSS
}

# parameters that one response sets alone, taken from it and held through the fit
# The divider's ratio sets VOUT's level, so it must be exact at DC rather than a compromise.
HELD = {"r_top", "r_bottom"}

# parameters whose sign the data decide
SIGNED = {"g_ref_vss", "g_f", "g_sf"}

# parameters held loosely by the data, pulled towards their starting value
# The diode-side devices and the mirror pole's split between gm_n and c_d appear at the terminals
# only as ratios, so a weak pull keeps them physical without moving the fit. The node capacitances
# that share a node with another (c_g with c_gd_c at G, c_x, c_well, c_n) drifted to the fit's
# lower bound at some corners or on the half-Cc circuit without it.
LOOSE = {"gm_n", "c_d", "c_xd", "g_o", "c_gd_pair", "c_in", "c_tail", "c_tail_pb", "g_tail",
         "g_f", "c_g2", "c_gd2", "c_cc_plate", "c_out", "c_fb", "c_sense", "gmb_b", "g_b", "gm_c",
         "gmb_c", "gds_c", "r_ls", "c_ls", "c_dg", "g_s", "g_sf", "c_gb", "c_out_vdd", "c_x", "c_well", "c_n",
         "c_gd_c", "c_g"}

# responses that the fit follows
# Left out are couplings that stay under 1 % of the port's own response across the band (the second
# stage's G from VDD, VREF, VSENSE and PB, VSENSE's current from VREF and from the core's G, PB from the
# second stage's G through the cascode bias of M2 and from VOUT) and VSS's
# pull on VSENSE through the divider's substrate capacitance, which the held VSENSE absorbs.
FITTED = {
    "vss": ("i_g_core", "i_g_stage2", "i_vout", "v_fb", "v_pb"),
    "vdd": ("i_g_core", "i_vout", "v_fb", "v_pb"),
    "vref": ("i_g_core", "i_vout", "v_fb", "v_pb"),
    "vsense": ("i_g_core", "i_vout", "i_vsense", "v_fb", "v_pb"),
    "g_core": ("i_g_core", "i_vout", "v_fb", "v_pb"),
    "g_stage2": ("i_g_stage2", "i_vout"),
    "vout": ("i_g_core", "i_vout", "v_fb", "v_pb"),
    "pb": ("i_g_core", "i_vout", "v_fb", "v_pb"),
}

# VSS's responses near 1 MHz, where the ground rejection is judged, count three times
GROUND_BAND = (3e5, 3e6)
GROUND_WEIGHT = 3.0
PRIOR_WEIGHT = 0.02

# bounds of the fit, by the parameter's kind; a parameter that ends within BOUND_MARGIN (in log) of
# a bound has not been found by the block responses, and the fit fails
BOUNDS = {"g": (1e-10, 1.0), "c": (1e-17, 1e-9), "r": (1.0, 1e8)}
SIGNED_BOUND = 1e-2
BOUND_MARGIN = 0.01


@dataclass
class Measurements:
    frequency: np.ndarray
    responses: dict      # (drive, response) -> complex array over frequency
    dc: dict             # DC record name -> value


# reading

def read_runs(folder):
    """The block testbench's AC runs and DC records from a folder.

    Each AC run is ngspice's wrdata in block_DRIVE.dat, read by loop_gain.read_wrdata. The DC
    records are lines 'name = value' in block_dc.txt.
    """
    folder = Path(folder)
    frequency = None
    responses = {}
    for drive in DRIVES:
        path = folder / f"block_{drive}.dat"
        found, vectors = read_wrdata(path, RESPONSES, LEAST_POINTS, FitError)
        if frequency is None:
            frequency = found
        elif found.size != frequency.size or not np.allclose(found, frequency):
            raise FitError(f"{path}: its frequencies differ from the other runs'")
        for name, value in vectors.items():
            responses[drive, name] = value

    path = folder / "block_dc.txt"
    if not path.is_file():
        raise FitError(f"{path}: no such file")
    dc = {}
    for line in path.read_text().splitlines():
        if "=" not in line:
            continue
        name, _, value = line.partition("=")
        try:
            dc[name.strip()] = float(value)
        except ValueError:
            raise FitError(f"{path}: {line.strip()!r} is not 'name = number'") from None
    missing = [name for name in DC_RECORDS if name not in dc]
    if missing:
        raise FitError(f"{path}: no {', '.join(missing)}")
    if not all(math.isfinite(value) for value in dc.values()):
        raise FitError(f"{path}: a value is not finite")
    return Measurements(frequency, responses, dc)


# the model's small-signal network
# Node names follow the netlists. In the block testbench the core's and the second stage's G are
# separate held ports; in the buffer both are one node G.

def elements(p):
    """The model's network as (kind, value, nodes) stamps, the same equations as model/beico.va.

    'y' is an admittance between two nodes (conductance g or capacitance c); 'vccs' is a current
    value * (v(c) - v(d)) that leaves node a and enters node b.
    """

    def mirror_side(drain, source):
        # cascode from the side's drain to its source, lower device from the source to VSS
        return [
            ("vccs", p["gm_c"], (drain, source, "ncas", source)),
            ("vccs", p["gmb_c"], (drain, source, "vss", source)),
            ("vccs", p["gds_c"], (drain, source, drain, source)),
            ("c", p["c_gd_c"], (drain, "ncas")),
            ("vccs", p["gm_n"], (source, "vss", "dg", "vss")),
            ("vccs", p["g_o"], (source, "vss", source, "vss")),
        ]

    return [
        # input pair from TAIL: output side (gate VREF) into G, diode side (gate FB) into D
        ("vccs", p["gm1"], ("tail", "g_core", "tail", "vref")),
        ("vccs", p["gm1"], ("tail", "d", "tail", "fb")),
        ("g", p["g_pair"], ("g_core", "tail")),
        ("g", p["g_pair_d"], ("d", "tail")),
        ("c", p["c_gd_pair"], ("g_core", "tail")),
        ("c", p["c_gd_pair"], ("d", "tail")),
        ("c", p["c_well"], ("g_core", "vdd")),
        ("c", p["c_well"], ("d", "vdd")),
        ("c", p["c_in"], ("fb", "tail")),
        ("c", p["c_in"], ("vref", "tail")),
        # body term of each side: a higher n-well takes current from both
        ("vccs", p["gmb_p"], ("g_core", "tail", "vdd", "tail")),
        ("vccs", p["gmb_p"], ("d", "tail", "vdd", "tail")),

        # tail current from PB
        ("vccs", p["g_tail"], ("vdd", "tail", "vdd", "pb")),
        ("c", p["c_tail"], ("tail", "vdd")),
        ("c", p["c_tail_pb"], ("tail", "pb")),

        # mirror, diode side: cascode from D to XD, lower device from XD to VSS
        *mirror_side("d", "xd"),
        ("c", p["c_d"], ("d", "vss")),
        ("c", p["c_xd"], ("xd", "vss")),

        # level shift: the lower devices' gates DG hang from D through r_ls and c_ls, and a sink on
        # NBIAS draws the same current from DG and from G
        ("g", 1 / p["r_ls"], ("d", "dg")),
        ("c", p["c_ls"], ("d", "dg")),
        ("c", p["c_dg"], ("dg", "vss")),
        ("g", p["g_s"], ("dg", "vss")),
        ("g", p["g_s"], ("g_core", "vss")),
        ("vccs", p["g_sf"], ("dg", "vss", "vdd", "pb")),
        ("vccs", p["g_sf"], ("g_core", "vss", "vdd", "pb")),

        # mirror, output side: cascode from G to X, lower device from X to VSS
        *mirror_side("g_core", "x"),
        ("c", p["c_x"], ("x", "vss")),
        ("c", p["c_g"], ("g_core", "vss")),

        # compensation capacitor and its bottom plate
        ("c", p["cc"], ("x", "vout")),
        ("c", p["c_cc_plate"], ("vout", "vss")),

        # NCAS diode to VSSQ with its body on VSS, its bias current from PB
        ("g", p["g_b"], ("ncas", "vssq")),
        ("vccs", p["gmb_b"], ("ncas", "vssq", "vss", "vssq")),
        ("vccs", p["g_f"], ("vdd", "ncas", "vdd", "pb")),
        ("c", p["c_n"], ("ncas", "vssq")),
        ("c", p["c_gb"], ("ncas", "vss")),

        # second stage: M2 from VOUT to VSS, the load from VDD, the damping network on G
        ("vccs", p["gm2"], ("vout", "vss", "g_stage2", "vss")),
        ("vccs", p["g_o2"], ("vout", "vss", "vout", "vss")),
        ("vccs", p["gm3"], ("vdd", "vout", "vdd", "pb")),
        ("g", p["g_load"], ("vout", "vdd")),
        ("c", p["c_g2"], ("g_stage2", "vss")),
        ("g", 1 / p["r_z"], ("g_stage2", "gz")),
        ("c", p["c_z"], ("gz", "vss")),
        ("c", p["c_gd2"], ("g_stage2", "vout")),
        ("c", p["c_out"], ("vout", "vss")),
        ("c", p["c_out_vdd"], ("vout", "vdd")),
        ("c", p["c_gd3"], ("vout", "pb")),

        # reference: PB's diode to VDD and its pull from VSS
        ("g", p["g_ref"], ("pb", "vdd")),
        ("vccs", p["g_ref_vss"], ("vdd", "pb", "vss", "vssq")),
        ("c", p["c_pb"], ("pb", "vdd")),
        ("c", p["c_pb_vss"], ("pb", "vss")),
        ("g", p["g_pb_vss"], ("pb", "vss")),

        # divider
        ("g", 1 / p["r_top"], ("vsense", "fb")),
        ("c", p["c_top"], ("vsense", "fb")),
        ("g", 1 / p["r_bottom"], ("fb", "vssq")),
        ("c", p["c_fb"], ("fb", "vss")),
        ("c", p["c_sense"], ("vsense", "vss")),
    ]


def admittance(stamps, nodes, frequency):
    """The nodal admittance matrix over frequency, (frequencies, nodes, nodes); VSSQ is the reference."""
    index = {name: n for n, name in enumerate(nodes)}
    s = 2j * math.pi * np.asarray(frequency)
    matrix = np.zeros((s.size, len(nodes), len(nodes)), dtype=complex)

    def add(row, column, value):
        if row in index and column in index:
            matrix[:, index[row], index[column]] += value

    for kind, value, where in stamps:
        if kind == "vccs":
            a, b, c, d = where
            for out, sign in ((a, 1), (b, -1)):
                add(out, c, sign * value)
                add(out, d, -sign * value)
        else:
            a, b = where
            y = value if kind == "g" else s * value
            add(a, a, y)
            add(b, b, y)
            add(a, b, -y)
            add(b, a, -y)
    return matrix


def rename(stamps, names):
    """The stamps with nodes renamed, to join ports or to add a load."""
    return [(kind, value, tuple(names.get(node, node) for node in where)) for kind, value, where in stamps]


def node_voltages(matrix, held, injected):
    """Every node's voltage over frequency: the first nodes held at the given voltages, the rest
    solved with the given currents injected into them."""
    count = held.shape[1]
    free = injected - np.einsum("fij,fj->fi", matrix[:, count:, :count], held)
    solved = np.linalg.solve(matrix[:, count:, count:], free[..., None])[..., 0]
    return np.concatenate([held, solved], axis=1)


BLOCK_HELD = ("vdd", "vss", "vref", "vsense", "g_core", "g_stage2", "vout")
BLOCK_FREE = ("fb", "pb", "tail", "d", "dg", "xd", "x", "ncas", "gz")


def block_responses(p, frequency):
    """The model's responses in the block testbench, keyed as Measurements.responses."""
    nodes = BLOCK_HELD + BLOCK_FREE
    matrix = admittance(elements(p), nodes, frequency)
    result = {}
    for drive in DRIVES:
        held = np.zeros((len(frequency), len(BLOCK_HELD)), dtype=complex)
        injected = np.zeros((len(frequency), len(BLOCK_FREE)), dtype=complex)
        if drive == "pb":
            injected[:, BLOCK_FREE.index("pb")] = 1
        else:
            held[:, BLOCK_HELD.index(drive)] = 1
        voltage = node_voltages(matrix, held, injected)
        current = np.einsum("fij,fj->fi", matrix, voltage)
        for name in ("g_core", "g_stage2", "vout", "vsense"):
            result[drive, f"i_{name}"] = current[:, nodes.index(name)]
        result[drive, "v_fb"] = voltage[:, nodes.index("fb")]
        result[drive, "v_pb"] = voltage[:, nodes.index("pb")]
    return result


# the buffer as the row testbenches load it: 10 pF in parallel with 5 kOhm to VSSQ, VSENSE on VOUT,
# VREF through 1 kOhm
LOAD = {"c": 10e-12, "r": 5e3, "r_ref": 1e3}


def buffer_stamps(p):
    joined = rename(elements(p), {"g_core": "g", "g_stage2": "g", "vsense": "vout"})
    return joined + [("c", LOAD["c"], ("vout", "vssq")), ("g", 1 / LOAD["r"], ("vout", "vssq")),
                     ("g", 1 / LOAD["r_ref"], ("vref", "vssq"))]


BUFFER_NODES = ("vdd", "vss", "vref", "vout", "g", "fb", "pb", "tail", "d", "dg", "xd", "x", "ncas", "gz")


def buffer_response(p, frequency, drive="vss"):
    """VOUT per volt of VSS or VDD (drive), complex, of the model's network in the buffer."""
    matrix = admittance(buffer_stamps(p), BUFFER_NODES, frequency)
    held = np.zeros((len(frequency), 2), dtype=complex)
    held[:, BUFFER_NODES.index(drive)] = 1
    voltage = node_voltages(matrix, held, np.zeros((len(frequency), len(BUFFER_NODES) - 2), dtype=complex))
    return voltage[:, BUFFER_NODES.index("vout")]


def ground_rejection_db(p, frequency):
    """VSS to VOUT of the model in the buffer, as -20 log10 |VOUT / VSS|."""
    return -20 * np.log10(np.abs(buffer_response(p, frequency)))


def closed_ground_response(responses, frequency):
    """VOUT per volt of VSS with the blocks joined: both G ports as one node with no outside current,
    VSENSE on VOUT, the receiver termination on VOUT and VREF held. The currents are those that the
    block testbench's sources push in, so any set of block responses (measured or the model's) will do."""
    frequency = np.asarray(frequency)
    load = 1 / LOAD["r"] + 2j * math.pi * frequency * LOAD["c"]

    def y(ports, drives):
        return sum(responses[drive, f"i_{port}"] for port in ports for drive in drives)

    g, out = ("g_core", "g_stage2"), ("vout", "vsense")
    matrix = np.stack([np.stack([y(g, g), y(g, out)], -1), np.stack([y(out, g), y(out, out) + load], -1)], -2)
    drive = -np.stack([y(g, ("vss",)), y(out, ("vss",))], -1)
    return np.linalg.solve(matrix, drive[..., None])[..., 1, 0]


# fit

def weights(measured, frequency):
    """Per-point scale of each fitted response: its own magnitude, floored at 1 % of its largest value
    in the band, so that the fit follows relative error where a response is not negligible."""
    band = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    ground = (frequency >= GROUND_BAND[0]) & (frequency <= GROUND_BAND[1])
    scales = {}
    for drive, names in FITTED.items():
        for name in names:
            value = measured[drive, name]
            peak = np.max(np.abs(value[band]))
            if not peak > 0:
                raise FitError(f"the response {name} to {drive} is zero across the band")
            scale = np.maximum(np.abs(value), 1e-2 * peak)
            if drive == "vss":
                scale = np.where(ground, scale / GROUND_WEIGHT, scale)
            scales[drive, name] = scale
    return band, scales


def starting_values(measured, frequency, cc_at=None):
    """Starting parameters, with the few that one response sets alone taken from it.

    Cc comes from the core's G current per volt of VOUT, at the lowest frequency or at cc_at. At
    1 MHz and above the cascode's source is the lowest impedance at X, so Cc's whole current reaches
    G; at 1 kHz the lower devices' conductance and the mirror's paths take part of it, by 0.3 to
    0.6 pF in the block runs, more than half of a halved Cc."""
    p = dict(PARAMETERS)

    def at(key, k=0):
        return measured[key][k]

    p["gm1"] = abs(at(("vref", "i_g_core")).real)
    p["gm2"] = abs(at(("g_stage2", "i_vout")).real)
    k = 0 if cc_at is None else int(np.argmin(np.abs(np.log(np.asarray(frequency) / cc_at))))
    p["cc"] = abs(at(("vout", "i_g_core"), k).imag) / (2 * math.pi * frequency[k])
    ratio = abs(at(("vsense", "v_fb")).real)
    total = 1 / abs(at(("vsense", "i_vsense")).real)
    p["r_bottom"] = ratio * total
    p["r_top"] = (1 - ratio) * total
    p["g_ref"] = 1 / abs(at(("pb", "v_pb")).real)
    return p


def bounds(name):
    """The fit's bounds on a parameter, by the first letter of its name (g, c or r) or its sign."""
    if name in SIGNED:
        return -SIGNED_BOUND, SIGNED_BOUND
    kind = "g" if name.startswith(("g", "i")) else name[0]
    return BOUNDS[kind]


def to_vector(p, names):
    return np.array([p[name] if name in SIGNED else math.log(p[name]) for name in names])


def from_vector(vector, names, base):
    p = dict(base)
    for name, value in zip(names, vector):
        low, high = bounds(name)
        if name in SIGNED:
            p[name] = min(max(value, low), high)
        else:
            p[name] = math.exp(min(max(value, math.log(low)), math.log(high)))
    return p


def at_bound(p, names):
    """The parameters that ended at a bound of the fit."""
    found = []
    for name in names:
        low, high = bounds(name)
        if name in SIGNED:
            near = abs(p[name]) >= high * (1 - BOUND_MARGIN)
        else:
            near = min(abs(math.log(p[name] / low)), abs(math.log(high / p[name]))) < BOUND_MARGIN
        if near:
            found.append(name)
    return found


def residuals(p, measurements, band, scales, start, names):
    frequency = measurements.frequency[band]
    model = block_responses(p, frequency)
    parts = []
    for key, scale in scales.items():
        error = (model[key] - measurements.responses[key][band]) / scale[band]
        parts += [error.real, error.imag]
    for name in names:
        if name in LOOSE:
            if name in SIGNED:
                pull = (p[name] - start[name]) / (abs(start[name]) * 3 + 1e-12)
            else:
                pull = math.log(p[name] / start[name]) / math.log(3)
            parts.append(np.array([PRIOR_WEIGHT * pull * math.sqrt(len(scales))]))
    return np.concatenate(parts)


# The fit's paths, each a fixed sequence of Levenberg-Marquardt runs from one starting point; the
# one that leaves the least rms error on the block responses is kept. A start far off in Cc can end
# in another minimum, and fitting the second stage first on its own drive keeps the other blocks'
# responses from pulling at it.
#   cc_at: frequency for Cc's starting value (None: the lowest)
#   steps: "stage2" the second stage's parameters alone on its own drive, "blocks" every parameter
FIT_PATHS = (
    (None, ("blocks",)),
    (3e6, ("blocks",)),
    (None, ("stage2", "blocks")),
    (3e6, ("stage2", "blocks")),
)
STAGE2 = ("gm2", "g_o2", "g_load", "gm3", "c_g2", "r_z", "c_z", "c_gd2", "c_out", "c_gd3", "c_cc_plate")


def levenberg_marquardt(measurements, band, scales, prior, p, names, iterations, report):
    """Levenberg-Marquardt on the named parameters from p, the others held; returns the parameters."""
    vector = to_vector(p, names)

    def cost_of(vector):
        r = residuals(from_vector(vector, names, p), measurements, band, scales, prior, names)
        return r, float(r @ r)

    r, cost = cost_of(vector)
    damping = 1e-2
    for iteration in range(iterations):
        jacobian = np.empty((r.size, vector.size))
        for k in range(vector.size):
            step = 1e-4 if names[k] not in SIGNED else 1e-4 * max(abs(vector[k]), 1e-6)
            trial = vector.copy()
            trial[k] += step
            jacobian[:, k] = (cost_of(trial)[0] - r) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        improved = False
        for _ in range(12):
            lhs = normal + damping * np.diag(np.diag(normal) + 1e-12)
            try:
                delta = np.linalg.solve(lhs, -gradient)
            except np.linalg.LinAlgError:
                damping *= 10
                continue
            trial = to_vector(from_vector(vector + delta, names, p), names)
            r_trial, cost_trial = cost_of(trial)
            if np.isfinite(cost_trial) and cost_trial < cost:
                relative = (cost - cost_trial) / cost
                vector, r, cost = trial, r_trial, cost_trial
                damping = max(damping / 3, 1e-7)
                improved = True
                break
            damping *= 4
        if not improved or relative < 1e-7:
            break
        if iteration % 20 == 0:
            report(f"fit: iteration {iteration}, cost {cost:.4g}")
    return from_vector(vector, names, p)


def fit(measurements, iterations=60, report=print):
    """Levenberg-Marquardt on the model's block responses along each of FIT_PATHS. Returns the
    parameters of the path with the least rms relative error on the block responses, and that
    error. Fails when that error is LARGEST_RMS or more, or when a parameter ends at a bound."""
    frequency = measurements.frequency
    if frequency[0] > FIT_BAND[0] * 1.01 or frequency[-1] < FIT_BAND[1] * 0.99:
        raise FitError(f"the runs span {frequency[0]:g} to {frequency[-1]:g} Hz, the fit needs "
                       f"{FIT_BAND[0]:g} to {FIT_BAND[1]:g} Hz")
    band, scales = weights(measurements.responses, frequency)
    prior = starting_values(measurements.responses, frequency)
    for name in ("gm1", "gm2", "cc", "r_top", "r_bottom", "g_ref"):
        if not prior[name] > 0 or not math.isfinite(prior[name]):
            raise FitError(f"the block responses give no usable starting {name} ({prior[name]:g})")
    names = [name for name in PARAMETERS if name not in HELD]
    stage2_scales = {key: scales[key] for key in scales if key[0] == "g_stage2"}
    count = sum(scale[band].size for scale in scales.values()) * 2

    def block_rms(p):
        data_part = residuals(p, measurements, band, scales, prior, [])
        return math.sqrt(float(data_part @ data_part) / count)

    best = None
    for cc_at, steps in FIT_PATHS:
        p = starting_values(measurements.responses, frequency, cc_at)
        if not p["cc"] > 0 or not math.isfinite(p["cc"]):
            raise FitError(f"the block responses give no usable starting cc ({p['cc']:g})")
        for step in steps:
            if step == "stage2":
                p = levenberg_marquardt(measurements, band, stage2_scales, prior, p, list(STAGE2), iterations, report)
            else:
                p = levenberg_marquardt(measurements, band, scales, prior, p, names, iterations, report)
        rms = block_rms(p)
        start = "lowest frequency" if cc_at is None else f"{cc_at:g} Hz"
        report(f"fit: Cc started at the {start}, steps {' then '.join(steps)}: rms relative error {rms:.4g}")
        if math.isfinite(rms) and (best is None or rms < best[1]):
            best = (p, rms)
    if best is None:
        raise FitError("no path of the fit ended with a finite error")
    p, rms = best
    if not rms < LARGEST_RMS:
        raise FitError(f"the fit leaves a rms relative error of {rms:.3g} on the block responses, "
                       f"above {LARGEST_RMS}, so the model does not describe them")
    stuck = at_bound(p, names)
    if stuck:
        raise FitError("the fit failed: " + ", ".join(f"{name} = {p[name]:.3g}" for name in stuck)
                       + " ended at a bound, so the block responses do not set it")
    return p, rms


# comparison of complex responses

MAGNITUDE_DB = 3.0
PHASE_DEG = 15.0


def compare(model, reference):
    """Magnitude error in dB and phase error in degrees of one complex response against another."""
    model, reference = complex(model), complex(reference)
    if model == 0 or reference == 0 or not (math.isfinite(abs(model)) and math.isfinite(abs(reference))):
        raise FitError(f"a response to compare is zero or not finite ({model}, {reference})")
    ratio = model / reference
    return 20 * math.log10(abs(ratio)), math.degrees(math.atan2(ratio.imag, ratio.real))


def agrees(model, reference, magnitude_db=MAGNITUDE_DB, phase_deg=PHASE_DEG):
    """Whether a model's complex response lies within the magnitude and phase limits of another."""
    magnitude, phase = compare(model, reference)
    return abs(magnitude) <= magnitude_db and abs(phase) <= phase_deg


def main(arguments):
    if len(arguments) != 1 or arguments[0] in ("-h", "--help"):
        print("usage: model_fit.py RUN_FOLDER")
        return 2
    try:
        measurements = read_runs(arguments[0])
        p, rms = fit(measurements)
    except FitError as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 1
    for name, value in p.items():
        print(f"{name} = {value:.6g}")
    print(f"fit_rms = {rms:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
