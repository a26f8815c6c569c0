// BEICO behavioural model
//
// The small-signal network of elements() in tools/model_fit.py, stamp for stamp: the same nodes,
// signs and values, and nothing else at small signal. Four large-signal limits sit on it, each off
// by many decades at the operating point: the pair's slew limit (tanh, at most i_tail), M2's smooth
// cut-off at zero current (softplus), a clamp of G between g_low and g_high and a clamp of VOUT
// between vout_low and vout_high.
//
// What the network gives. Each quantity below is computed once more, under the same name, at the
// head of the analog block, and ngspice prints it as an operating-point value (@N1[a_dc]). r_term
// = 5 kOhm and c_term = 10 pF are the receiver termination of the row testbenches. The formulas are
// leading-order approximations; the network is the model. Against the network's own gain, modes and
// zeros at the default parameters they give a_dc within 0.01 dB, p_dominant +2.3 %, p_output
// -9.9 %, p_inner +7.0 %, p_ls -6.1 %, p_mirror +2.6 %, z_ls -0.5 %, i_gnd +0.4 %, c_gnd +3.6 % and
// rejection_1mhz +0.8 dB. On the five corner cards of the network before its level-shift node, with
// that node's defaults added, where PB's pole lies near 0.3 MHz and the
// lower devices' g_o reaches about gm_n / 4, the poles are further off (p_dominant up to -23 %,
// p_output about -30 %) and rejection_1mhz is within 3 dB. Those figures come from a check of the
// formulas against the network's modes, run beside this file on 2026-12-25 and not kept in the
// repository.
//
// Loop gain at DC, opened at the FB gate, with the termination:
//   g_x       = gm_c + gmb_c + gds_c                      the output cascode seen from its source X
//   g_at_g    = g_pair + g_s + g_o gds_c / (g_x + g_o)    G: the pair, the sink, the cascoded mirror
//   g_at_vout = g_o2 + g_load + 1 / r_term + 1 / (r_top + r_bottom)
//   beta      = r_bottom / (r_top + r_bottom)
//   a_dc      = (gm1 / g_at_g) (gm2 / g_at_vout) beta
//
// Poles and zeros. Node capacitances:
//   c_at_g    = c_g + c_g2 + c_well + c_gd_pair + c_gd2 + c_gd_c   G, above the damping network's zero
//   c_at_vout = c_term + c_out + c_out_vdd + c_cc_plate + c_gd3 + c_sense
//   c_at_d    = c_d + c_well + c_gd_pair + c_gd_c
//   c_at_pb   = c_pb + c_pb_vss + c_gd3 + c_tail_pb
// Above PB's pole, (g_ref + g_pb_vss) / (2 pi c_at_pb), the load's gm3 turns VOUT's swing on PB through c_gd3
// into a conductance on VOUT:
//   g_vout_hf = g_at_vout + gm3 c_gd3 / c_at_pb
// The loop's poles are those of the network reduced to G, GZ, X and VOUT (the pair's gm1 into G;
// the mirror, TAIL, FB and NCAS ideal; VOUT's conductance g_at_vout at the dominant pole and
// g_vout_hf at the output pole), a0 + a1 s + a2 s^2 + a3 s^3 + a4 s^4, with its roots taken as
// separated and each coefficient to its leading terms: the dominant pole a0 / a1, the output's
// a1 / a2, and the inner loop's pair (G, M2, VOUT, Cc, the cascode's source X, back to G), which r_z
// damps, at |s| = sqrt(a2 / a4). Cc's current reaches G through the cascode, so no capacitor ties G
// to VOUT.
//   p_dominant = g_at_g g_at_vout / (2 pi (gm2 cc + g_at_g (c_at_vout + cc) + g_at_vout (c_at_g + c_z)))
//   p_output   = (gm2 cc + g_vout_hf (c_at_g + c_z)) / (2 pi ((c_at_g + c_z) (c_at_vout + cc) + gm2 r_z c_z cc))
//   p_inner    = sqrt(w_x (w_z + w_o)) / (2 pi)
//     w_x = g_x / (c_x + cc c_at_vout / (cc + c_at_vout))     X, Cc in series with VOUT's load
//     w_z = (c_at_g + c_z) / (r_z c_at_g c_z)                 the damping network r_z, c_z on G
//     w_o = gm2 cc / (c_at_g (c_at_vout + cc))                the output pole without c_z
//   z_comp     = gm_c / (2 pi cc)                         the compensation zero, where Cc's admittance
//                meets the cascode's transconductance: Cc's current reaches G whole below it. Exact
//                for an ideal cascode (gmb_c, gds_c, g_o, c_x zero) with PB and NCAS quiet, where the
//                core's G current per volt of VOUT is -s cc gm_c / (gm_c + s cc); with the cascode's
//                other terms the corner is exactly (g_x + g_o) / (2 pi (cc + c_x)), within about 25 % of it.
// The mirror: D feeds the lower devices' gates DG through the level shift r_ls || c_ls, so the
// mirror's current gain has the level shift's zero and, D being the diode, two poles:
//   z_ls       = 1 / (2 pi r_ls c_ls)                  
//   p_ls       = 1 / (2 pi (r_ls c_ls + (c_at_d + c_dg) / gm_n))
//   p_mirror   = gm_n / (2 pi (c_dg + c_at_d (c_ls + c_dg) / c_ls))   beside TAIL's own
//                pole 2 gm1 / (2 pi (c_tail + 2 c_in)), with which it mixes. When p_mirror is under
//                about 4 p_ls the two form a pair at sqrt(p_ls p_mirror), as in the
//                fitted cards.
//
// The ground path, per volt of VSS, with G carried along with VSS (M2's gate on its source, as a
// quiet VOUT needs), below the poles of PB and NCAS (g_b / (2 pi c_n)):
//   pb_per_vss   = (g_ref_vss + g_pb_vss) / (g_ref + g_pb_vss)   the reference's pull from VSS
//   ncas_per_vss = -(gmb_b + g_f pb_per_vss) / g_b        the NCAS diode's body term, and PB
//   tail_per_vss = (g_pair + g_pair_d - g_tail pb_per_vss) / (2 gm1 + g_pair + g_pair_d)
//   i_mirror_gnd = gm1 tail_per_vss - g_pair_d (1 - tail_per_vss) + g_sf pb_per_vss
//                  the added current into the diode side: the pair's D side and the DG sink
//   x_per_vss    = (gmb_c + gds_c + gm_c ncas_per_vss - i_mirror_gnd) / g_x
//                  X follows VSS by the cascode's body term gmb_c against the NCAS diode's body
//                  term gmb_b gm_c / g_b, and by the cascode's gds_c from G (within 0.002)
//   dg_off_vss   = (i_mirror_gnd + g_o (1 - x_per_vss)) / gm_n
//                  the mirror's g_o on both sides sees X and XD 1 - x_per_vss below VSS; the diode
//                  side takes it back by moving DG off VSS, and the output side copies it
//   d_off_vss    = dg_off_vss (1 + g_s r_ls) - r_ls g_sf pb_per_vss
//   i_gnd        = (g_pair_d - g_pair) (1 - tail_per_vss) + g_s dg_off_vss
//                  + (g_pair_d + g_o gds_c / g_x) d_off_vss
//                  the current into G at DC: the pair's two output conductances, the DG sink's g_s
//                  (the sink on G sees no voltage, and the two sinks' g_sf cancel), and D off VSS
//                  against g_pair_d and the cascode's gds_c on the diode side (within 0.06 uS
//                  on the fitted cards)
//   c_gnd        = cc x_per_vss + (c_x - c_xd) (x_per_vss - 1) - c_at_d d_off_vss - c_dg dg_off_vss + c_gd2
//                  G's current at f is i_gnd - j 2 pi f c_gnd: Cc from the moving X, the two
//                  cascodes' sources, D's and DG's capacitances, and G to VOUT
//   g_off_vss    = (g_o2 - gm3 pb_per_vss) / gm2          G above VSS that M2 needs against the
//                                                         second stage's own pull from VSS
//   r_fb         = r_top r_bottom / (r_top + r_bottom)    FB's resistance, against c_fb to VSS
//   vout_per_vss_dc = -(i_gnd - g_at_g g_off_vss) / (gm1 beta)
//                  within 0.1 dB at the defaults, and up to 8 dB off on the fitted cards, where it is small
//   rejection_1mhz = -20 log10(|e_gnd| / beta), e_gnd = (i_gnd - g_at_g g_off_vss) / gm1
//                  + j 2 pi f (c_fb r_fb - (c_gnd + (c_at_g + c_z) g_off_vss) / gm1) at f = 1 MHz,
//                  within the loop's bandwidth

