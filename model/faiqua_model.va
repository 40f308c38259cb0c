// Behavioural model of the Faiqua filter sections, the tuning replica and the comparator.
`include "disciplines.vams"
`include "constants.vams"

// Every op-amp gain is fitted in s normalised to 5 MHz, so the coefficients stay near one.
`define NORM_HZ 5e6

// OP-AMP
// A Thevenin source with one denominator D(s) for its open-circuit gain and its output
// impedance, as both come from the same two stages:
//   vout = [gain N(s) vin - Z(s) iout] / D(s)
// with N(s) = 1 + n1 s + .. + n4 s^4, Z(s) = z0 + z1 s + .. + z4 s^4 in kOhm per side and
// D(s) = 1 + a1 s + .. + a5 s^5. Each D(s) is a chain of states, the gain's (x) and the
// output current's (y), which is taken in mA so that its states are near a volt. iout is
// the difference of the currents that the two outputs deliver. The output then meets a tanh
// limit at the swing that the op-amp reaches into a load.
`define CHAIN(u, s0, s1, s2, s3, s4) \
  I(s0) <+ ddt(V(s0)) / wn - V(s1); \
  I(s1) <+ ddt(V(s1)) / wn - V(s2); \
  I(s2) <+ ddt(V(s2)) / wn - V(s3); \
  I(s3) <+ ddt(V(s3)) / wn - V(s4); \
  I(s4) <+ a5 * ddt(V(s4)) / wn + a4 * V(s4) + a3 * V(s3) + a2 * V(s2) + a1 * V(s1) + V(s0) - (u);
`define SUM(c0, c1, c2, c3, c4, s0, s1, s2, s3, s4) \
  (c0 * V(s0) + c1 * V(s1) + c2 * V(s2) + c3 * V(s3) + c4 * V(s4))
`define VOUT(x0, x1, x2, x3, x4, y0, y1, y2, y3, y4) \
  (vsat * tanh((`SUM(1, n1, n2, n3, n4, x0, x1, x2, x3, x4) \
    - `SUM(z0, z1, z2, z3, z4, y0, y1, y2, y3, y4)) / vsat))

`define OPAMP(u, plus, minus, x0, x1, x2, x3, x4, y0, y1, y2, y3, y4) \
  `CHAIN(gain * (u), x0, x1, x2, x3, x4) \
  `CHAIN(1e3 * (I(minus) - I(plus)), y0, y1, y2, y3, y4) \
  V(plus) <+ V(vcm) + 0.5 * `VOUT(x0, x1, x2, x3, x4, y0, y1, y2, y3, y4); \
  V(minus) <+ V(vcm) - 0.5 * `VOUT(x0, x1, x2, x3, x4, y0, y1, y2, y3, y4);

// BANK
// A unit that is on couples the op-amp output to the summing node. A unit that is off is held
// at its other plate, so it loads the op-amp output instead, as the series R and C that give
// that load's admittance at 5 MHz, returned to vcm, an AC ground like the hold. The off
// units' switches also couple the held plates to the summing node, so the current that the
// output drives into it lags by -k w^2 / (1 + j w / wr), which raises Q. The switches in
// series with the plates turn that into a lead (k negative, wr far above the band), and since
// a unit that is on adds its switch's loss, a bit's held conductance may step either way. Two
// high-pass states give the k term, the second with its edge far above the band, and it acts
// one way only, so that the summing node's own admittance stays passive.
// A bit turns on over 0.1 V around 55 % of the supply: the logic bridges' undefined level of
// half the supply then reads nearly as 0, and a step with no slope would stall the transient
// solver when the logic switches.
`define BIT(d) (0.5 * (1 + tanh((V(d) - 0.55 * vdd) / 0.1)))
`define ON(k0, k1, k2, k3, k4) (k0 * `BIT(d0) + k1 * `BIT(d1) + k2 * `BIT(d2) + k3 * `BIT(d3) + k4 * `BIT(d4))
`define OFF(k0, k1, k2, k3, k4) (k0 + k1 + k2 + k3 + k4 - `ON(k0, k1, k2, k3, k4))

