// ----------------------------------------------------------------------------
// model/medrik_channel.va   Medrik channel, behavioural equations
// ----------------------------------------------------------------------------
// Continuous time only: ddt on internal nodes and tanh limits, no events,
// since OpenVAF compiles nothing else correctly.
`include "constants.vams"
`include "disciplines.vams"

// logic level of a digital pin against half of VDDD
`define BIT(pin) (0.5 * (1 + tanh(12 * (V(pin, VSS) - 0.5 * V(VDDD, VSS)))))

module medrik_channel(VDDA, VDDD, VSS, IN, INB, IBIAS, THP, THN, IHYS, COMP,
                      T5, T4, T3, T2, T1, T0, CAL, D3P, D3N);
  inout VDDA, VDDD, VSS, IN, INB, IBIAS, THP, THN, IHYS, COMP;
  inout T5, T4, T3, T2, T1, T0, CAL, D3P, D3N;
  electrical VDDA, VDDD, VSS, IN, INB, IBIAS, THP, THN, IHYS, COMP;
  electrical T5, T4, T3, T2, T1, T0, CAL, D3P, D3N;
  electrical pa1, pa, rm, cl, pz, dx, q1, q2, cr, d3o, d3, d4, state;

  // Defaults: the block fit at tt (model bench); the bench passes the fit
  // of its own corner on the .model line.
  // preamp: A(s) = a0 / ((1 + s/wa)(1 + s/wb)); feedback rf, a T section
  // around its distributed capacitance crf, with cf across; input cin; the
  // power-up clamp's gate capacitance ccl to a node that follows the output
  // through tcl
  parameter real rf     = 4.3e5;      // ohm
  parameter real crf    = 7.5e-14;    // F
  parameter real cf     = 3.7e-13;    // F
  parameter real ccl    = 7.2e-14;    // F
  parameter real tcl    = 1.16e-7;    // s
  parameter real a0     = 1.38e5;     // open-loop gain
  parameter real fa     = 6.8e4;      // Hz, open-loop dominant pole
  parameter real fb     = 2.5e8;      // Hz, open-loop second pole
  parameter real cin    = 8.4e-12;    // F, input capacitance
  parameter real vin0   = 0.60;       // V, input operating point
  // DA2 with the RC section into DA3's input:
  // g2 (1 + s tz)/(1 + s tp) x (1 + s c1 + s^2 c2)/((1 + s b1 + s^2 b2)(1 + s tx))
  parameter real g2     = 1.5;
  parameter real tz     = 4.4e-7;     // s, zero of the pole-zero network
  parameter real tp     = 2.7e-7;     // s, its pole
  parameter real c1     = 1.1e-8;     // s
  parameter real c2     = 1.8e-16;    // s^2
  parameter real b1     = 1.6e-8;     // s
  parameter real b2     = 1.5e-16;    // s^2
  parameter real tx     = 2.3e-9;     // s
  // DA3 bipolar shaper: g3 (r3 + s t3) / ((1 + s t3)(1 + s t3o)), r3 its DC leak,
  // and a lead-lag (1 + s t3z) / (1 + s t3p) at its output
  parameter real g3     = 5.8;
  parameter real r3     = 0.0;
  parameter real t3     = 8.4e-9;     // s
  parameter real t3o    = 3.0e-9;     // s
  parameter real t3z    = 1.5e-9;     // s
  parameter real t3p    = 1.1e-9;     // s
  parameter real vcm    = 1.65;       // V, shaper common mode
  parameter real vlim3  = 3.3;        // V, shaper differential limit, 2 (VDDA - vcm)
  // DA4 with the threshold and the trim DAC
  parameter real g4     = 4.17;
  parameter real t4     = 1.4e-9;     // s
  parameter real lsb    = 2.5e-3;     // V at DA3's output a code above 32 adds to the signal
  parameter real lcal   = 2.4e-3;     // V at DA3's output that CAL adds
  parameter real gth    = 1.0;        // threshold pins' gain against DA3's output
  // comparator
  parameter real rhys   = 10e3;       // V of hysteresis at DA3's output an ampere of IHYS
  parameter real gcomp  = 200;        // 1/V, decision slope
  parameter real tcomp  = 1e-9;       // s, decision time
  parameter real rin_hys = 1e3;       // ohm, IHYS pin to VSS
  parameter real rbias  = 10e3;       // ohm, IBIAS pin to VSS
  parameter real rout   = 100;        // ohm, COMP and probe outputs
  parameter real tn     = 1e-8;       // s, time scale of the biquad's states
  // gain against amplitude, y = G x (1 + k y) at each block's output, from a
  // small and a large pulse: preamp (pa), DA2 (DA3's input), DA3 (D3)
  parameter real kpa    = 0;          // 1/V
  parameter real k2     = 0;          // 1/V
  parameter real k3     = 0;          // 1/V

  real wa, wb, u, x2, x3, y3, q3, out3, code, cal, hyst, vth, vd4, bit5, bit4, bit3, bit2, bit1, bit0;

  analog begin
    wa = 2 * `M_PI * fa;
    wb = 2 * `M_PI * fb;

    // tube coupling: the preamp's input impedance
    I(IN, VSS)  <+ cin * ddt(V(IN, VSS));
    I(INB, VSS) <+ cin * ddt(V(INB, VSS)) + V(INB, VSS) / rf;
    I(IBIAS, VSS) <+ V(IBIAS, VSS) / rbias;
    I(THP, VSS) <+ 1e-12 * V(THP, VSS);
    I(THN, VSS) <+ 1e-12 * V(THN, VSS);
    I(IHYS, VSS) <+ V(IHYS, VSS) / rin_hys;

    // preamp: two-pole inverting amplifier, output pa against VSS, around the
    // feedback (rf as a T section about crf, cf across) and the clamp's ccl
    I(pa1) <+ V(pa1) + a0 * (V(IN, VSS) - vin0) + ddt(V(pa1)) / wa;
    I(pa)  <+ V(pa) - V(pa1) + ddt(V(pa)) / wb;
    I(IN, VSS) <+ 2 * (V(IN, VSS) - vin0 - V(rm)) / rf + cf * ddt(V(IN, VSS) - V(pa));
    I(rm) <+ 2 * (V(rm) - V(IN, VSS) + vin0) / rf + 2 * (V(rm) - V(pa)) / rf + crf * ddt(V(rm));
    I(cl) <+ V(cl) - V(pa) + tcl * ddt(V(cl));
    I(IN, VSS) <+ ccl * ddt(V(IN, VSS) - V(cl));

    // DA2: pole-zero section, lag node pz, output x2 = g2 (tz/tp u + (1 - tz/tp) pz);
    // u is the preamp's output with its gain against amplitude, outside the loop
    u = V(pa) * (1 + kpa * V(pa));
    I(pz) <+ V(pz) - u + tp * ddt(V(pz));
    x2 = g2 * (tz / tp * u + (1 - tz / tp) * V(pz));
    // its fast section: pole tx, then the biquad, states q1 = z and q2 = tn dz/dt
    I(dx) <+ V(dx) - x2 + tx * ddt(V(dx));
    I(q1) <+ tn * ddt(V(q1)) - V(q2);
    I(q2) <+ b2 / tn * ddt(V(q2)) + b1 / tn * V(q2) + V(q1) - V(dx);
    x3 = (1 - c2 / b2) * V(q1) + (c1 - c2 * b1 / b2) * V(q2) / tn + c2 / b2 * V(dx);
    x3 = x3 * (1 + k2 * x3);

    // DA3: CR high-pass with leak r3, limit, then the output pole
    I(cr) <+ V(cr) - x3 + t3 * ddt(V(cr));
    y3 = g3 * (x3 - (1 - r3) * V(cr));
    // each side's tail current at most, 2 (VDDA - vcm) differential: a limit
    // that leaves the response linear within 0.1% up to a third of it
    q3 = (y3 / vlim3) * (y3 / vlim3);
    I(d3o) <+ V(d3o) - y3 / pow(1 + q3 * q3 * q3, 1.0 / 6) + t3o * ddt(V(d3o));
    I(d3) <+ V(d3) - V(d3o) + t3p * ddt(V(d3)) - t3z * ddt(V(d3o));
    out3 = V(d3) * (1 + k3 * V(d3));
    I(D3P, VSS) <+ (V(D3P, VSS) - vcm - 0.5 * out3) / rout;
    I(D3N, VSS) <+ (V(D3N, VSS) - vcm + 0.5 * out3) / rout;

    // DA4: threshold and trim offset (code and CAL), output pole t4; CAL
    // opens the threshold pins and holds the threshold at zero
    bit5 = `BIT(T5);
    bit4 = `BIT(T4);
    bit3 = `BIT(T3);
    bit2 = `BIT(T2);
    bit1 = `BIT(T1);
    bit0 = `BIT(T0);
    cal  = `BIT(CAL);
    code = 32 * bit5 + 16 * bit4 + 8 * bit3 + 4 * bit2 + 2 * bit1 + bit0;
    vth  = (1 - cal) * gth * V(THP, THN) - (code - 32) * lsb - cal * lcal;
    vd4  = g4 * (out3 - vth);
    I(d4) <+ V(d4) - vd4 + t4 * ddt(V(d4));

    // comparator: state in -1..1, hysteresis from IHYS, off while CAL is high
    // as the comparator's CALB switch turns it off
    hyst = (1 - cal) * rhys * V(IHYS, VSS) / rin_hys;
    I(state) <+ V(state) - tanh(gcomp * (V(d4) + g4 * hyst * V(state))) + tcomp * ddt(V(state));
    I(COMP, VSS) <+ (V(COMP, VSS) - 0.5 * V(VDDD, VSS) * (1 + V(state))) / rout;
  end
endmodule
