// BEICO behavioural model

`include "constants.vams"
`include "disciplines.vams"

// Every internal node but FB carries its deviation from the operating point of the block
// testbench, so its DC level is zero. The terminals and FB carry their true voltages, and the
// deviations of the terminals are formed below from the operating point's levels.

module beico(VDD, VSS, VSSQ, VREF, VOUT, VSENSE);
  inout VDD, VSS, VSSQ, VREF, VOUT, VSENSE;
  electrical VDD, VSS, VSSQ, VREF, VOUT, VSENSE;
  electrical FB, PB, TAIL, D, XD, G, X, NCAS, GZ;

  // The model testbench sets every parameter for its corner and writes the card to
  // model_parameters.txt; the defaults are typical figures. Conductances and capacitances are fitted
  // together to the block runs' port currents and the FB and PB levels, and each comment names the
  // block response that sets the parameter most.

  // operating point of the block testbench (V)
  parameter real vdd_op = 1.2;          // VDD of the corner
  parameter real vout_op = 0.6;         // VOUT and VSENSE, held at their closed-loop level
  parameter real g_op = 0.49;           // G, held at its closed-loop level
  parameter real vref_op = 0.3;         // VREF, held
  parameter real vos = 0.0;             // input offset: FB - VREF at which the core's G current is zero

  // input pair and tail
  parameter real gm1 = 5.3e-4;          // S, transconductance of a pair side, core G current per volt of VREF
  parameter real i_tail = 1e-4;         // A, tail current, the core G current's limit on a VSENSE sweep
  parameter real g_tail = 1e-4;         // S, tail transconductance from PB, from the PB responses
  parameter real c_tail = 3e-13;        // F, TAIL to VDD, the n-well and the tail's drain; PB per VREF
  parameter real c_tail_pb = 1e-13;     // F, TAIL to PB, from PB's responses to VREF and VSENSE
  parameter real g_pair = 7e-6;         // S, output side's conductance, G to TAIL, from G's admittance
  parameter real g_pair_d = 7e-6;       // S, diode side's conductance, D to TAIL, from G's current from VSS
  parameter real c_gd_pair = 2e-14;     // F, gate-to-drain capacitance of a pair side; PB per core G
  parameter real c_in = 2e-13;          // F, gate-to-source capacitance of a pair side, from FB's responses
  parameter real c_well = 1e-13;        // F, pair drain junctions to the n-well; core G admittance

  // wide-swing mirror
  parameter real gm_n = 1e-3;           // S, lower devices' transconductance, the mirror pole with c_d
  parameter real g_o = 5e-6;            // S, lower devices' output conductance, both sides; core G per VSS
  parameter real c_d = 6e-14;           // F, diode node D to VSS; core G per VREF above 10 MHz
  parameter real c_xd = 1.5e-13;        // F, diode-side cascode source to VSS; core G per VSS

  // output cascode, the current buffer that feeds Cc into G
  parameter real gm_c = 1.5e-3;         // S, cascode gate transconductance, Cc's current buffer pole
  parameter real gmb_c = 3e-4;          // S, cascode body transconductance, from the VSS responses
  parameter real gds_c = 1e-4;          // S, cascode drain conductance, G's admittance above the pole
  parameter real c_x = 1.5e-13;         // F, X to VSS; core G per VOUT above the buffer pole
  parameter real c_g = 1e-13;           // F, core's G to VSS; core G per VSS above 1 MHz
  parameter real cc = 1.1e-12;          // F, compensation capacitor, core G current per VOUT at 1 kHz
  parameter real c_cc_plate = 1e-13;    // F, Cc's bottom plate to the substrate; VOUT admittance

  // cascode gate bias
  parameter real g_b = 2.5e-4;          // S, NCAS diode conductance to VSSQ; core G per VSS, NCAS pole
  parameter real gmb_b = 4e-5;          // S, NCAS diode body term, from the VSS responses below its pole
  parameter real c_n = 2e-12;           // F, NCAS to VSSQ, the decoupling capacitor; core G per VSS
  parameter real c_gb = 2e-13;          // F, cascodes' gate-to-body capacitance, from the VSS responses
  parameter real g_f = 1e-4;            // S, NCAS bias current from PB; core G per PB current

  // second stage
  parameter real gm2 = 6.4e-3;          // S, M2, output current per volt of the second stage's G
  parameter real g_o2 = 2e-5;           // S, cascoded M2 to VSS; VOUT admittance and VOUT per VSS
  parameter real g_load = 2e-5;         // S, PMOS load to VDD; VOUT admittance
  parameter real gm3 = 6e-3;            // S, PMOS load from PB; VOUT per PB current
  parameter real c_g2 = 1e-13;          // F, M2 gate to VSS; second stage G admittance
  parameter real r_z = 1.5e3;           // Ohm, damping resistor; second stage G admittance above 10 MHz
  parameter real c_z = 1e-12;           // F, damping capacitor to VSS; second stage G admittance
  parameter real c_gd2 = 5e-15;         // F, G to VOUT through the cascoded M2; VOUT per G
  parameter real c_out = 5e-13;         // F, VOUT to VSS, drains and wire; VOUT admittance
  parameter real c_gd3 = 3e-13;         // F, VOUT to PB, the load's Cgd; PB per VOUT
  parameter real i_out_op = 1.5e-4;     // A, second stage's output current, VOUT source at the operating point
  parameter real i_load_op = 6.9e-4;    // A, load current, VOUT source with the second stage's G at 0 V
  parameter real vout_high = 1.15;      // V, highest VOUT into the termination, second stage's G at 0 V
  parameter real vout_low = 0.05;       // V, lowest VOUT into the termination, second stage's G at g_high
  parameter real g_low = 0.1;           // V, lowest G, a fixed guard: X plus the cascode's saturation voltage
  parameter real g_high = 1.0;          // V, highest G, VDD less 0.2 V, about the pair's saturation voltage

  // current reference
  parameter real g_ref = 1e-4;          // S, PB's conductance to VDD, PB per injected current
  parameter real g_ref_vss = 3e-6;      // S, current into PB per volt of VSS
  parameter real c_pb = 1e-12;          // F, PB to VDD, the PMOS mirror gates; PB per PB current
  parameter real c_pb_vss = 5e-14;      // F, PB to VSS, wire and drains; PB per VSS above 10 MHz

  // divider
  parameter real r_top = 1e4;           // Ohm, VSENSE to FB; VSENSE current and FB at 1 kHz, held
  parameter real r_bottom = 1e4;        // Ohm, FB to VSSQ; VSENSE current and FB at 1 kHz, held
  parameter real c_top = 2.5e-13;       // F, speed-up capacitor, VSENSE to FB; FB per VSENSE
  parameter real c_fb = 5e-14;          // F, FB to VSS, the rppd bodies; FB per VSS
  parameter real c_sense = 5e-14;       // F, VSENSE to VSS; VSENSE current

  real dvdd, dvss, dvout, vin, i_pair, i_common, i_m2, i_ld, g_true, knee;

  analog function real softplus;
    input x, width;
    real x, width;
    softplus = (x > 40 * width) ? x : width * ln(1 + exp(x / width));
  endfunction

  analog begin
    dvdd = V(VDD, VSSQ) - vdd_op;
    dvss = V(VSS, VSSQ);
    dvout = V(VOUT, VSSQ) - vout_op;

    // input pair with its slew limit: the difference gm1 (VFB - VREF - vos), at most i_tail, and the
    // common part gm1 (VTAIL - mean input) on each side
    vin = V(FB, VREF) - vos;
    i_pair = i_tail * tanh(gm1 * vin / i_tail);
    i_common = gm1 * (V(TAIL, VSSQ) - (V(FB, VSSQ) - vref_op - vos + V(VREF, VSSQ) - vref_op) / 2);
    I(TAIL, G) <+ i_common + i_pair / 2;
    I(TAIL, D) <+ i_common - i_pair / 2;
    I(G, TAIL) <+ g_pair * V(G, TAIL) + c_gd_pair * ddt(V(G, TAIL));
    I(D, TAIL) <+ g_pair_d * V(D, TAIL) + c_gd_pair * ddt(V(D, TAIL));
    I(G, VDD) <+ c_well * ddt(V(G, VDD));
    I(D, VDD) <+ c_well * ddt(V(D, VDD));
    I(FB, TAIL) <+ c_in * ddt(V(FB, TAIL));
    I(VREF, TAIL) <+ c_in * ddt(V(VREF, TAIL));

    // tail current from PB
    I(VDD, TAIL) <+ g_tail * (dvdd - V(PB, VSSQ));
    I(TAIL, VDD) <+ c_tail * ddt(V(TAIL, VDD));
    I(TAIL, PB) <+ c_tail_pb * ddt(V(TAIL, PB));

    // mirror, diode side: cascode D to XD, lower device XD to VSS
    I(D, XD) <+ gm_c * (V(NCAS, VSSQ) - V(XD, VSSQ)) + gmb_c * (dvss - V(XD, VSSQ)) + gds_c * (V(D, VSSQ) - V(XD, VSSQ));
    I(XD, VSS) <+ gm_n * (V(D, VSSQ) - dvss) + g_o * (V(XD, VSSQ) - dvss);
    I(D, VSS) <+ c_d * ddt(V(D, VSS));
    I(XD, VSS) <+ c_xd * ddt(V(XD, VSS));

    // mirror, output side: cascode G to X with its body and drain terms, lower device X to VSS
    I(G, X) <+ gm_c * (V(NCAS, VSSQ) - V(X, VSSQ)) + gmb_c * (dvss - V(X, VSSQ)) + gds_c * (V(G, VSSQ) - V(X, VSSQ));
    I(X, VSS) <+ gm_n * (V(D, VSSQ) - dvss) + g_o * (V(X, VSSQ) - dvss);
    I(X, VSS) <+ c_x * ddt(V(X, VSS));
    I(G, VSS) <+ c_g * ddt(V(G, VSS));

    // compensation capacitor from VOUT into the cascode's source; its zero lies at gm_c / cc
    I(X, VOUT) <+ cc * ddt(V(X, VOUT));
    I(VOUT, VSS) <+ c_cc_plate * ddt(V(VOUT, VSS));

    // NCAS diode to VSSQ, its body term from VSS, its bias from PB
    I(NCAS, VSSQ) <+ g_b * V(NCAS, VSSQ) + gmb_b * dvss;
    I(VDD, NCAS) <+ g_f * (dvdd - V(PB, VSSQ));
    I(NCAS, VSSQ) <+ c_n * ddt(V(NCAS, VSSQ));
    I(NCAS, VSS) <+ c_gb * ddt(V(NCAS, VSS));

    // G held between its limits, which only a large step reaches
    g_true = g_op + V(G, VSSQ);
    knee = 0.02;
    I(G, VSS) <+ 1e-3 * (softplus(g_true - g_high, knee) - softplus(g_low - g_true, knee));

    // second stage: M2 cut off smoothly at zero current
    i_m2 = softplus(i_load_op - i_out_op + gm2 * (V(G, VSSQ) - dvss) + g_o2 * (dvout - dvss), 0.05 * (i_load_op - i_out_op));
    i_ld = i_load_op + gm3 * (dvdd - V(PB, VSSQ)) - g_load * (dvout - dvdd);
    I(VOUT, VSS) <+ i_m2;
    I(VDD, VOUT) <+ i_ld;

    // output range: the load and M2 leave saturation near the rails, held here as a stiff clamp that
    // is off by many decades at the operating point, so that it leaves the small-signal model alone
    I(VOUT, VSSQ) <+ 0.1 * (softplus(V(VOUT, VSSQ) - vout_high, 0.01) - softplus(vout_low - V(VOUT, VSSQ), 0.01));

    // G's load and damping network
    I(G, VSS) <+ c_g2 * ddt(V(G, VSS));
    I(G, GZ) <+ (V(G, VSSQ) - V(GZ, VSSQ)) / r_z;
    I(GZ, VSS) <+ c_z * ddt(V(GZ, VSS));
    I(G, VOUT) <+ c_gd2 * ddt(V(G, VOUT));
    I(VOUT, VSS) <+ c_out * ddt(V(VOUT, VSS));
    I(VOUT, PB) <+ c_gd3 * ddt(V(VOUT, PB));

    // reference: PB's diode to VDD and its pull from VSS
    I(PB, VDD) <+ g_ref * (V(PB, VSSQ) - dvdd) + c_pb * ddt(V(PB, VDD));
    I(PB, VSS) <+ c_pb_vss * ddt(V(PB, VSS));
    I(VDD, PB) <+ g_ref_vss * dvss;

    // divider
    I(VSENSE, FB) <+ V(VSENSE, FB) / r_top + c_top * ddt(V(VSENSE, FB));
    I(FB, VSSQ) <+ V(FB, VSSQ) / r_bottom;
    I(FB, VSS) <+ c_fb * ddt(V(FB, VSS));
    I(VSENSE, VSS) <+ c_sense * ddt(V(VSENSE, VSS));
  end
endmodule