`define BANK(top, vg, hold, slow, fast) \
  I(top, vg) <+ coupled * ddt(V(top, vg)); \
  I(slow) <+ V(slow) - V(top, vcm) + ddt(V(slow)) / wr; \
  I(fast) <+ V(fast) - V(top, vcm) + V(slow) + ddt(V(fast)) / `LAG_EDGE; \
  I(vcm, vg) <+ lag * wr * `LAG_EDGE * (V(top, vcm) - V(slow) - V(fast)); \
  I(top, hold) <+ held_c * ddt(V(top, hold)); \
  I(hold, vcm) <+ V(hold, vcm) / held_r;

`define LAG_EDGE (2 * `M_PI * 200e6)
`define BANK_VALUES \
  coupled = banks * (c0 + `ON(u0, u1, u2, u3, u4)); \
  lag = banks * (k + `ON(k0, k1, k2, k3, k4)); \
  wr = 2 * `M_PI * fr; \
  held_b = banks * 2 * `M_PI * `NORM_HZ * (cp + `OFF(w0, w1, w2, w3, w4)); \
  held_g = banks * (gp + `OFF(g0, g1, g2, g3, g4)); \
  held_r = held_g / (held_g * held_g + held_b * held_b); \
  held_c = (held_g * held_g + held_b * held_b) / (2 * `M_PI * `NORM_HZ * held_b);

`define SECTION_PARAMETERS \
  parameter real r1 = 10e3 from (0:inf); \
  parameter real r2 = 10e3 from (0:inf); \
  parameter real r3 = 10e3 from (0:inf); \
  parameter real r4 = 10e3 from (0:inf); \
  parameter integer banks = 1 from [1:4]; \
  parameter real c0 = 7e-12 from (0:inf); \
  parameter real u0 = 0.19e-12 from [0:inf); \
  parameter real u1 = 0.38e-12 from [0:inf); \
  parameter real u2 = 0.75e-12 from [0:inf); \
  parameter real u3 = 1.5e-12 from [0:inf); \
  parameter real u4 = 3e-12 from [0:inf); \
  parameter real cp = 0.3e-12 from [0:inf); \
  parameter real w0 = 0.15e-12 from [0:inf); \
  parameter real w1 = 0.3e-12 from [0:inf); \
  parameter real w2 = 0.6e-12 from [0:inf); \
  parameter real w3 = 1.2e-12 from [0:inf); \
  parameter real w4 = 2.4e-12 from [0:inf); \
  parameter real k = 0; \
  parameter real k0 = 0; \
  parameter real k1 = 0; \
  parameter real k2 = 0; \
  parameter real k3 = 0; \
  parameter real k4 = 0; \
  parameter real fr = 10e6 from (0:inf); \
  parameter real gp = 1e-6 from (0:inf); \
  parameter real g0 = 0; \
  parameter real g1 = 0; \
  parameter real g2 = 0; \
  parameter real g3 = 0; \
  parameter real g4 = 0; \
  parameter real gain = 300 from (0:inf); \
  parameter real n1 = 0; \
  parameter real n2 = 0; \
  parameter real n3 = 0; \
  parameter real n4 = 0; \
  parameter real z0 = 0.1; \
  parameter real z1 = 0; \
  parameter real z2 = 0; \
  parameter real z3 = 0; \
  parameter real z4 = 0; \
  parameter real a1 = 1e-3; \
  parameter real a2 = 0; \
  parameter real a3 = 0; \
  parameter real a4 = 0; \
  parameter real a5 = 1e-12 from (0:inf); \
  parameter real vsat = 1.5 from (0:inf); \
  parameter real vdd = 1.8 from (0:inf);

// TOW-THOMAS SECTION
// Lossy integrator (R1 in, R2 and C across), output integrator (R4 in, C across) and R3
// crossed back to the first summing node. C is C0 plus the units of the code, per half bank.
module faiqua_section(inp, inn, outp, outn, vcm, d4, d3, d2, d1, d0);
  inout inp, inn, outp, outn, vcm, d4, d3, d2, d1, d0;
  electrical inp, inn, outp, outn, vcm, d4, d3, d2, d1, d0;
  electrical a1p, a1n, b1p, b1n, a2p, a2n;
  electrical x10, x11, x12, x13, x14, y10, y11, y12, y13, y14;
  electrical x20, x21, x22, x23, x24, y20, y21, y22, y23, y24;
  electrical h1, h2, h3, h4, l1, l2, l3, l4, f1, f2, f3, f4;
  `SECTION_PARAMETERS
  real coupled, lag, wr, held_b, held_g, held_r, held_c, wn;

  analog begin
    wn = 2 * `M_PI * `NORM_HZ;
    `BANK_VALUES

    // LOSSY INTEGRATOR
    I(inp, a1n) <+ V(inp, a1n) / r1;
    I(inn, a1p) <+ V(inn, a1p) / r1;
    I(b1p, a1n) <+ V(b1p, a1n) / r2;
    I(b1n, a1p) <+ V(b1n, a1p) / r2;
    `BANK(b1p, a1n, h1, l1, f1)
    `BANK(b1n, a1p, h2, l2, f2)
    `OPAMP(V(a1p, a1n), b1p, b1n, x10, x11, x12, x13, x14, y10, y11, y12, y13, y14)

    // OUTPUT INTEGRATOR
    I(b1p, a2n) <+ V(b1p, a2n) / r4;
    I(b1n, a2p) <+ V(b1n, a2p) / r4;
    `BANK(outp, a2n, h3, l3, f3)
    `BANK(outn, a2p, h4, l4, f4)
    `OPAMP(V(a2p, a2n), outp, outn, x20, x21, x22, x23, x24, y20, y21, y22, y23, y24)

    // LOOP
    I(outp, a1p) <+ V(outp, a1p) / r3;
    I(outn, a1n) <+ V(outn, a1n) / r3;
  end
endmodule

// REPLICA
// The high-Q section with its input halves joined at a node of their own, and a cross-coupled
// pair whose current saturates at the tail current: a negative conductance gm / 2 per side for
// small swings, limited so that the amplitude settles. While en is low the pair is off and a
// small input offset on the output integrator sets the state that the oscillation starts from.
module faiqua_replica(outp, outn, vcm, d4, d3, d2, d1, d0, en);
  inout outp, outn, vcm, d4, d3, d2, d1, d0, en;
  electrical outp, outn, vcm, d4, d3, d2, d1, d0, en;
  electrical r1c, a1p, a1n, b1p, b1n, a2p, a2n;
  electrical x10, x11, x12, x13, x14, y10, y11, y12, y13, y14;
  electrical x20, x21, x22, x23, x24, y20, y21, y22, y23, y24;
  electrical h1, h2, h3, h4, l1, l2, l3, l4, f1, f2, f3, f4;
  `SECTION_PARAMETERS
  parameter real gm = 400e-6 from (0:inf);       // pair transconductance
  parameter real itail = 40e-6 from (0:inf);
  parameter real kick = 1e-3 from [0:inf);       // output integrator input offset while off
  real coupled, lag, wr, held_b, held_g, held_r, held_c, wn, on, pair;

  analog begin
    wn = 2 * `M_PI * `NORM_HZ;
    `BANK_VALUES
    on = `BIT(en);

    // LOSSY INTEGRATOR
    I(r1c, a1n) <+ V(r1c, a1n) / r1;
    I(r1c, a1p) <+ V(r1c, a1p) / r1;
    I(b1p, a1n) <+ V(b1p, a1n) / r2;
    I(b1n, a1p) <+ V(b1n, a1p) / r2;
    `BANK(b1p, a1n, h1, l1, f1)
    `BANK(b1n, a1p, h2, l2, f2)
    `OPAMP(V(a1p, a1n), b1p, b1n, x10, x11, x12, x13, x14, y10, y11, y12, y13, y14)

    // NEGATIVE DAMPING
    pair = on * 0.5 * itail * tanh(gm * V(b1p, b1n) / itail);
    I(a1n) <+ pair;
    I(a1p) <+ -pair;

    // OUTPUT INTEGRATOR
    I(b1p, a2n) <+ V(b1p, a2n) / r4;
    I(b1n, a2p) <+ V(b1n, a2p) / r4;
    `BANK(outp, a2n, h3, l3, f3)
    `BANK(outn, a2p, h4, l4, f4)
    `OPAMP(V(a2p, a2n) - (1 - on) * kick, outp, outn, x20, x21, x22, x23, x24, y20, y21, y22, y23, y24)

    // LOOP
    I(outp, a1p) <+ V(outp, a1p) / r3;
    I(outn, a1n) <+ V(outn, a1n) / r3;
  end
endmodule

// COMPARATOR
// The logic samples cmp on its own clock edges, so the model needs no latch. The output
// stays low while en is low, as the transistor comparator's does.
module faiqua_comparator(inp, inn, en, out);
  inout inp, inn, en, out;
  electrical inp, inn, en, out;
  parameter real vdd = 1.8 from (0:inf);
  parameter real sense = 1e-3 from (0:inf);      // input that takes the output to 88 % of vdd

  analog begin
    V(out) <+ `BIT(en) * 0.5 * vdd * (1 + tanh(V(inp, inn) / sense));
  end
endmodule