`include "constants.vams"
`include "disciplines.vams"

// Conventions: every internal node but FB carries its deviation from the operating point of the
// block testbench, so its DC level is zero, as VSS and VSSQ have. The terminals and FB carry their
// true voltages, and their operating-point levels are taken off where a stamp needs their deviation:
// vdd_op on VDD, vref_op on VREF, vout_op on VOUT and VSENSE, vref_op + vos on FB. The comment at
// each contribution is its stamp in elements().

module beico(VDD, VSS, VSSQ, VREF, VOUT, VSENSE);
  inout VDD, VSS, VSSQ, VREF, VOUT, VSENSE;
  electrical VDD, VSS, VSSQ, VREF, VOUT, VSENSE;
  electrical FB, PB, TAIL, D, DG, XD, G, X, NCAS, GZ;

  // The model testbench sets every parameter for its corner and writes the card to
  // model_parameters.txt; the defaults are those of model_fit.PARAMETERS, typical figures.

  // operating point of the block testbench (V), and the large-signal limits
  parameter real vdd_op = 1.2;          // VDD of the corner
  parameter real vout_op = 0.6;         // VOUT and VSENSE, held at their closed-loop level
  parameter real g_op = 0.49;           // G, held at its closed-loop level
  parameter real vref_op = 0.3;         // VREF, held
  parameter real vos = 0.0;             // input offset: FB - VREF at which the core's G current is zero
  parameter real i_tail = 1e-4;         // A, tail current, the pair's largest difference current
  parameter real i_out_op = 1.5e-4;     // A, second stage's output current at the operating point
  parameter real i_load_op = 6.9e-4;    // A, load current, M2's current plus i_out_op
  parameter real vout_high = 1.15;      // V, highest VOUT into the termination
  parameter real vout_low = 0.05;       // V, lowest VOUT into the termination
  parameter real g_low = 0.1;           // V, lowest G
  parameter real g_high = 1.0;          // V, highest G

  // input pair and tail
  parameter real gm1 = 5.3e-4;          // S, transconductance of each pair side
  parameter real g_tail = 1e-4;         // S, tail transconductance from PB
  parameter real c_tail = 3e-13;        // F, TAIL to VDD, the pair's n-well and the tail's drain
  parameter real c_tail_pb = 1e-13;     // F, TAIL to PB, the tail's gate-to-drain capacitance
  parameter real g_pair = 7e-6;         // S, output conductance of the pair's output side, G to TAIL
  parameter real g_pair_d = 7e-6;       // S, output conductance of the pair's diode side, D to TAIL
  parameter real c_gd_pair = 2e-14;     // F, gate-to-drain capacitance of each side, G and D to TAIL
  parameter real c_in = 2e-13;          // F, gate-to-source capacitance of each side, FB and VREF to TAIL
  parameter real c_well = 1e-13;        // F, drain junctions of each side to the n-well, G and D to VDD
  parameter real gmb_p = 2e-4;          // S, body transconductance of each side, the n-well on VDD against TAIL

  // wide-swing mirror, both sides
  parameter real gm_n = 1e-3;           // S, lower devices
  parameter real g_o = 5e-6;            // S, lower devices' output conductance
  parameter real c_d = 6e-14;           // F, diode node D to VSS
  parameter real c_xd = 1.5e-13;        // F, diode-side cascode source to VSS

  // level shift from D to the lower devices' gates DG, and its sinks at DG and G
  parameter real r_ls = 2.6e4;          // Ohm, level-shift resistor, D to DG
  parameter real c_ls = 5e-13;          // F, capacitor across it
  parameter real c_dg = 5e-13;          // F, DG to VSS, the lower devices' gates
  parameter real g_s = 1e-7;            // S, output conductance of each sink, DG and G to VSS
  parameter real g_sf = 1e-6;           // S, each sink's current per volt of VDD - PB (either sign)

  // output cascode, the current buffer of Cc
  parameter real gm_c = 1.5e-3;         // S, cascode gate transconductance
  parameter real gmb_c = 3e-4;          // S, cascode body transconductance, body on VSS
  parameter real gds_c = 1e-4;          // S, cascode drain conductance
  parameter real c_gd_c = 1e-13;        // F, cascodes' gate-to-drain capacitance, G and D to NCAS
  parameter real c_x = 1.5e-13;         // F, X to VSS
  parameter real c_g = 1e-13;           // F, core's share of G to VSS
  parameter real cc = 1.1e-12;          // F, compensation capacitor, X to VOUT
  parameter real c_cc_plate = 1e-13;    // F, Cc's bottom plate on VOUT to the substrate

  // cascode gate bias
  parameter real g_b = 2.5e-4;          // S, NCAS diode, gate and drain conductance
  parameter real gmb_b = 4e-5;          // S, NCAS diode body transconductance, body on VSS, source on VSSQ
  parameter real c_n = 2e-12;           // F, NCAS to VSSQ, the decoupling capacitor and the cascodes' gates
  parameter real c_gb = 2e-13;          // F, cascodes' gate-to-body capacitance, NCAS to VSS
  parameter real g_f = 1e-4;            // S, NCAS bias current's transconductance from PB (either sign)

  // second stage
  parameter real gm2 = 6.4e-3;          // S, M2
  parameter real g_o2 = 2e-5;           // S, cascoded M2's output conductance to VSS
  parameter real g_load = 2e-5;         // S, PMOS load's output conductance to VDD
  parameter real gm3 = 6e-3;            // S, PMOS load's transconductance from PB
  parameter real c_g2 = 1e-13;          // F, M2 gate to VSS
  parameter real r_z = 1.5e3;           // Ohm, damping resistor
  parameter real c_z = 1e-12;           // F, damping capacitor to VSS
  parameter real c_gd2 = 5e-15;         // F, G to VOUT through the cascoded M2
  parameter real c_out = 5e-13;         // F, VOUT to VSS, the second stage's drains
  parameter real c_out_vdd = 1e-13;     // F, VOUT to VDD, the load's drains to its n-well
  parameter real c_gd3 = 3e-13;         // F, VOUT to PB, the load's gate-to-drain capacitance

  // current reference
  parameter real g_ref = 1e-4;          // S, PB's conductance to VDD, the reference's diode
  parameter real g_ref_vss = 3e-6;      // S, current into PB per volt of VSS (either sign)
  parameter real g_pb_vss = 2e-6;       // S, PB to VSS, the reference's output conductance
  parameter real c_pb = 1e-12;          // F, PB to VDD, the gates of every PMOS mirror
  parameter real c_pb_vss = 5e-14;      // F, PB to VSS, its wire and the reference's drains

  // divider
  parameter real r_top = 1e4;           // Ohm, VSENSE to FB
  parameter real r_bottom = 1e4;        // Ohm, FB to VSSQ
  parameter real c_top = 2.5e-13;       // F, speed-up capacitor, VSENSE to FB
  parameter real c_fb = 5e-14;          // F, FB to VSS, the rppd bodies and the wire
  parameter real c_sense = 5e-14;       // F, VSENSE to VSS

  // the receiver termination of the row testbenches, for the formulas of the header only
  localparam real r_term = 5e3;
  localparam real c_term = 10e-12;

  // the header's quantities, printed as operating-point values
  (* desc = "conductance of the output cascode seen from X", units = "S" *) real g_x;
  (* desc = "conductance at G", units = "S" *) real g_at_g;
  (* desc = "conductance at VOUT with the termination and the divider", units = "S" *) real g_at_vout;
  (* desc = "divider ratio", units = "" *) real beta;
  (* desc = "loop gain at DC", units = "" *) real a_dc;
  (* desc = "loop gain at DC", units = "dB" *) real a_dc_db;
  (* desc = "capacitance at G above the damping zero", units = "F" *) real c_at_g;
  (* desc = "capacitance at VOUT with the termination", units = "F" *) real c_at_vout;
  (* desc = "capacitance at D", units = "F" *) real c_at_d;
  (* desc = "capacitance at PB", units = "F" *) real c_at_pb;
  (* desc = "conductance at VOUT above PB's pole", units = "S" *) real g_vout_hf;
  (* desc = "dominant pole", units = "Hz" *) real p_dominant;
  (* desc = "output pole", units = "Hz" *) real p_output;
  (* desc = "X's pole in the inner loop", units = "rad/s" *) real w_x;
  (* desc = "damping network's pole", units = "rad/s" *) real w_z;
  (* desc = "output pole without c_z", units = "rad/s" *) real w_o;
  (* desc = "inner loop's pair", units = "Hz" *) real p_inner;
  (* desc = "compensation zero", units = "Hz" *) real z_comp;
  (* desc = "level shift's zero", units = "Hz" *) real z_ls;
  (* desc = "level shift's pole in the mirror", units = "Hz" *) real p_ls;
  (* desc = "mirror's pole", units = "Hz" *) real p_mirror;
  (* desc = "PB per volt of VSS", units = "" *) real pb_per_vss;
  (* desc = "NCAS per volt of VSS", units = "" *) real ncas_per_vss;
  (* desc = "TAIL per volt of VSS", units = "" *) real tail_per_vss;
  (* desc = "added diode-side current per volt of VSS", units = "S" *) real i_mirror_gnd;
  (* desc = "X per volt of VSS", units = "" *) real x_per_vss;
  (* desc = "DG off VSS per volt of VSS", units = "" *) real dg_off_vss;
  (* desc = "D off VSS per volt of VSS", units = "" *) real d_off_vss;
  (* desc = "current into G per volt of VSS at DC", units = "S" *) real i_gnd;
  (* desc = "capacitance of G's current from VSS", units = "F" *) real c_gnd;
  (* desc = "G above VSS per volt of VSS for the second stage", units = "" *) real g_off_vss;
  (* desc = "FB's resistance", units = "Ohm" *) real r_fb;
  (* desc = "VOUT per volt of VSS at DC", units = "" *) real vout_per_vss_dc;
  (* desc = "ground rejection at 1 MHz", units = "dB" *) real rejection_1mhz;

  real e_gnd_re, e_gnd_im, i_diff, i_common, i_m2;

  analog function real softplus;
    input x, width;
    real x, width;
    softplus = (x > 40 * width) ? x : width * ln(1 + exp(x / width));
  endfunction

  analog begin
    // what the network gives, as the header states it

    // loop gain at DC
    g_x = gm_c + gmb_c + gds_c;
    g_at_g = g_pair + g_s + g_o * gds_c / (g_x + g_o);
    g_at_vout = g_o2 + g_load + 1 / r_term + 1 / (r_top + r_bottom);
    beta = r_bottom / (r_top + r_bottom);
    a_dc = (gm1 / g_at_g) * (gm2 / g_at_vout) * beta;
    a_dc_db = 20 * log(a_dc);

    // poles and zeros
    c_at_g = c_g + c_g2 + c_well + c_gd_pair + c_gd2 + c_gd_c;
    c_at_vout = c_term + c_out + c_out_vdd + c_cc_plate + c_gd3 + c_sense;
    c_at_d = c_d + c_well + c_gd_pair + c_gd_c;
    c_at_pb = c_pb + c_pb_vss + c_gd3 + c_tail_pb;
    g_vout_hf = g_at_vout + gm3 * c_gd3 / c_at_pb;
    p_dominant = g_at_g * g_at_vout / (`M_TWO_PI * (gm2 * cc + g_at_g * (c_at_vout + cc) + g_at_vout * (c_at_g + c_z)));
    p_output = (gm2 * cc + g_vout_hf * (c_at_g + c_z)) / (`M_TWO_PI * ((c_at_g + c_z) * (c_at_vout + cc) + gm2 * r_z * c_z * cc));
    w_x = g_x / (c_x + cc * c_at_vout / (cc + c_at_vout));
    w_z = (c_at_g + c_z) / (r_z * c_at_g * c_z);
    w_o = gm2 * cc / (c_at_g * (c_at_vout + cc));
    p_inner = sqrt(w_x * (w_z + w_o)) / `M_TWO_PI;
    z_comp = gm_c / (`M_TWO_PI * cc);
    z_ls = 1 / (`M_TWO_PI * r_ls * c_ls);
    p_ls = 1 / (`M_TWO_PI * (r_ls * c_ls + (c_at_d + c_dg) / gm_n));
    p_mirror = gm_n / (`M_TWO_PI * (c_dg + c_at_d * (c_ls + c_dg) / c_ls));

    // the ground path, per volt of VSS, with G carried along with VSS
    pb_per_vss = (g_ref_vss + g_pb_vss) / (g_ref + g_pb_vss);
    ncas_per_vss = -(gmb_b + g_f * pb_per_vss) / g_b;
    tail_per_vss = (g_pair + g_pair_d - g_tail * pb_per_vss) / (2 * gm1 + g_pair + g_pair_d);
    i_mirror_gnd = gm1 * tail_per_vss - g_pair_d * (1 - tail_per_vss) + g_sf * pb_per_vss;
    x_per_vss = (gmb_c + gds_c + gm_c * ncas_per_vss - i_mirror_gnd) / g_x;
    dg_off_vss = (i_mirror_gnd + g_o * (1 - x_per_vss)) / gm_n;
    d_off_vss = dg_off_vss * (1 + g_s * r_ls) - r_ls * g_sf * pb_per_vss;
    i_gnd = (g_pair_d - g_pair) * (1 - tail_per_vss) + g_s * dg_off_vss
            + (g_pair_d + g_o * gds_c / g_x) * d_off_vss;
    c_gnd = cc * x_per_vss + (c_x - c_xd) * (x_per_vss - 1) - c_at_d * d_off_vss - c_dg * dg_off_vss + c_gd2;
    g_off_vss = (g_o2 - gm3 * pb_per_vss) / gm2;
    r_fb = r_top * r_bottom / (r_top + r_bottom);
    vout_per_vss_dc = -(i_gnd - g_at_g * g_off_vss) / (gm1 * beta);
    e_gnd_re = (i_gnd - g_at_g * g_off_vss) / gm1;
    e_gnd_im = `M_TWO_PI * 1e6 * (c_fb * r_fb - (c_gnd + (c_at_g + c_z) * g_off_vss) / gm1);
    rejection_1mhz = -20 * log(max(sqrt(e_gnd_re * e_gnd_re + e_gnd_im * e_gnd_im), 1e-12) / beta);

    // the network, in the order of elements()

    // input pair from TAIL: output side (gate VREF) into G, diode side (gate FB) into D
    //   ("vccs", gm1, (tail, g_core, tail, vref)) and ("vccs", gm1, (tail, d, tail, fb)):
    //   gm1 (TAIL - VREF) and gm1 (TAIL - FB), written as their common part and their difference
    //   gm1 (FB - VREF - vos), which the tail current limits to i_tail
    i_diff = i_tail * tanh(gm1 * (V(FB, VREF) - vos) / i_tail);
    i_common = gm1 * (V(TAIL, VSSQ) - (V(FB, VSSQ) - vref_op - vos + V(VREF, VSSQ) - vref_op) / 2);
    I(TAIL, G) <+ i_common + i_diff / 2;
    I(TAIL, D) <+ i_common - i_diff / 2;
    I(G, TAIL) <+ g_pair * V(G, TAIL);                       // ("g", g_pair, (g_core, tail))
    I(D, TAIL) <+ g_pair_d * V(D, TAIL);                     // ("g", g_pair_d, (d, tail))
    I(G, TAIL) <+ c_gd_pair * ddt(V(G, TAIL));               // ("c", c_gd_pair, (g_core, tail))
    I(D, TAIL) <+ c_gd_pair * ddt(V(D, TAIL));               // ("c", c_gd_pair, (d, tail))
    I(G, VDD) <+ c_well * ddt(V(G, VDD));                    // ("c", c_well, (g_core, vdd))
    I(D, VDD) <+ c_well * ddt(V(D, VDD));                    // ("c", c_well, (d, vdd))
    I(FB, TAIL) <+ c_in * ddt(V(FB, TAIL));                  // ("c", c_in, (fb, tail))
    I(VREF, TAIL) <+ c_in * ddt(V(VREF, TAIL));              // ("c", c_in, (vref, tail))
    // body term of each side: a higher n-well takes current from both
    I(G, TAIL) <+ gmb_p * (V(VDD, VSSQ) - vdd_op - V(TAIL, VSSQ));  // ("vccs", gmb_p, (g_core, tail, vdd, tail))
    I(D, TAIL) <+ gmb_p * (V(VDD, VSSQ) - vdd_op - V(TAIL, VSSQ));  // ("vccs", gmb_p, (d, tail, vdd, tail))

    // tail current from PB
    I(VDD, TAIL) <+ g_tail * (V(VDD, PB) - vdd_op);          // ("vccs", g_tail, (vdd, tail, vdd, pb))
    I(TAIL, VDD) <+ c_tail * ddt(V(TAIL, VDD));              // ("c", c_tail, (tail, vdd))
    I(TAIL, PB) <+ c_tail_pb * ddt(V(TAIL, PB));             // ("c", c_tail_pb, (tail, pb))

    // mirror, diode side: cascode from D to XD, lower device from XD to VSS with its gate on DG
    I(D, XD) <+ gm_c * V(NCAS, XD);                          // ("vccs", gm_c, (d, xd, ncas, xd))
    I(D, XD) <+ gmb_c * V(VSS, XD);                          // ("vccs", gmb_c, (d, xd, vss, xd))
    I(D, XD) <+ gds_c * V(D, XD);                            // ("vccs", gds_c, (d, xd, d, xd))
    I(D, NCAS) <+ c_gd_c * ddt(V(D, NCAS));                  // ("c", c_gd_c, (d, ncas))
    I(XD, VSS) <+ gm_n * V(DG, VSS);                         // ("vccs", gm_n, (xd, vss, dg, vss))
    I(XD, VSS) <+ g_o * V(XD, VSS);                          // ("vccs", g_o, (xd, vss, xd, vss))
    I(D, VSS) <+ c_d * ddt(V(D, VSS));                       // ("c", c_d, (d, vss))
    I(XD, VSS) <+ c_xd * ddt(V(XD, VSS));                    // ("c", c_xd, (xd, vss))

    // level shift: the lower devices' gates DG hang from D through r_ls and c_ls, and a sink on
    // NBIAS draws the same current from DG and from G
    I(D, DG) <+ V(D, DG) / r_ls;                             // ("g", 1 / r_ls, (d, dg))
    I(D, DG) <+ c_ls * ddt(V(D, DG));                        // ("c", c_ls, (d, dg))
    I(DG, VSS) <+ c_dg * ddt(V(DG, VSS));                    // ("c", c_dg, (dg, vss))
    I(DG, VSS) <+ g_s * V(DG, VSS);                          // ("g", g_s, (dg, vss))
    I(G, VSS) <+ g_s * V(G, VSS);                            // ("g", g_s, (g_core, vss))
    I(DG, VSS) <+ g_sf * (V(VDD, PB) - vdd_op);              // ("vccs", g_sf, (dg, vss, vdd, pb))
    I(G, VSS) <+ g_sf * (V(VDD, PB) - vdd_op);               // ("vccs", g_sf, (g_core, vss, vdd, pb))

    // mirror, output side: cascode from G to X, lower device from X to VSS
    I(G, X) <+ gm_c * V(NCAS, X);                            // ("vccs", gm_c, (g_core, x, ncas, x))
    I(G, X) <+ gmb_c * V(VSS, X);                            // ("vccs", gmb_c, (g_core, x, vss, x))
    I(G, X) <+ gds_c * V(G, X);                              // ("vccs", gds_c, (g_core, x, g_core, x))
    I(G, NCAS) <+ c_gd_c * ddt(V(G, NCAS));                  // ("c", c_gd_c, (g_core, ncas))
    I(X, VSS) <+ gm_n * V(DG, VSS);                          // ("vccs", gm_n, (x, vss, dg, vss))
    I(X, VSS) <+ g_o * V(X, VSS);                            // ("vccs", g_o, (x, vss, x, vss))
    I(X, VSS) <+ c_x * ddt(V(X, VSS));                       // ("c", c_x, (x, vss))
    I(G, VSS) <+ c_g * ddt(V(G, VSS));                       // ("c", c_g, (g_core, vss))

    // compensation capacitor from VOUT into the cascode's source X, and its bottom plate
    I(X, VOUT) <+ cc * ddt(V(X, VOUT));                      // ("c", cc, (x, vout))
    I(VOUT, VSS) <+ c_cc_plate * ddt(V(VOUT, VSS));          // ("c", c_cc_plate, (vout, vss))

    // NCAS diode to VSSQ with its body on VSS, its bias current from PB
    I(NCAS, VSSQ) <+ g_b * V(NCAS, VSSQ);                    // ("g", g_b, (ncas, vssq))
    I(NCAS, VSSQ) <+ gmb_b * V(VSS, VSSQ);                   // ("vccs", gmb_b, (ncas, vssq, vss, vssq))
    I(VDD, NCAS) <+ g_f * (V(VDD, PB) - vdd_op);             // ("vccs", g_f, (vdd, ncas, vdd, pb))
    I(NCAS, VSSQ) <+ c_n * ddt(V(NCAS, VSSQ));               // ("c", c_n, (ncas, vssq))
    I(NCAS, VSS) <+ c_gb * ddt(V(NCAS, VSS));                // ("c", c_gb, (ncas, vss))

    // second stage: M2 from VOUT to VSS, ("vccs", gm2, (vout, vss, g_stage2, vss)) and
    // ("vccs", g_o2, (vout, vss, vout, vss)), carrying i_load_op - i_out_op at the operating point
    // and cut off smoothly at zero current
    i_m2 = softplus(i_load_op - i_out_op + gm2 * V(G, VSS) + g_o2 * (V(VOUT, VSS) - vout_op),
                    0.05 * (i_load_op - i_out_op));
    I(VOUT, VSS) <+ i_m2;
    // the load from VDD: i_load_op at the operating point and ("vccs", gm3, (vdd, vout, vdd, pb))
    I(VDD, VOUT) <+ i_load_op + gm3 * (V(VDD, PB) - vdd_op);
    I(VOUT, VDD) <+ g_load * (V(VOUT, VDD) - (vout_op - vdd_op));  // ("g", g_load, (vout, vdd))
    // the damping network on G and the couplings of VOUT
    I(G, VSS) <+ c_g2 * ddt(V(G, VSS));                      // ("c", c_g2, (g_stage2, vss))
    I(G, GZ) <+ V(G, GZ) / r_z;                              // ("g", 1 / r_z, (g_stage2, gz))
    I(GZ, VSS) <+ c_z * ddt(V(GZ, VSS));                     // ("c", c_z, (gz, vss))
    I(G, VOUT) <+ c_gd2 * ddt(V(G, VOUT));                   // ("c", c_gd2, (g_stage2, vout))
    I(VOUT, VSS) <+ c_out * ddt(V(VOUT, VSS));               // ("c", c_out, (vout, vss))
    I(VOUT, VDD) <+ c_out_vdd * ddt(V(VOUT, VDD));           // ("c", c_out_vdd, (vout, vdd))
    I(VOUT, PB) <+ c_gd3 * ddt(V(VOUT, PB));                 // ("c", c_gd3, (vout, pb))

    // reference: PB's diode to VDD, its pull from VSS and its output conductance to VSS
    I(PB, VDD) <+ g_ref * (V(PB, VDD) + vdd_op);             // ("g", g_ref, (pb, vdd))
    I(VDD, PB) <+ g_ref_vss * V(VSS, VSSQ);                  // ("vccs", g_ref_vss, (vdd, pb, vss, vssq))
    I(PB, VDD) <+ c_pb * ddt(V(PB, VDD));                    // ("c", c_pb, (pb, vdd))
    I(PB, VSS) <+ c_pb_vss * ddt(V(PB, VSS));                // ("c", c_pb_vss, (pb, vss))
    I(PB, VSS) <+ g_pb_vss * V(PB, VSS);                     // ("g", g_pb_vss, (pb, vss))

    // divider, on true voltages
    I(VSENSE, FB) <+ V(VSENSE, FB) / r_top;                  // ("g", 1 / r_top, (vsense, fb))
    I(VSENSE, FB) <+ c_top * ddt(V(VSENSE, FB));             // ("c", c_top, (vsense, fb))
    I(FB, VSSQ) <+ V(FB, VSSQ) / r_bottom;                   // ("g", 1 / r_bottom, (fb, vssq))
    I(FB, VSS) <+ c_fb * ddt(V(FB, VSS));                    // ("c", c_fb, (fb, vss))
    I(VSENSE, VSS) <+ c_sense * ddt(V(VSENSE, VSS));         // ("c", c_sense, (vsense, vss))

    // large-signal limits, off by many decades at the operating point
    // G held between g_low and g_high, which only a large step reaches
    I(G, VSS) <+ 1e-3 * (softplus(g_op + V(G, VSSQ) - g_high, 0.02) - softplus(g_low - g_op - V(G, VSSQ), 0.02));
    // VOUT held within its output range, where the load and M2 leave saturation
    I(VOUT, VSSQ) <+ 0.1 * (softplus(V(VOUT, VSSQ) - vout_high, 0.01) - softplus(vout_low - V(VOUT, VSSQ), 0.01));
  end
endmodule
