// drtia_rx behavioural model, written by drtia views (do not edit: the
// parameters are fitted to the transistor-level results listed below).
// fitted to: build/results/rx_ac_all_tt_v1.8_t27_sch_cpd4.5e-13_cl1e-13_cg_short.tsv, build/results/rx_noise_1111:111111+0000:000000+0001:000000+0011:000000+0111:000000+1111:000000+1111:000001+1111:000011+1111:000111+1111:001111+1111:011111_tt_v1.8_t27_sch_cpd4.5e-13_cl1e-13_cg_short.tsv, build/results/rx_lin_0000:000000+1111:000000+1111:111111_tt_v1.8_t27_sch_cpd4.5e-13_cl1e-13_cg_short.tsv, build/results/rx_op_0000:000000+1111:111111_tt_v1.8_t27_sch_cpd4.5e-13_cl1e-13_cg_short.tsv
// The receiver chain from the photocurrent (INP - INM) to its 50 Ohm loads.
// Codes: B4..B1 the core's thermometer code, G6..G1 the VGA's (VDD/2
// threshold). The AGC's pairs: k = core state (0..4) with the VGA at 0 dB,
// then k = 4 + VGA state with the core at its top code. A code outside the
// pairs (core below its top with VGA gain) takes the dynamics of the pair
// with its VGA state and the gain of both steps (not held against the
// transistor level).
// Per pair: a loaded transimpedance Zt (across two loads of 50 Ohm per side)
// with a second-order low-pass (f0, Q) and a first-order high-pass (fl);
// a tanh compression of the unloaded output (vs); a white input noise
// current. Each output is vocm + vd/2 behind rout + lout (per side).
// The input is a 10 Ohm differential current sensor (a virtual ground for
// the photodiode), each input held at vicm through 1 MOhm.
`include "disciplines.vams"
module drtia_rx(VDD, VSS, INP, INM, OUTP, OUTM, B1, B2, B3, B4, G1, G2, G3, G4, G5, G6);
  inout VDD, VSS, INP, INM, OUTP, OUTM, B1, B2, B3, B4, G1, G2, G3, G4, G5, G6;
  electrical VDD, VSS, INP, INM, OUTP, OUTM, B1, B2, B3, B4, G1, G2, G3, G4, G5, G6, x1, x2, x3, op, om;
  branch (OUTP, op) bp;
  branch (OUTM, om) bm;
  // pair 0, 0000:000000
  parameter real zt_0 = 463.226;   // Ohm, to the loads (53.32 dBOhm)
  parameter real f0_0 = 4.98659e+08;   // Hz
  parameter real q_0 = 0.61;
  parameter real fl_0 = 2.02609e+06;   // Hz, lower corner
  parameter real in_0 = 1.01984e-10;   // A/rtHz input noise
  parameter real vs_0 = 0.42126;   // V, tanh compression (IM3 -45.2 dBc, corrected -0.50 dB from the model's own two-tone run)
  parameter real idd_0 = 0.010397;   // A
  // pair 1, 0001:000000 (IM3 interpolated between the measured pairs)
  parameter real zt_1 = 736.022;   // Ohm, to the loads (57.34 dBOhm)
  parameter real f0_1 = 4.30338e+08;   // Hz
  parameter real q_1 = 0.61;
  parameter real fl_1 = 2.02618e+06;   // Hz, lower corner
  parameter real in_1 = 6.4714e-11;   // A/rtHz input noise
  parameter real vs_1 = 0.463052;   // V, tanh compression (IM3 -46.9 dBc, corrected -0.53 dB from the model's own two-tone run)
  parameter real idd_1 = 0.0103967;   // A
  // pair 2, 0011:000000 (IM3 interpolated between the measured pairs)
  parameter real zt_2 = 1158.5;   // Ohm, to the loads (61.28 dBOhm)
  parameter real f0_2 = 3.89678e+08;   // Hz
  parameter real q_2 = 0.61;
  parameter real fl_2 = 2.02636e+06;   // Hz, lower corner
  parameter real in_2 = 4.14541e-11;   // A/rtHz input noise
  parameter real vs_2 = 0.508989;   // V, tanh compression (IM3 -48.6 dBc, corrected -0.57 dB from the model's own two-tone run)
  parameter real idd_2 = 0.0103963;   // A
  // pair 3, 0111:000000 (IM3 interpolated between the measured pairs)
  parameter real zt_3 = 1844.13;   // Ohm, to the loads (65.32 dBOhm)
  parameter real f0_3 = 3.34098e+08;   // Hz
  parameter real q_3 = 0.605;
  parameter real fl_3 = 2.0264e+06;   // Hz, lower corner
  parameter real in_3 = 2.65371e-11;   // A/rtHz input noise
  parameter real vs_3 = 0.559483;   // V, tanh compression (IM3 -50.3 dBc, corrected -0.60 dB from the model's own two-tone run)
  parameter real idd_3 = 0.010396;   // A
  // pair 4, 1111:000000
  parameter real zt_4 = 2958.01;   // Ohm, to the loads (69.42 dBOhm)
  parameter real f0_4 = 3.08155e+08;   // Hz
  parameter real q_4 = 0.61;
  parameter real fl_4 = 2.02659e+06;   // Hz, lower corner
  parameter real in_4 = 1.68369e-11;   // A/rtHz input noise
  parameter real vs_4 = 0.614987;   // V, tanh compression (IM3 -52.0 dBc, corrected -0.64 dB from the model's own two-tone run)
  parameter real idd_4 = 0.0103957;   // A
  // pair 5, 1111:000001 (IM3 interpolated between the measured pairs)
  parameter real zt_5 = 4679.11;   // Ohm, to the loads (73.40 dBOhm)
  parameter real f0_5 = 3.04167e+08;   // Hz
  parameter real q_5 = 0.615;
  parameter real fl_5 = 2.02652e+06;   // Hz, lower corner
  parameter real in_5 = 1.1541e-11;   // A/rtHz input noise
  parameter real vs_5 = 0.633013;   // V, tanh compression (IM3 -52.5 dBc, corrected -0.67 dB from the model's own two-tone run)
  parameter real idd_5 = 0.0103954;   // A
  // pair 6, 1111:000011 (IM3 interpolated between the measured pairs)
  parameter real zt_6 = 7419.48;   // Ohm, to the loads (77.41 dBOhm)
  parameter real f0_6 = 3.02562e+08;   // Hz
  parameter real q_6 = 0.615;
  parameter real fl_6 = 2.02652e+06;   // Hz, lower corner
  parameter real in_6 = 8.23487e-12;   // A/rtHz input noise
  parameter real vs_6 = 0.651568;   // V, tanh compression (IM3 -53.0 dBc, corrected -0.70 dB from the model's own two-tone run)
  parameter real idd_6 = 0.010395;   // A
  // pair 7, 1111:000111 (IM3 interpolated between the measured pairs)
  parameter real zt_7 = 11769.1;   // Ohm, to the loads (81.41 dBOhm)
  parameter real f0_7 = 3.00134e+08;   // Hz
  parameter real q_7 = 0.615;
  parameter real fl_7 = 2.02651e+06;   // Hz, lower corner
  parameter real in_7 = 6.19919e-12;   // A/rtHz input noise
  parameter real vs_7 = 0.670667;   // V, tanh compression (IM3 -53.6 dBc, corrected -0.73 dB from the model's own two-tone run)
  parameter real idd_7 = 0.0103947;   // A
  // pair 8, 1111:001111 (IM3 interpolated between the measured pairs)
  parameter real zt_8 = 18678;   // Ohm, to the loads (85.43 dBOhm)
  parameter real f0_8 = 2.97601e+08;   // Hz
  parameter real q_8 = 0.615;
  parameter real fl_8 = 2.02651e+06;   // Hz, lower corner
  parameter real in_8 = 4.96103e-12;   // A/rtHz input noise
  parameter real vs_8 = 0.690326;   // V, tanh compression (IM3 -54.1 dBc, corrected -0.76 dB from the model's own two-tone run)
  parameter real idd_8 = 0.0103944;   // A
  // pair 9, 1111:011111 (IM3 interpolated between the measured pairs)
  parameter real zt_9 = 29588.8;   // Ohm, to the loads (89.42 dBOhm)
  parameter real f0_9 = 2.95925e+08;   // Hz
  parameter real q_9 = 0.62;
  parameter real fl_9 = 2.02647e+06;   // Hz, lower corner
  parameter real in_9 = 4.21697e-12;   // A/rtHz input noise
  parameter real vs_9 = 0.710561;   // V, tanh compression (IM3 -54.6 dBc, corrected -0.79 dB from the model's own two-tone run)
  parameter real idd_9 = 0.010394;   // A
  // pair 10, 1111:111111
  parameter real zt_10 = 46833.4;   // Ohm, to the loads (93.41 dBOhm)
  parameter real f0_10 = 3.09609e+08;   // Hz
  parameter real q_10 = 0.62;
  parameter real fl_10 = 2.02658e+06;   // Hz, lower corner
  parameter real in_10 = 3.77119e-12;   // A/rtHz input noise
  parameter real vs_10 = 0.731389;   // V, tanh compression (IM3 -55.1 dBc, corrected -0.82 dB from the model's own two-tone run)
  parameter real idd_10 = 0.0103937;   // A
  parameter real vocm = 0.573862;   // V, output pins' DC
  parameter real vicm = 0.579567;   // V, inputs' DC
  parameter real rout = 52.5813;   // Ohm per side (real part of Zout at 100 MHz)
  parameter real lout = 2.31066e-09;   // H per side (its reactance at 100 MHz)
  parameter real rl = 50;      // Ohm, the load per side the Zt are measured into
  parameter real rin = 10.0;
  real zt, f0, q, fl, inn, vs, idd, w0, wl, u, vth, y, vd, g;
  integer kc, kv, k;
  analog begin
    vth = V(VDD, VSS) / 2.0;
    kc = (V(B1, VSS) > vth) + (V(B2, VSS) > vth) + (V(B3, VSS) > vth) + (V(B4, VSS) > vth);
    kv = (V(G1, VSS) > vth) + (V(G2, VSS) > vth) + (V(G3, VSS) > vth) + (V(G4, VSS) > vth) + (V(G5, VSS) > vth) + (V(G6, VSS) > vth);
    k = (kv == 0) ? kc : 4 + kv;
    g = 1.0;
    if (kv > 0 && kc < 4) begin
      // the core's step below its top code, applied to the VGA's pair
      if (kc == 0) g = zt_0 / zt_4;
      else if (kc == 1) g = zt_1 / zt_4;
      else if (kc == 2) g = zt_2 / zt_4;
      else g = zt_3 / zt_4;
    end
    if (k == 0) begin zt = zt_0; f0 = f0_0; q = q_0; fl = fl_0; inn = in_0; vs = vs_0; idd = idd_0; end
    else if (k == 1) begin zt = zt_1; f0 = f0_1; q = q_1; fl = fl_1; inn = in_1; vs = vs_1; idd = idd_1; end
    else if (k == 2) begin zt = zt_2; f0 = f0_2; q = q_2; fl = fl_2; inn = in_2; vs = vs_2; idd = idd_2; end
    else if (k == 3) begin zt = zt_3; f0 = f0_3; q = q_3; fl = fl_3; inn = in_3; vs = vs_3; idd = idd_3; end
    else if (k == 4) begin zt = zt_4; f0 = f0_4; q = q_4; fl = fl_4; inn = in_4; vs = vs_4; idd = idd_4; end
    else if (k == 5) begin zt = zt_5; f0 = f0_5; q = q_5; fl = fl_5; inn = in_5; vs = vs_5; idd = idd_5; end
    else if (k == 6) begin zt = zt_6; f0 = f0_6; q = q_6; fl = fl_6; inn = in_6; vs = vs_6; idd = idd_6; end
    else if (k == 7) begin zt = zt_7; f0 = f0_7; q = q_7; fl = fl_7; inn = in_7; vs = vs_7; idd = idd_7; end
    else if (k == 8) begin zt = zt_8; f0 = f0_8; q = q_8; fl = fl_8; inn = in_8; vs = vs_8; idd = idd_8; end
    else if (k == 9) begin zt = zt_9; f0 = f0_9; q = q_9; fl = fl_9; inn = in_9; vs = vs_9; idd = idd_9; end
    else if (k == 10) begin zt = zt_10; f0 = f0_10; q = q_10; fl = fl_10; inn = in_10; vs = vs_10; idd = idd_10; end
    zt = zt * g;
    w0 = 2.0 * 3.141592653589793 * f0;
    wl = 2.0 * 3.141592653589793 * fl;
    I(INP, INM) <+ V(INP, INM) / rin;
    I(INP, INM) <+ white_noise(inn * inn, "input");
    I(INP, VSS) <+ (V(INP, VSS) - vicm) / 1.0e6;
    I(INM, VSS) <+ (V(INM, VSS) - vicm) / 1.0e6;
    u = zt * V(INP, INM) / rin;
    // second-order low-pass: x1; first-order high-pass: x1 - x3
    I(x1) <+ ddt(V(x1)) / w0 - V(x2);
    I(x2) <+ ddt(V(x2)) / w0 - (u - V(x1)) + V(x2) / q;
    I(x3) <+ ddt(V(x3)) / wl + V(x3) - V(x1);
    y = (V(x1) - V(x3)) * (rl + rout) / rl;
    vd = vs * tanh(y / vs);
    V(op, VSS) <+ vocm + vd / 2.0;
    V(om, VSS) <+ vocm - vd / 2.0;
    V(bp) <+ rout * I(bp) + lout * ddt(I(bp));
    V(bm) <+ rout * I(bm) + lout * ddt(I(bm));
    I(VDD, VSS) <+ idd;
  end
endmodule
