// =============================================================================
// speckcentroid.va
// Behavioural model of the spot locator channel
// =============================================================================

`include "constants.vams"
`include "disciplines.vams"

// The pixel and flow devices are taken in weak inversion with their bulk at
// vss, I = I0 exp(Vg/(n UT) - Vs/(m UT)). The sense device and the level
// diodes, which set every winner's c, keep the drain's pull (dibl) and a slope
// factor that grows with the gate, n (1 + k x). The active resistors and the
// replica reach moderate inversion and follow the EKV law
// I = Is (F((Vp - Vs/m)/UT) - F((Vp - Vd/m)/UT)), F(x) = ln^2(1 + exp(x/2)),
// under which eight devices in series are one device of Is/8. Every parameter
// is fitted from simulations of the blocks at the corner in use.

module speckcentroid(pd, pdark, ibias, code, win, vdd, vss);

  inout  [0:15] pd;
  inout         pdark;
  inout         ibias;
  input  [0:3]  code;
  output [0:15] win;
  inout         vdd;
  inout         vss;

  electrical [0:15] pd;
  electrical        pdark;
  electrical        ibias;
  electrical [0:3]  code;
  electrical [0:15] win;
  electrical        vdd;
  electrical        vss;

  // sense and ring node of each cell, and the level sum
  electrical [0:15] v;
  electrical [0:15] c;
  electrical        level;

  // ---------------------------------------------------------------------------
  // Parameters, with values near the typical corner's fit
  // ---------------------------------------------------------------------------

  // pixel cascode at its gate voltage: current with its source at 0 V
  parameter real cas_i0          = 2.27e-07  from (0:inf);
  parameter real cas_m           = 1.07      from (0.5:3);
  // dark copies on each photodiode node, and the residual that cal_dac
  // takes off the level sum (its dark copy less its junctions' leakage)
  parameter real dark_ratio      = 0.972     from [0:2];
  parameter real dark_sum_ratio  = 1.17;
  // pixel mirror, to the sense node and to the level sum, and the sum
  // output's own leakage at zero light
  parameter real mirror_gain     = 0.996     from (0:inf);
  parameter real mirror_vsat     = 0.2       from [0:inf);
  parameter real sum_offset      = 4.6e-14;
  // sense device, gate on c, drain on v
  parameter real sense_i0        = 2.43e-14  from (0:inf);
  parameter real sense_n         = 1.28      from (0.5:3);
  parameter real sense_k         = 0.338     from (0:2);
  parameter real sense_dibl      = 0.00707   from [0:1);
  // level diodes on the sum, sense devices in parallel, and follower offset
  parameter real level_count     = 2.99      from (0:inf);
  parameter real follower_offset = 0.00846;
  parameter real follower_level  = -0.0167;
  parameter real follower_odd    = 0.00191;
  // flow device, gate on v, source on c
  parameter real flow_i0         = 1.82e-12  from (0:inf);
  parameter real flow_n          = 1.45      from (0.5:3);
  parameter real flow_m          = 1.24      from (0.5:3);
  // sink of each cell, with its output conductance
  parameter real sink_i          = 1.94e-08  from (0:inf);
  parameter real sink_g          = 2.51e-09  from [0:inf);
  // active resistor between neighbouring c nodes, and its process spread
  // against the replica (1 as drawn)
  parameter real ring_ispec      = 4.25e-07  from (0:inf);
  parameter real ring_vt0        = 0.583;
  parameter real ring_n          = 1.39      from (0.5:3);
  parameter real ring_m          = 1.15      from (0.5:3);
  parameter real ring_scale      = 1.0       from (0:inf);
  // replica stack, as one device, and current DAC
  parameter real replica_ispec   = 5.38e-08  from (0:inf);
  parameter real dac_unit        = 5.47e-09  from (0:inf);
  parameter real dac_leak        = 1e-15     from (0:inf);
  // comparator threshold (mean of rising and falling), its hysteresis and
  // the width of its smooth step
  parameter real comp_ith        = 9.59e-09  from (0:inf);
  parameter real comp_hyst       = 0.45e-9   from [0:inf);
  parameter real comp_width      = 0.05e-9   from (0:inf);
  // node capacitances, output and bias loads
  parameter real sense_cap       = 8.85e-15  from [0:inf);
  parameter real ring_cap        = 1.28e-14  from [0:inf);
  parameter real level_cap       = 100e-15   from [0:inf);
  parameter real win_r           = 100e6     from (0:inf);
  parameter real bias_r          = 10e6      from (0:inf);
  parameter real node_leak       = 1e-15     from [0:inf);

  real ut;
  real idark;
  real icas[0:15];
  real iflow[0:15];
  real isum;
  real drive;
  real idac;
  real vp;
  // operating-point output, for comparison with the channel's vres
  (* desc = "gate voltage of the active resistors", units = "V" *) real vres;
  real ispec;
  real bit;
  real odd;
  real vsrep;
  genvar g;

  // EKV interpolation and its inverse; below x = -40 the first is exp(x)
  analog function real ekv;
    input x;
    real x;
    begin
      if (x < -40)
        ekv = exp(x);
      else
        ekv = pow(ln(1 + exp(min(0.5 * x, 80))), 2);
    end
  endfunction

  analog function real ekv_inverse;
    input y;
    real y;
    begin
      ekv_inverse = 2 * ln(exp(min(sqrt(y), 80)) - 1);
    end
  endfunction

  analog begin
    ut = $vt;

    // -------------------------------------------------------------------------
    // Dark reference on the covered photodiode
    // -------------------------------------------------------------------------
    idark = cas_i0 * limexp(-V(pdark, vss) / (cas_m * ut));
    I(vdd, pdark) <+ idark;

    // -------------------------------------------------------------------------
    // Pixel paths
    // -------------------------------------------------------------------------
    // The cascode's gate is fixed, so pd sits at m UT ln(cas_i0/I), the log
    // compression. The dark copy stops when pd reaches vdd, as the pfet does.
    isum = -dark_sum_ratio * idark;
    for (g = 0; g < 16; g = g + 1) begin
      icas[g] = cas_i0 * limexp(-V(pd[g], vss) / (cas_m * ut));
      I(vdd, pd[g]) <+ icas[g]
                     + dark_ratio * idark * (1 - limexp(-V(vdd, pd[g]) / ut));
      I(vdd, v[g]) <+ mirror_gain * icas[g]
                    * (1 - limexp(-(V(vdd, v[g]) - mirror_vsat) / ut));
      isum = isum + mirror_gain * icas[g] + sum_offset;
    end

    // -------------------------------------------------------------------------
    // Level diodes
    // -------------------------------------------------------------------------
    // The dark residual can take the sum below zero in the dark. A smooth
    // floor of 1 fA keeps the diodes' current positive.
    I(vdd, level) <+ 0.5 * (isum + sqrt(isum * isum + 1e-30));
    drive = V(level, vss) * (1 + sense_dibl);
    I(level, vss) <+ level_count * sense_i0
                   * limexp(ln(max(1 + sense_k * drive, 1e-3)) / (sense_k * sense_n * ut))
                   * (1 - limexp(-V(level, vss) / ut));
    I(level, vss) <+ level_cap * ddt(V(level, vss));

    // A leak of 1 fS on each inner node gives the first Newton step a DC
    // path; without it ngspice reports the level node singular and steps gmin.
    I(level, vss) <+ node_leak * V(level, vss);

    // -------------------------------------------------------------------------
    // Replica and DAC
    // -------------------------------------------------------------------------
    idac = dac_leak;
    for (g = 0; g < 4; g = g + 1) begin
      bit = 0.5 * (1 + tanh((V(code[g], vss) - 0.5 * V(vdd, vss)) / 0.05));
      idac = idac + dac_unit * pow(2, g) * bit;
      if (g == 0)
        odd = bit;
    end

    // The follower's offset falls with the level, and the half-unit tail
    // device of bit 0 adds its own.
    vsrep = V(level, vss) * (1 + follower_level) + follower_offset + follower_odd * odd;

    // The replica stack, its source held at the level and its gate on its
    // drain, carries idac = replica_ispec F((vp - vsrep/m)/UT). The ring's
    // devices share its gate, so its pinch-off voltage vp is all they need.
    vp = vsrep / ring_m + ut * ekv_inverse(idac / replica_ispec);
    vres = ring_n * vp + ring_vt0;
    ispec = ring_scale * ring_ispec;

    // -------------------------------------------------------------------------
    // Winner-take-all cells
    // -------------------------------------------------------------------------
    for (g = 0; g < 16; g = g + 1) begin
      drive = V(c[g], vss) + sense_dibl * V(v[g], vss);
      I(v[g], vss) <+ sense_i0
                    * limexp(ln(max(1 + sense_k * drive, 1e-3)) / (sense_k * sense_n * ut))
                    * (1 - limexp(-V(v[g], vss) / ut));
      iflow[g] = flow_i0 * limexp(V(v[g], vss) / (flow_n * ut)
                                  - V(c[g], vss) / (flow_m * ut));
      I(vdd, c[g]) <+ iflow[g];
      I(c[g], vss) <+ (sink_i + sink_g * V(c[g], vss)) * (1 - limexp(-V(c[g], vss) / ut));
      I(v[g], vss) <+ sense_cap * ddt(V(v[g], vss));
      I(c[g], vss) <+ ring_cap * ddt(V(c[g], vss));
      I(v[g], vss) <+ node_leak * V(v[g], vss);
      I(c[g], vss) <+ node_leak * V(c[g], vss);
    end

    // ring, closed from cell 15 to cell 0
    for (g = 0; g < 15; g = g + 1)
      I(c[g], c[g + 1]) <+ ispec * (ekv((vp - V(c[g + 1], vss) / ring_m) / ut)
                                  - ekv((vp - V(c[g], vss) / ring_m) / ut));
    I(c[15], c[0]) <+ ispec * (ekv((vp - V(c[0], vss) / ring_m) / ut)
                             - ekv((vp - V(c[15], vss) / ring_m) / ut));

    // -------------------------------------------------------------------------
    // Comparators
    // -------------------------------------------------------------------------
    // The output feeds back on the threshold, as the transistor comparator's
    // hysteresis device does: a winner falls out at comp_ith - comp_hyst/2
    // and a loser comes in at comp_ith + comp_hyst/2. The step is narrow
    // against the hysteresis, so that the loop latches. The output's 100 MOhm
    // into its 10 fF load slows the latch to about 1 us, because at 1 ns its
    // time steps fell to 1 ps and the printed times of the waveform repeated.
    for (g = 0; g < 16; g = g + 1)
      I(win[g], vss) <+ (V(win[g], vss) - V(vdd, vss) * 0.5
                         * (1 + tanh((iflow[g] - comp_ith
                                      + comp_hyst * (V(win[g], vss) / max(V(vdd, vss), 0.1) - 0.5))
                                     / comp_width))) / win_r;

    // bias input, a plain load: every bias is a fitted parameter
    I(ibias, vss) <+ V(ibias, vss) / bias_r;
  end

endmodule
