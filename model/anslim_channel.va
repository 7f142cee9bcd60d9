// ============================================================================
// anslim_channel.va       gain and pole model of the channel
// ============================================================================
`include "constants.vams"
`include "disciplines.vams"

// Each limiting cell is three equal stages of gain A0 and pole w0, with the
// feedback pair taking K / A0^2 of the third output back into the first
// stage, so that its small-signal response is
//
//     H(s) = A0^3 / ((1 + s/w0)^3 + K)
//
// Every stage limits at its swing. A0, w0, K and the swing are cubic
// surfaces in x = vctrl - vref and t = (T - tref) / 100 K, and the gain,
// pole and swing are fitted in their logarithms. The output stage is a pair
// of transconductance gm and tail current tail into res and cout each side,
// with its gate-drain charge cgd fed forward, as a CML stage is.

module anslim_channel (inp, inn, outp, outn, vctrl, squelch, vdd, vss);
  inout inp, inn, outp, outn, vctrl, squelch, vdd, vss;
  electrical inp, inn, outp, outn, vctrl, squelch, vdd, vss;
  electrical n11, n12, n13, n21, n22, n23;

  // --------------------------------------------------------------------------
  // Reference point
  // --------------------------------------------------------------------------
  parameter real vref = 0.45;
  parameter real tref = 27;

  // --------------------------------------------------------------------------
  // Cell 1 surfaces
  // --------------------------------------------------------------------------
  parameter real c1_gain_00 = 0, c1_gain_10 = 0, c1_gain_01 = 0, c1_gain_20 = 0, c1_gain_11 = 0,
                 c1_gain_02 = 0, c1_gain_30 = 0, c1_gain_21 = 0, c1_gain_12 = 0, c1_gain_03 = 0;
  parameter real c1_pole_00 = 0, c1_pole_10 = 0, c1_pole_01 = 0, c1_pole_20 = 0, c1_pole_11 = 0,
                 c1_pole_02 = 0, c1_pole_30 = 0, c1_pole_21 = 0, c1_pole_12 = 0, c1_pole_03 = 0;
  parameter real c1_feedback_00 = 0, c1_feedback_10 = 0, c1_feedback_01 = 0, c1_feedback_20 = 0,
                 c1_feedback_11 = 0, c1_feedback_02 = 0, c1_feedback_30 = 0, c1_feedback_21 = 0,
                 c1_feedback_12 = 0, c1_feedback_03 = 0;
  parameter real c1_swing_00 = 0, c1_swing_10 = 0, c1_swing_01 = 0, c1_swing_20 = 0, c1_swing_11 = 0,
                 c1_swing_02 = 0, c1_swing_30 = 0, c1_swing_21 = 0, c1_swing_12 = 0, c1_swing_03 = 0;

  // --------------------------------------------------------------------------
  // Cell 2 surfaces
  // --------------------------------------------------------------------------
  parameter real c2_gain_00 = 0, c2_gain_10 = 0, c2_gain_01 = 0, c2_gain_20 = 0, c2_gain_11 = 0,
                 c2_gain_02 = 0, c2_gain_30 = 0, c2_gain_21 = 0, c2_gain_12 = 0, c2_gain_03 = 0;
  parameter real c2_pole_00 = 0, c2_pole_10 = 0, c2_pole_01 = 0, c2_pole_20 = 0, c2_pole_11 = 0,
                 c2_pole_02 = 0, c2_pole_30 = 0, c2_pole_21 = 0, c2_pole_12 = 0, c2_pole_03 = 0;
  parameter real c2_feedback_00 = 0, c2_feedback_10 = 0, c2_feedback_01 = 0, c2_feedback_20 = 0,
                 c2_feedback_11 = 0, c2_feedback_02 = 0, c2_feedback_30 = 0, c2_feedback_21 = 0,
                 c2_feedback_12 = 0, c2_feedback_03 = 0;
  parameter real c2_swing_00 = 0, c2_swing_10 = 0, c2_swing_01 = 0, c2_swing_20 = 0, c2_swing_11 = 0,
                 c2_swing_02 = 0, c2_swing_30 = 0, c2_swing_21 = 0, c2_swing_12 = 0, c2_swing_03 = 0;

  // --------------------------------------------------------------------------
  // Feedback pair and output stage
  // --------------------------------------------------------------------------
  // The feedback pair limits at its own tail, a fixed share of a stage tail.
  parameter real feedback_share = 0.08;
  parameter real gm_0   = 0, gm_1   = 0, gm_2   = 0, gm_3   = 0;   // ln of S
  parameter real res_0  = 0, res_1  = 0, res_2  = 0, res_3  = 0;   // ln of ohm
  parameter real tail_0 = 0, tail_1 = 0, tail_2 = 0, tail_3 = 0;   // ln of A
  parameter real cout   = 40f  from [0:inf);
  parameter real cgd    = 30f  from [0:inf);
  parameter real cin    = 50f  from [0:inf);

  // --------------------------------------------------------------------------
  // Cubic surface in x and t
  // --------------------------------------------------------------------------
  analog function real surface;
    input k00, k10, k01, k20, k11, k02, k30, k21, k12, k03, x, t;
    real k00, k10, k01, k20, k11, k02, k30, k21, k12, k03, x, t;
    surface = k00 + k10 * x + k01 * t + k20 * x * x + k11 * x * t + k02 * t * t
              + k30 * x * x * x + k21 * x * x * t + k12 * x * t * t + k03 * t * t * t;
  endfunction

  real x, t;
  real a1, w1, k1, l1, f1, g1;
  real a2, w2, k2, l2, f2, g2;
  real gm, res, tail, on, drive;

  analog begin
    x = V(vctrl, vss) - vref;
    t = ($temperature - `P_CELSIUS0 - tref) / 100;

    // cell laws
    a1 = exp(surface(c1_gain_00, c1_gain_10, c1_gain_01, c1_gain_20, c1_gain_11,
                     c1_gain_02, c1_gain_30, c1_gain_21, c1_gain_12, c1_gain_03, x, t));
    w1 = exp(surface(c1_pole_00, c1_pole_10, c1_pole_01, c1_pole_20, c1_pole_11,
                     c1_pole_02, c1_pole_30, c1_pole_21, c1_pole_12, c1_pole_03, x, t));
    k1 = surface(c1_feedback_00, c1_feedback_10, c1_feedback_01, c1_feedback_20, c1_feedback_11,
                 c1_feedback_02, c1_feedback_30, c1_feedback_21, c1_feedback_12, c1_feedback_03, x, t);
    l1 = exp(surface(c1_swing_00, c1_swing_10, c1_swing_01, c1_swing_20, c1_swing_11,
                     c1_swing_02, c1_swing_30, c1_swing_21, c1_swing_12, c1_swing_03, x, t));
    a2 = exp(surface(c2_gain_00, c2_gain_10, c2_gain_01, c2_gain_20, c2_gain_11,
                     c2_gain_02, c2_gain_30, c2_gain_21, c2_gain_12, c2_gain_03, x, t));
    w2 = exp(surface(c2_pole_00, c2_pole_10, c2_pole_01, c2_pole_20, c2_pole_11,
                     c2_pole_02, c2_pole_30, c2_pole_21, c2_pole_12, c2_pole_03, x, t));
    k2 = surface(c2_feedback_00, c2_feedback_10, c2_feedback_01, c2_feedback_20, c2_feedback_11,
                 c2_feedback_02, c2_feedback_30, c2_feedback_21, c2_feedback_12, c2_feedback_03, x, t);
    l2 = exp(surface(c2_swing_00, c2_swing_10, c2_swing_01, c2_swing_20, c2_swing_11,
                     c2_swing_02, c2_swing_30, c2_swing_21, c2_swing_12, c2_swing_03, x, t));

    // feedback transconductance into the first load, K / A0^2, and its limit
    g1 = k1 / (a1 * a1);
    g2 = k2 / (a2 * a2);
    f1 = feedback_share * l1;
    f2 = feedback_share * l2;

    // input gates
    I(inp, vss) <+ ddt(cin * V(inp, vss));
    I(inn, vss) <+ ddt(cin * V(inn, vss));

    // cell 1, stage nodes in volts of differential swing
    I(n11) <+ V(n11) - l1 * tanh(a1 * V(inp, inn) / l1) + f1 * tanh(g1 * V(n13) / f1);
    I(n11) <+ ddt(V(n11)) / w1;
    I(n12) <+ V(n12) - l1 * tanh(a1 * V(n11) / l1);
    I(n12) <+ ddt(V(n12)) / w1;
    I(n13) <+ V(n13) - l1 * tanh(a1 * V(n12) / l1);
    I(n13) <+ ddt(V(n13)) / w1;

    // cell 2
    I(n21) <+ V(n21) - l2 * tanh(a2 * V(n13) / l2) + f2 * tanh(g2 * V(n23) / f2);
    I(n21) <+ ddt(V(n21)) / w2;
    I(n22) <+ V(n22) - l2 * tanh(a2 * V(n21) / l2);
    I(n22) <+ ddt(V(n22)) / w2;
    I(n23) <+ V(n23) - l2 * tanh(a2 * V(n22) / l2);
    I(n23) <+ ddt(V(n23)) / w2;

    // output stage laws
    gm   = exp(gm_0 + gm_1 * t + gm_2 * t * t + gm_3 * t * t * t);
    res  = exp(res_0 + res_1 * t + res_2 * t * t + res_3 * t * t * t);
    tail = exp(tail_0 + tail_1 * t + tail_2 * t * t + tail_3 * t * t * t);

    // A high squelch steers the whole tail to the supply, so both outputs
    // rest at vdd.
    on    = 0.5 * (1 - tanh((V(squelch, vss) - 0.5 * V(vdd, vss)) / 0.05));
    drive = on * tail * tanh(gm * V(n23) / tail);

    I(vdd, outp) <+ V(vdd, outp) / res;
    I(vdd, outn) <+ V(vdd, outn) / res;
    I(outp, vss) <+ 0.5 * (on * tail - drive);
    I(outn, vss) <+ 0.5 * (on * tail + drive);
    I(outp, vss) <+ ddt(cout * V(outp, vss) + 0.5 * cgd * V(n23));
    I(outn, vss) <+ ddt(cout * V(outn, vss) - 0.5 * cgd * V(n23));
  end

endmodule
