// niprail behavioural model

`include "constants.vams"
`include "disciplines.vams"

`define clamp_width 0.05

module niprail(VCC, VSS, VOUT, VREF, IREF, EN, SEL_A, SEL_B, TAP_A, TAP_B);
inout VCC, VSS, VOUT, VREF, IREF, EN, SEL_A, SEL_B, TAP_A, TAP_B;
electrical VCC, VSS, VOUT, VREF, IREF, EN, SEL_A, SEL_B, TAP_A, TAP_B;
electrical GATE;

// divider
parameter real rdiv = 180e3 from (0:inf);
parameter real kfb = 0.6667;
parameter real kta = 0.7037;
parameter real ktb = 0.7407;

// bias
parameter real is_ref = 6.0e-7 from (0:inf);
parameter real vt_ref = 0.75;
parameter real n_ref = 1.4 from (0:inf);
parameter real ntail = 16;
parameter real nbleed = 15;

// amplifier
parameter real gmi = 18;
parameter real vos = 0;
parameter real ro = 10e6 from (0:inf);
parameter real vsg_load = 1.2;
parameter real cgate_amp = 0.1e-12;
parameter real rclamp = 1e3 from (0:inf);

// pass device
parameter real is_pass = 6.74e-4 from (0:inf);
parameter real vt_pass = 0.9;
parameter real n_pass = 1.5 from (0:inf);
parameter real lambda_pass = 0.02;
parameter real cgate = 2.0e-12;

// compensation
parameter real cc = 41.8e-12;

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
parameter real ron_tap = 1e3 from (0:inf);
parameter real loopbreak = 0;

real ut, iin, en, itail, vfb, iamp, vsg, vsd, ipass;
real select_a, select_b, vtap_a, broken;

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
  itail = ntail * iin * en;

  // supervisor and amplifier bias
  I(VCC, VSS) <+ isup * step(V(VCC, VSS) - vsup_on, vsup_width) + itail;

  // divider, bleed and discharge
  I(VOUT, VSS) <+ en * (V(VOUT, VSS) / rdiv + nbleed * iin);
  I(VOUT, VSS) <+ (1 - en) * V(VOUT, VSS) / rdis;

  // amplifier
  vfb = broken ? V(TAP_B, VSS) : kfb * V(VOUT, VSS);
  iamp = itail * tanh(gmi / 2 * (V(VREF, VSS) - vfb - vos));
  I(GATE, VSS) <+ iamp + ddt(cgate_amp * V(GATE, VSS));
  I(GATE, VCC) <+ (V(GATE, VCC) + vsg_load) / ro;
  I(GATE, VCC) <+ (1 - en) * V(GATE, VCC) / rpull;

  // Clamp GATE to the rails through rclamp, because ro alone would let the
  // tail current drive it far beyond VCC and give false operating points.
  I(GATE, VCC) <+ `clamp_width * softplus(V(GATE, VCC) / `clamp_width) / rclamp;
  I(GATE, VSS) <+ -`clamp_width * softplus(V(VSS, GATE) / `clamp_width) / rclamp;

  // pass device
  vsg = V(VCC, GATE);
  vsd = V(VCC, VOUT);
  // Take lambda on |vsd| so that reverse bias cannot turn the law around.
  ipass = is_pass * (1 + lambda_pass * abs(vsd))
        * (pow(softplus((vsg - vt_pass) / (2 * n_pass * ut)), 2)
         - pow(softplus((vsg - vt_pass - n_pass * vsd) / (2 * n_pass * ut)), 2));
  I(VCC, VOUT) <+ ipass;
  I(GATE, VCC) <+ ddt(cgate * V(GATE, VCC));

  // Miller capacitor
  I(GATE, VOUT) <+ ddt(cc * V(GATE, VOUT));

  // taps
  select_a = step(V(SEL_A, VSS) - V(VCC, VSS) / 2, en_width) * en;
  select_b = step(V(SEL_B, VSS) - V(VCC, VSS) / 2, en_width) * en;
  vtap_a = broken ? kfb * V(VOUT, VSS) : select_a * kta * V(VOUT, VSS);
  I(TAP_A, VSS) <+ (V(TAP_A, VSS) - vtap_a) / ron_tap;

  // TAP_B turns into the feedback input when the loop is broken
  I(TAP_B, VSS) <+ (1 - broken) * (V(TAP_B, VSS) - select_b * ktb * V(VOUT, VSS)) / ron_tap;
end

endmodule
