// niprail behavioural model

`include "constants.vams"
`include "disciplines.vams"

`define clamp_width 0.05
`define boost_reference 5e-3
`define current_scale 1e-6
`define reference_current 1e-6
`define state_capacitance 1e-12

module niprail(VCC, VSS, VOUT, VREF, IREF, EN, SEL_A, SEL_B, TAP_A, TAP_B, BO_A, BO_B);
inout VCC, VSS, VOUT, VREF, IREF, EN, SEL_A, SEL_B, TAP_A, TAP_B, BO_A, BO_B;
electrical VCC, VSS, VOUT, VREF, IREF, EN, SEL_A, SEL_B, TAP_A, TAP_B, BO_A, BO_B;
electrical GATE, SLOPE, FEED, FB, STATE_A, STATE_B;

// divider
parameter real rdiv = 180e3 from (0:inf);
parameter real kfb = 0.6667 from (0:1);
parameter real cfb = 50e-15 from [0:inf);
parameter real kta = 0.7037;
parameter real ktb = 0.7407;

// bias
parameter real is_ref = 6.0e-7 from (0:inf);
parameter real vt_ref = 0.75;
parameter real n_ref = 1.4 from (0:inf);
parameter real ntail = 16;
parameter real nbleed = 15;

// amplifier
parameter real gmi = 24;
parameter real ispec_pair = 19e-6 from (0:inf);
parameter real vos = 0;
parameter real ro = 10e6 from (0:inf);
parameter real vsg_load = 1.2;
parameter real cgate_amp = 0.1e-12;
parameter real rclamp = 1e3 from (0:inf);
parameter real vearly_boost = 59 from (0:inf);
parameter real vsg_boost = 1.58;

// pass device
parameter real is_pass = 6.74e-4 from (0:inf);
parameter real vt_pass = 0.9;
parameter real n_pass = 1.5 from (0:inf);
parameter real lambda_pass = 0.02;
parameter real cgate = 2.0e-12;

// compensation
parameter real cc = 41.8e-12;

// supply-slope feed-forward
parameter real cff = 46.6e-12 from [0:inf);
parameter real tff = 0.40e-6 from (0:inf);
parameter real tff_lag = 0.14e-6 from (0:inf);
parameter real nff = 2.9 from (0:inf);
parameter real nff_supply = 0.19;
parameter real nff_offset = -0.34;
parameter real nff_vsg = -0.34;
parameter real nff_vcc = 0.19;

// load-adaptive tail
parameter real kboost = 0.0153;
parameter real kboost_slope = -0.006;
parameter real kreplica = 0.43;

// current limit, its threshold in units of IREF at the drain voltage vsd_limit
parameter real klimit = 0.1 from [0:inf);
parameter real nlimit = 11e3 from (0:inf);
parameter real vsd_limit = 2.7 from (0:inf);
parameter real wlimit = 0.3e-3 from (0:inf);

// enable and supervisor
parameter real en_width = 0.1 from (0:inf);
parameter real vcc_on = 3.6;
parameter real vcc_width = 0.05 from (0:inf);
parameter real iref_on = 0.06e-6;
parameter real iref_width = 2e-9 from (0:inf);
parameter real rpull = 50e3 from (0:inf);
parameter real rdis = 2e3 from (0:inf);
parameter real isup = 0.2e-6;
parameter real vsup_on = 1.0;
parameter real vsup_width = 0.1 from (0:inf);

// taps and loop break
parameter real ron_tap = 700 from (0:inf);
parameter real loopbreak = 0;

// brown-out comparators, thresholds and hysteresis at the taps
parameter real vos_bo_a = 0;
parameter real vos_bo_b = 0;
parameter real hys_bo_a = 15e-3 from [0:inf);
parameter real hys_bo_b = 15e-3 from [0:inf);
parameter real tbo_set = 1.4e-6 from (0:inf);
parameter real tbo_clear = 0.1e-6 from (0:inf);
parameter real wbo = 1e-3 from (0:inf);
parameter real nbo_good = 1.5;
parameter real nbo_low = 1.0;
parameter real rbo = 5e3 from (0:inf);

real ut, rfb, iin, en, itail, vfb, iamp, vsg, vsd, ipass;
real select_a, select_b, vtap_a, broken;
real ibias, iunits, iboost, ipositive, ipeak, ratio, fgm;
real irest, vslope, islope, ifeed, isource, isink, isense;
real state_a, state_b, low_a, low_b, target_a, target_b, rate_a, rate_b, flag_a, flag_b;

// ln(1 + exp(x)) without overflow
analog function real softplus;
  input x;
  real x;
  softplus = (x > 40) ? x : ln(1 + exp(x));
endfunction

// smooth step, 12 to 88 % across +-width
analog function real step;
  input x, width;
  real x, width;
  step = 0.5 * (1 + tanh(x / width));
endfunction

analog begin
  ut = $vt;
  broken = (loopbreak > 0.5) ? 1 : 0;

  // bias diode
  iin = is_ref * pow(softplus((V(IREF, VSS) - vt_ref) / (2 * n_ref * ut)), 2);
  // Leak gmin across the diode, because the ideal 1 uA source leaves
  // IREF floating while the diode is off.
  I(IREF, VSS) <+ iin + $simparam("gmin", 1e-12) * V(IREF, VSS);

  // enable
  en = step(V(EN, VSS) - V(VCC, VSS) / 2, en_width)
     * step(V(VCC, VSS) - vcc_on, vcc_width)
     * step(iin - iref_on, iref_width);
  ibias = iin * en;
  iunits = ntail * ibias;

  // pass device
  vsg = V(VCC, GATE);
  vsd = V(VCC, VOUT);
  // Take lambda on |vsd| so that reverse bias cannot turn the law around.
  ipass = is_pass * (1 + lambda_pass * abs(vsd))
        * (pow(softplus((vsg - vt_pass) / (2 * n_pass * ut)), 2)
         - pow(softplus((vsg - vt_pass - n_pass * vsd) / (2 * n_pass * ut)), 2));
  I(VCC, VOUT) <+ ipass;
  I(GATE, VCC) <+ ddt(cgate * V(GATE, VCC));

  // Current limit. The replica senses VSG at a drain voltage of its own, so
  // the threshold is compared with the pass current at vsd_limit, and the
  // excess pulls GATE up.
  isense = is_pass * (1 + lambda_pass * vsd_limit) * pow(softplus((vsg - vt_pass) / (2 * n_pass * ut)), 2);
  I(VCC, GATE) <+ klimit * wlimit * softplus((isense - nlimit * ibias) / wlimit);

  // Load-adaptive tail: a ratio to the pass current that falls with the log
  // of that current. Hold the current below the peak of ratio times current,
  // because a tail that falls as the load grows gives false operating points.
  ipositive = 1e-9 * softplus(ipass / 1e-9) + 1e-15;
  ipeak = (kboost_slope < 0) ? `boost_reference * exp(min(-(kboost + kboost_slope) / kboost_slope, 20)) : 1;
  ipositive = ipositive * pow(1 + pow(ipositive / ipeak, 4), -0.25);
  ratio = kboost + kboost_slope * ln(ipositive / `boost_reference);
  iboost = 1e-4 * softplus(ratio / 1e-4) * ipositive;
  itail = iunits + iboost;

  // supervisor, amplifier, replica and feed-forward bias
  I(VCC, VSS) <+ isup * step(V(VCC, VSS) - vsup_on, vsup_width) + itail
               + kreplica * iboost + nff_supply * ibias;

  // Divider tap: its Thevenin source and resistance, with the capacitance
  // that gives the tap the delay of the divider's distributed RC
  rfb = rdiv * kfb * (1 - kfb);
  I(FB, VSS) <+ (V(FB, VSS) - kfb * V(VOUT, VSS)) / rfb + ddt(cfb * V(FB, VSS));

  // divider, bleed and discharge
  I(VOUT, VSS) <+ en * (V(VOUT, VSS) / rdiv + nbleed * iin);
  I(VOUT, VSS) <+ (1 - en) * V(VOUT, VSS) / rdis;

  // amplifier, its gm per tail current falling towards strong inversion
  fgm = 2 / (1 + sqrt(1 + 2 * itail / ispec_pair));
  vfb = broken ? V(TAP_B, VSS) : V(FB, VSS);
  iamp = itail * tanh(gmi * fgm / 2 * (V(VREF, VSS) - vfb - vos));
  I(GATE, VSS) <+ iamp + ddt(cgate_amp * V(GATE, VSS));
  I(GATE, VCC) <+ (V(GATE, VCC) + vsg_load) / ro;
  I(GATE, VCC) <+ iboost * (V(GATE, VCC) + vsg_boost) / vearly_boost;
  I(GATE, VCC) <+ (1 - en) * V(GATE, VCC) / rpull;

  // Clamp GATE to the rails through rclamp, because ro alone would let the
  // tail current drive it far beyond VCC and give false operating points.
  I(GATE, VCC) <+ `clamp_width * softplus(V(GATE, VCC) / `clamp_width) / rclamp;
  I(GATE, VSS) <+ -`clamp_width * softplus(V(VSS, GATE) / `clamp_width) / rclamp;

  // Miller capacitor
  I(GATE, VOUT) <+ ddt(cc * V(GATE, VOUT));

  // Feed-forward input: the slope capacitor's current into a class-AB pair
  // whose voltage grows as asinh of that current, scaled so that the pole is
  // tff at the specified reference current. SLOPE and FEED carry currents in
  // volts times current_scale. The floor on irest keeps the asinh finite
  // while the bias is off.
  irest = nff * ibias + 1e-12;
  vslope = 2 * nff * `reference_current * tff / max(cff, 1e-15);
  islope = `current_scale * V(SLOPE);
  I(SLOPE) <+ islope;
  I(SLOPE) <+ -ddt(cff * (V(VCC, VSS) - vslope * asinh(islope / (2 * irest))));

  // Feed-forward mirrors: one more pole, then source and sink at GATE
  ifeed = `current_scale * V(FEED);
  I(FEED) <+ ifeed - islope + ddt(tff_lag * ifeed);
  isource = irest * exp(asinh(ifeed / (2 * irest)));
  isink = isource - ifeed;
  I(VCC, GATE) <+ isource;
  I(GATE, VSS) <+ isink;
  I(GATE, VSS) <+ ibias * (nff_offset + nff_vsg * vsg + nff_vcc * V(VCC, VSS));

  // taps
  select_a = step(V(SEL_A, VSS) - V(VCC, VSS) / 2, en_width) * en;
  select_b = step(V(SEL_B, VSS) - V(VCC, VSS) / 2, en_width) * en;
  vtap_a = broken ? V(FB, VSS) : select_a * kta * V(VOUT, VSS);
  I(TAP_A, VSS) <+ (V(TAP_A, VSS) - vtap_a) / ron_tap;

  // TAP_B turns into the feedback input when the loop is broken
  I(TAP_B, VSS) <+ (1 - broken) * (V(TAP_B, VSS) - select_b * ktb * V(VOUT, VSS)) / ron_tap;

  // Brown-out comparators. Each state runs from 0 (VOUT good) to 1 (VOUT
  // low). It sets slowly, which is the deglitch delay, and clears fast. Once
  // past its midpoint it raises the threshold by the hysteresis; feeding the
  // state back before that would let the decision's width move the trip.
  state_a = V(STATE_A);
  state_b = V(STATE_B);
  low_a = step(state_a - 0.5, 0.05);
  low_b = step(state_b - 0.5, 0.05);
  target_a = 1 - en * step(kta * V(VOUT, VSS) - V(VREF, VSS) - vos_bo_a - hys_bo_a * low_a, wbo);
  target_b = 1 - en * step(ktb * V(VOUT, VSS) - V(VREF, VSS) - vos_bo_b - hys_bo_b * low_b, wbo);
  rate_a = 1 / tbo_clear + (1 / tbo_set - 1 / tbo_clear) * en * step(target_a - state_a, 0.01);
  rate_b = 1 / tbo_clear + (1 / tbo_set - 1 / tbo_clear) * en * step(target_b - state_b, 0.01);
  I(STATE_A) <+ `state_capacitance * (ddt(V(STATE_A)) + rate_a * (state_a - target_a));
  I(STATE_B) <+ `state_capacitance * (ddt(V(STATE_B)) + rate_b * (state_b - target_b));

  // flags, high while the state is set or the regulator is off
  flag_a = 1 - en * (1 - low_a);
  flag_b = 1 - en * (1 - low_b);
  I(BO_A, VSS) <+ (V(BO_A, VSS) - flag_a * V(VCC, VSS)) / rbo;
  I(BO_B, VSS) <+ (V(BO_B, VSS) - flag_b * V(VCC, VSS)) / rbo;

  // comparator supply, less while a tap is low
  I(VCC, VSS) <+ ibias * (nbo_good * (2 - state_a - state_b) + nbo_low * (state_a + state_b));
end

endmodule
