// ============================================================================
// pudrin.va  Behavioural two-port of the Pudrin element
// ============================================================================

`include "disciplines.vams"
`include "constants.vams"

// series R and C from a to b through the inner node x
`define SERIES_RC(a, b, x, r, c) \
    V(a, x) <+ (r) * I(a, x); \
    I(x, b) <+ (c) * ddt(V(x, b));

// complex pole pair of the driver, state (zr, zi) driven by the wave w
`define POLE_PAIR(zr, zi, sigma, omega, w) \
    I(zr) <+ ddt(V(zr)) / w0 - (sigma) * V(zr) + (omega) * V(zi) - (w); \
    I(zi) <+ ddt(V(zi)) / w0 - (omega) * V(zr) - (sigma) * V(zi);

`define REAL_POLE(z, sigma, w) \
    I(z) <+ ddt(V(z)) / w0 - (sigma) * V(z) - (w);

module pudrin(rfin, rfout);
  inout rfin, rfout;
  electrical rfin, rfout;

  // hybrid and input block
  electrical hin, cin_x, thru, cpl, iso, mpri, msec;

  // loads A (thru) and B (cpl) and their shared vmid node
  electrical qa, la, l1a_x, ga_x, ja_x, gqa_x, jqa_x, csa_x;
  electrical qb, lb, l1b_x, gb_x, jb_x, gqb_x, jqb_x, csb_x;
  electrical vm, ret_x;
  electrical gnd;
  ground gnd;

  // driver states: input wave a1 through the poles, leaving wave a2 through the poles
  electrical z1r_1, z1i_1, z1r_2, z1i_2, z1r_3, z1i_3, z1r_4, z1i_4, z1_5, z1_6, z1_7, z1_8;
  electrical z2r_1, z2i_1, z2r_2, z2i_2, z2r_3, z2i_3, z2r_4, z2i_4, z2_5, z2_6, z2_7, z2_8;

  branch (hin, mpri) primary;
  branch (cpl, msec) secondary;

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------
  // state codes and the DAC's step
  (* type="instance" *) parameter integer code1 = 0 from [0:127];
  (* type="instance" *) parameter integer code2 = 0 from [0:127];
  parameter real    vlsb  = 4.31e-3 from (0:inf);

  // varactor at taps 0 to 127: 17 points of the gate branch (series R and C with a parallel G)
  // and of the junction branch (series R and C)
  parameter real cgate_00 = 180f, cgate_01 = 180f, cgate_02 = 180f, cgate_03 = 180f, cgate_04 = 180f,
                 cgate_05 = 180f, cgate_06 = 180f, cgate_07 = 180f, cgate_08 = 180f, cgate_09 = 180f,
                 cgate_10 = 180f, cgate_11 = 180f, cgate_12 = 180f, cgate_13 = 180f, cgate_14 = 180f,
                 cgate_15 = 180f, cgate_16 = 180f;
  parameter real ggate_00 = 0, ggate_01 = 0, ggate_02 = 0, ggate_03 = 0, ggate_04 = 0, ggate_05 = 0,
                 ggate_06 = 0, ggate_07 = 0, ggate_08 = 0, ggate_09 = 0, ggate_10 = 0, ggate_11 = 0,
                 ggate_12 = 0, ggate_13 = 0, ggate_14 = 0, ggate_15 = 0, ggate_16 = 0;
  parameter real rgate_00 = 0, rgate_01 = 0, rgate_02 = 0, rgate_03 = 0, rgate_04 = 0, rgate_05 = 0,
                 rgate_06 = 0, rgate_07 = 0, rgate_08 = 0, rgate_09 = 0, rgate_10 = 0, rgate_11 = 0,
                 rgate_12 = 0, rgate_13 = 0, rgate_14 = 0, rgate_15 = 0, rgate_16 = 0;
  parameter real cjunc_00 = 50f, cjunc_01 = 50f, cjunc_02 = 50f, cjunc_03 = 50f, cjunc_04 = 50f,
                 cjunc_05 = 50f, cjunc_06 = 50f, cjunc_07 = 50f, cjunc_08 = 50f, cjunc_09 = 50f,
                 cjunc_10 = 50f, cjunc_11 = 50f, cjunc_12 = 50f, cjunc_13 = 50f, cjunc_14 = 50f,
                 cjunc_15 = 50f, cjunc_16 = 50f;
  parameter real rjunc_00 = 0, rjunc_01 = 0, rjunc_02 = 0, rjunc_03 = 0, rjunc_04 = 0, rjunc_05 = 0,
                 rjunc_06 = 0, rjunc_07 = 0, rjunc_08 = 0, rjunc_09 = 0, rjunc_10 = 0, rjunc_11 = 0,
                 rjunc_12 = 0, rjunc_13 = 0, rjunc_14 = 0, rjunc_15 = 0, rjunc_16 = 0;

  // wiring of the C2 node beyond that of the C1 node
  parameter real cq_vmid = 0;
  parameter real cq_gnd  = 0;

  // Cs with its loss, the L1 node, the RF return of one core and the vmid net
  parameter real cs       = 0.82p from (0:inf);
  parameter real rs       = 0;
  parameter real cl       = 0;
  parameter real cret     = 4.9p from (0:inf);
  parameter real rret     = 0;
  parameter real cwire_vm = 30f;
  parameter real rvmid    = 300 from (0:inf);

  // DC return of the nodes that only capacitors reach; 1 nS against the tens of mS at 28 GHz
  parameter real rleak = 1G from (0:inf);

  // lumped inductors, Q at fq
  parameter real l1    = 500p from (0:inf);
  parameter real qind  = 15 from (0:inf);
  parameter real fq    = 28G from (0:inf);
  parameter real lwind = 401.9p from (0:inf);
  parameter real mutual = 284.2p from [0:inf);
  parameter real cy    = 47f;
  parameter real cx    = 114f;
  parameter real cin   = 2p from (0:inf);
  parameter real rcin  = 0;

  // wire loads of the element
  parameter real cwire_in  = 10f;
  parameter real cwire_iso = 8f;
  parameter real cwire_out = 10f;

  // driver: S11, S21, S22 as constants plus pole-residue sums, poles and residues over w0
  parameter real z0 = 50 from (0:inf);
  parameter real pole1_re = -1, pole1_im = 0, pole2_re = -1, pole2_im = 0;
  parameter real pole3_re = -1, pole3_im = 0, pole4_re = -1, pole4_im = 0;
  parameter real pole5 = -1, pole6 = -1, pole7 = -1, pole8 = -1;
  parameter real s11_0 = 0, s21_0 = 0, s22_0 = 0;
  parameter real s11_1_re = 0, s11_1_im = 0, s11_2_re = 0, s11_2_im = 0;
  parameter real s11_3_re = 0, s11_3_im = 0, s11_4_re = 0, s11_4_im = 0, s11_5 = 0, s11_6 = 0, s11_7 = 0, s11_8 = 0;
  parameter real s21_1_re = 0, s21_1_im = 0, s21_2_re = 0, s21_2_im = 0;
  parameter real s21_3_re = 0, s21_3_im = 0, s21_4_re = 0, s21_4_im = 0, s21_5 = 0, s21_6 = 0, s21_7 = 0, s21_8 = 0;
  parameter real s22_1_re = 0, s22_1_im = 0, s22_2_re = 0, s22_2_im = 0;
  parameter real s22_3_re = 0, s22_3_im = 0, s22_4_re = 0, s22_4_im = 0, s22_5 = 0, s22_6 = 0, s22_7 = 0, s22_8 = 0;

  // leaving compression: the forward wave saturates at bsat
  parameter real bsat = 1 from (0:inf);

  // ---------------------------------------------------------------------------
  // Varactor table
  // ---------------------------------------------------------------------------
  analog function real pick;
    input k, y00, y01, y02, y03, y04, y05, y06, y07, y08, y09, y10, y11, y12, y13, y14, y15, y16;
    integer k;
    real y00, y01, y02, y03, y04, y05, y06, y07, y08, y09, y10, y11, y12, y13, y14, y15, y16;
    begin
      case (k)
        0:  pick = y00;   1:  pick = y01;   2:  pick = y02;   3:  pick = y03;
        4:  pick = y04;   5:  pick = y05;   6:  pick = y06;   7:  pick = y07;
        8:  pick = y08;   9:  pick = y09;   10: pick = y10;   11: pick = y11;
        12: pick = y12;   13: pick = y13;   14: pick = y14;   15: pick = y15;
        default: pick = y16;
      endcase
    end
  endfunction

  // Catmull-Rom spline through 17 points spaced evenly over x = 0 to 16
  analog function real spline;
    input x, y00, y01, y02, y03, y04, y05, y06, y07, y08, y09, y10, y11, y12, y13, y14, y15, y16;
    real x, y00, y01, y02, y03, y04, y05, y06, y07, y08, y09, y10, y11, y12, y13, y14, y15, y16;
    integer k;
    real t, before, low, high, after, slope_low, slope_high;
    begin
      k = floor(x);
      if (k < 0) k = 0;
      if (k > 15) k = 15;
      t = x - k;
      before = pick(k > 0 ? k - 1 : 0, y00, y01, y02, y03, y04, y05, y06, y07, y08, y09, y10, y11, y12, y13, y14, y15, y16);
      low    = pick(k,                 y00, y01, y02, y03, y04, y05, y06, y07, y08, y09, y10, y11, y12, y13, y14, y15, y16);
      high   = pick(k + 1,             y00, y01, y02, y03, y04, y05, y06, y07, y08, y09, y10, y11, y12, y13, y14, y15, y16);
      after  = pick(k < 15 ? k + 2 : 16, y00, y01, y02, y03, y04, y05, y06, y07, y08, y09, y10, y11, y12, y13, y14, y15, y16);
      slope_low  = k == 0  ? high - low : (high - before) / 2;
      slope_high = k == 15 ? high - low : (after - low) / 2;
      spline = (2 * t * t * t - 3 * t * t + 1) * low + (t * t * t - 2 * t * t + t) * slope_low
             + (-2 * t * t * t + 3 * t * t) * high + (t * t * t - t * t) * slope_high;
    end
  endfunction


  // ---------------------------------------------------------------------------
  // Equations
  // ---------------------------------------------------------------------------
  real w0, x1, x2, cg1, gg1, rg1, cj1, rj1, cg2, gg2, rg2, cj2, rj2;
  real a1, a2, reflected, forward, leaving;

  analog begin
    w0 = 2 * `M_PI * fq;

    // taps as table coordinates: the table spans codes 0 to 127 in 16 steps
    x1 = code1 * 16.0 / 127;
    x2 = code2 * 16.0 / 127;
    cg1 = spline(x1, cgate_00, cgate_01, cgate_02, cgate_03, cgate_04, cgate_05,
                 cgate_06, cgate_07, cgate_08, cgate_09, cgate_10, cgate_11,
                 cgate_12, cgate_13, cgate_14, cgate_15, cgate_16);
    gg1 = spline(x1, ggate_00, ggate_01, ggate_02, ggate_03, ggate_04, ggate_05,
                 ggate_06, ggate_07, ggate_08, ggate_09, ggate_10, ggate_11,
                 ggate_12, ggate_13, ggate_14, ggate_15, ggate_16);
    rg1 = spline(x1, rgate_00, rgate_01, rgate_02, rgate_03, rgate_04, rgate_05,
                 rgate_06, rgate_07, rgate_08, rgate_09, rgate_10, rgate_11,
                 rgate_12, rgate_13, rgate_14, rgate_15, rgate_16);
    cj1 = spline(x1, cjunc_00, cjunc_01, cjunc_02, cjunc_03, cjunc_04, cjunc_05,
                 cjunc_06, cjunc_07, cjunc_08, cjunc_09, cjunc_10, cjunc_11,
                 cjunc_12, cjunc_13, cjunc_14, cjunc_15, cjunc_16);
    rj1 = spline(x1, rjunc_00, rjunc_01, rjunc_02, rjunc_03, rjunc_04, rjunc_05,
                 rjunc_06, rjunc_07, rjunc_08, rjunc_09, rjunc_10, rjunc_11,
                 rjunc_12, rjunc_13, rjunc_14, rjunc_15, rjunc_16);
    cg2 = spline(x2, cgate_00, cgate_01, cgate_02, cgate_03, cgate_04, cgate_05,
                 cgate_06, cgate_07, cgate_08, cgate_09, cgate_10, cgate_11,
                 cgate_12, cgate_13, cgate_14, cgate_15, cgate_16);
    gg2 = spline(x2, ggate_00, ggate_01, ggate_02, ggate_03, ggate_04, ggate_05,
                 ggate_06, ggate_07, ggate_08, ggate_09, ggate_10, ggate_11,
                 ggate_12, ggate_13, ggate_14, ggate_15, ggate_16);
    rg2 = spline(x2, rgate_00, rgate_01, rgate_02, rgate_03, rgate_04, rgate_05,
                 rgate_06, rgate_07, rgate_08, rgate_09, rgate_10, rgate_11,
                 rgate_12, rgate_13, rgate_14, rgate_15, rgate_16);
    cj2 = spline(x2, cjunc_00, cjunc_01, cjunc_02, cjunc_03, cjunc_04, cjunc_05,
                 cjunc_06, cjunc_07, cjunc_08, cjunc_09, cjunc_10, cjunc_11,
                 cjunc_12, cjunc_13, cjunc_14, cjunc_15, cjunc_16);
    rj2 = spline(x2, rjunc_00, rjunc_01, rjunc_02, rjunc_03, rjunc_04, rjunc_05,
                 rjunc_06, rjunc_07, rjunc_08, rjunc_09, rjunc_10, rjunc_11,
                 rjunc_12, rjunc_13, rjunc_14, rjunc_15, rjunc_16);

    // DC returns
    I(rfin) <+ V(rfin) / rleak;
    I(thru) <+ V(thru) / rleak;
    I(qa)   <+ V(qa) / rleak;
    I(cpl)  <+ V(cpl) / rleak;
    I(qb)   <+ V(qb) / rleak;

    // a spline between points held at zero must not turn the gate's series R negative
    rg1 = max(rg1, 0);
    rg2 = max(rg2, 0);

    // input block and wire loads
    `SERIES_RC(rfin, hin, cin_x, rcin, cin)
    I(rfin)  <+ cwire_in * ddt(V(rfin));
    I(iso)   <+ cwire_iso * ddt(V(iso));
    I(rfout) <+ cwire_out * ddt(V(rfout));

    // hybrid: coupled windings dotted at hin and cpl, port and coupling capacitors
    V(primary)   <+ lwind * ddt(I(primary)) + mutual * ddt(I(secondary));
    V(secondary) <+ lwind * ddt(I(secondary)) + mutual * ddt(I(primary));
    I(mpri, thru) <+ V(mpri, thru) / (w0 * lwind / qind);
    I(msec, iso)  <+ V(msec, iso) / (w0 * lwind / qind);
    I(hin)  <+ cy * ddt(V(hin));
    I(thru) <+ cy * ddt(V(thru));
    I(cpl)  <+ cy * ddt(V(cpl));
    I(iso)  <+ cy * ddt(V(iso));
    I(hin, cpl)  <+ cx * ddt(V(hin, cpl));
    I(thru, iso) <+ cx * ddt(V(thru, iso));

    // load A on thru: C1 at thru, C2 at qa, Cs from qa to la, L1 from la to thru
    I(thru, vm) <+ gg1 * V(thru, vm);
    `SERIES_RC(thru, vm, ga_x, rg1, cg1)
    `SERIES_RC(thru, gnd, ja_x, rj1, cj1)
    I(qa, vm) <+ gg2 * V(qa, vm);
    `SERIES_RC(qa, vm, gqa_x, rg2, cg2)
    `SERIES_RC(qa, gnd, jqa_x, rj2, cj2)
    I(qa, vm) <+ cq_vmid * ddt(V(qa, vm));
    I(qa)     <+ cq_gnd * ddt(V(qa));
    `SERIES_RC(qa, la, csa_x, rs, cs)
    I(la) <+ cl * ddt(V(la));
    V(la, l1a_x) <+ l1 * ddt(I(la, l1a_x));
    I(l1a_x, thru) <+ V(l1a_x, thru) / (w0 * l1 / qind);

    // load B on cpl, the same
    I(cpl, vm) <+ gg1 * V(cpl, vm);
    `SERIES_RC(cpl, vm, gb_x, rg1, cg1)
    `SERIES_RC(cpl, gnd, jb_x, rj1, cj1)
    I(qb, vm) <+ gg2 * V(qb, vm);
    `SERIES_RC(qb, vm, gqb_x, rg2, cg2)
    `SERIES_RC(qb, gnd, jqb_x, rj2, cj2)
    I(qb, vm) <+ cq_vmid * ddt(V(qb, vm));
    I(qb)     <+ cq_gnd * ddt(V(qb));
    `SERIES_RC(qb, lb, csb_x, rs, cs)
    I(lb) <+ cl * ddt(V(lb));
    V(lb, l1b_x) <+ l1 * ddt(I(lb, l1b_x));
    I(l1b_x, cpl) <+ V(l1b_x, cpl) / (w0 * l1 / qind);

    // shared vmid net: both RF returns, its wire and the divider
    `SERIES_RC(vm, gnd, ret_x, rret / 2, 2 * cret)
    I(vm) <+ cwire_vm * ddt(V(vm)) + V(vm) / rvmid;

    // driver: waves a = v + z0 i into each port and b = v - z0 i out of it
    // The states carry the pole parts, so each port is solved for its wave a in closed form
    // before the states that it drives.
    reflected = 2 * (s11_1_re * V(z1r_1) - s11_1_im * V(z1i_1)) + 2 * (s11_2_re * V(z1r_2) - s11_2_im * V(z1i_2))
              + 2 * (s11_3_re * V(z1r_3) - s11_3_im * V(z1i_3)) + 2 * (s11_4_re * V(z1r_4) - s11_4_im * V(z1i_4))
              + s11_5 * V(z1_5) + s11_6 * V(z1_6) + s11_7 * V(z1_7) + s11_8 * V(z1_8);
    a1 = (2 * V(iso) - reflected) / (1 + s11_0);
    I(iso) <+ (a1 - V(iso)) / z0;
    `POLE_PAIR(z1r_1, z1i_1, pole1_re, pole1_im, a1)
    `POLE_PAIR(z1r_2, z1i_2, pole2_re, pole2_im, a1)
    `POLE_PAIR(z1r_3, z1i_3, pole3_re, pole3_im, a1)
    `POLE_PAIR(z1r_4, z1i_4, pole4_re, pole4_im, a1)
    `REAL_POLE(z1_5, pole5, a1)
    `REAL_POLE(z1_6, pole6, a1)
    `REAL_POLE(z1_7, pole7, a1)
    `REAL_POLE(z1_8, pole8, a1)

    forward = s21_0 * a1
            + 2 * (s21_1_re * V(z1r_1) - s21_1_im * V(z1i_1)) + 2 * (s21_2_re * V(z1r_2) - s21_2_im * V(z1i_2))
            + 2 * (s21_3_re * V(z1r_3) - s21_3_im * V(z1i_3)) + 2 * (s21_4_re * V(z1r_4) - s21_4_im * V(z1i_4))
            + s21_5 * V(z1_5) + s21_6 * V(z1_6) + s21_7 * V(z1_7) + s21_8 * V(z1_8);
    leaving = bsat * tanh(forward / bsat)
            + 2 * (s22_1_re * V(z2r_1) - s22_1_im * V(z2i_1)) + 2 * (s22_2_re * V(z2r_2) - s22_2_im * V(z2i_2))
            + 2 * (s22_3_re * V(z2r_3) - s22_3_im * V(z2i_3)) + 2 * (s22_4_re * V(z2r_4) - s22_4_im * V(z2i_4))
            + s22_5 * V(z2_5) + s22_6 * V(z2_6) + s22_7 * V(z2_7) + s22_8 * V(z2_8);
    a2 = (2 * V(rfout) - leaving) / (1 + s22_0);
    I(rfout) <+ (a2 - V(rfout)) / z0;
    `POLE_PAIR(z2r_1, z2i_1, pole1_re, pole1_im, a2)
    `POLE_PAIR(z2r_2, z2i_2, pole2_re, pole2_im, a2)
    `POLE_PAIR(z2r_3, z2i_3, pole3_re, pole3_im, a2)
    `POLE_PAIR(z2r_4, z2i_4, pole4_re, pole4_im, a2)
    `REAL_POLE(z2_5, pole5, a2)
    `REAL_POLE(z2_6, pole6, a2)
    `REAL_POLE(z2_7, pole7, a2)
    `REAL_POLE(z2_8, pole8, a2)
  end
endmodule
