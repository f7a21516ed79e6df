// drtia_core behavioural model, written by drtia views (do not edit: the
// parameters are fitted to the transistor-level results listed below).
// fitted to: build/results/core_ac_all_tt_v1.8_t27_sch_cpd4.5e-13_cl1e-13_cg_full.tsv, build/results/core_op_all_tt_v1.8_t27_sch_cpd4.5e-13_cl1e-13_cg_full.tsv, build/results/core_noise_all_tt_v1.8_t27_sch_cpd4.5e-13_cl1e-13_cg_full.tsv, build/results/core_im3_all_tt_v1.8_t27_sch_cpd4.5e-13_cl1e-13_cg_full.tsv
// Per gain code (B4..B1 thermometer, VDD/2 threshold): OUTP-OUTM =
// Vs*tanh(Zt*Iin*H(s)/Vs), H(s) second order with f0 and Q; a white input
// noise current; output common mode vocm; supply current idd.
// The input is a 10 Ohm differential current sensor (a virtual ground for
// the photodiode), each input held at vocm through 1 MOhm.
`include "disciplines.vams"
module drtia_core(VDD, VSS, INP, INM, OUTP, OUTM, IBIAS, B1, B2, B3, B4);
  inout VDD, VSS, INP, INM, OUTP, OUTM, IBIAS, B1, B2, B3, B4;
  electrical VDD, VSS, INP, INM, OUTP, OUTM, IBIAS, B1, B2, B3, B4, x1, x2;
  parameter real zt0 = 1051.39;   // Ohm, code 0000
  parameter real f00 = 8.74624e+08;   // Hz
  parameter real q0 = 0.59;
  parameter real in0 = 9.55527e-12;   // A/rtHz input noise
  parameter real vs0 = 0.658527;   // V, tanh compression (IM3 -49.8 dBc)
  parameter real zt1 = 1660.26;   // Ohm, code 0001
  parameter real f01 = 7.10088e+08;   // Hz
  parameter real q1 = 0.595;
  parameter real in1 = 6.79111e-12;   // A/rtHz input noise
  parameter real vs1 = 0.83474;   // V, tanh compression (IM3 -53.9 dBc)
  parameter real zt2 = 2621.25;   // Ohm, code 0011
  parameter real f02 = 6.31508e+08;   // Hz
  parameter real q2 = 0.57;
  parameter real in2 = 5.10217e-12;   // A/rtHz input noise
  parameter real vs2 = 1.02276;   // V, tanh compression (IM3 -57.4 dBc)
  parameter real zt3 = 4151.39;   // Ohm, code 0111
  parameter real f03 = 5.97439e+08;   // Hz
  parameter real q3 = 0.555;
  parameter real in3 = 3.86783e-12;   // A/rtHz input noise
  parameter real vs3 = 1.24521;   // V, tanh compression (IM3 -60.8 dBc)
  parameter real zt4 = 6569.18;   // Ohm, code 1111
  parameter real f04 = 6.5665e+08;   // Hz
  parameter real q4 = 0.56;
  parameter real in4 = 3.01325e-12;   // A/rtHz input noise
  parameter real vs4 = 1.5671;   // V, tanh compression (IM3 -64.8 dBc)
  parameter real vocm = 0.569485;   // V
  parameter real idd = 0.0039541;    // A
  parameter real rin = 10.0;
  real zt, f0, q, inn, vs, w0, u, vth, vd;
  integer k;
  analog begin
    vth = V(VDD, VSS) / 2.0;
    k = (V(B1, VSS) > vth) + (V(B2, VSS) > vth) + (V(B3, VSS) > vth) + (V(B4, VSS) > vth);
      if (k == 0) begin zt = zt0; f0 = f00; q = q0; inn = in0; vs = vs0; end
      else if (k == 1) begin zt = zt1; f0 = f01; q = q1; inn = in1; vs = vs1; end
      else if (k == 2) begin zt = zt2; f0 = f02; q = q2; inn = in2; vs = vs2; end
      else if (k == 3) begin zt = zt3; f0 = f03; q = q3; inn = in3; vs = vs3; end
      else if (k == 4) begin zt = zt4; f0 = f04; q = q4; inn = in4; vs = vs4; end
    w0 = 2.0 * 3.141592653589793 * f0;
    I(INP, INM) <+ V(INP, INM) / rin;
    I(INP, INM) <+ white_noise(inn * inn, "input");
    I(INP, VSS) <+ (V(INP, VSS) - vocm) / 1.0e6;
    I(INM, VSS) <+ (V(INM, VSS) - vocm) / 1.0e6;
    I(IBIAS, VSS) <+ V(IBIAS, VSS) / 1.0e6;
    u = zt * V(INP, INM) / rin;
    I(x1) <+ ddt(V(x1)) / w0 - V(x2);
    I(x2) <+ ddt(V(x2)) / w0 - (u - V(x1)) + V(x2) / q;
    vd = vs * tanh(V(x1) / vs);
    V(OUTP, VSS) <+ vocm + vd / 2.0;
    V(OUTM, VSS) <+ vocm - vd / 2.0;
    I(VDD, VSS) <+ idd;
  end
endmodule
