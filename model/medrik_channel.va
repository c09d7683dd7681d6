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
  electrical pa, pz, cr, d3, d4, state;

  // preamp: A(s) = a0 / (1 + s / wa), feedback rf || cf
  parameter real rf     = 360e3;      // ohm
  parameter real cf     = 427e-15;    // F
  parameter real a0     = 2000;       // open-loop gain
  parameter real fa     = 0.15e6;     // Hz, open-loop pole
  parameter real cin    = 2e-12;      // F, input gate capacitance
  parameter real vin0   = 0.65;       // V, input operating point
  // DA2 pole-zero stage: g2 (1 + s tz) / (1 + s tp)
  parameter real g2     = 1.0;
  parameter real tz     = 460e-9;     // s
  parameter real tp     = 250e-9;     // s
  // DA3 bipolar shaper: g3 s t3 / (1 + s t3), output pole t3o
  parameter real g3     = 30.3;
  parameter real t3     = 10.0e-9;    // s
  parameter real t3o    = 9.0e-9;     // s
  parameter real vcm    = 1.65;       // V, shaper common mode
  parameter real vlim3  = 4.0;        // V, shaper differential limit
  // DA4 with the threshold and the trim DAC
  parameter real g4     = 2.0;
  parameter real lsb    = 2.75e-3;    // V of threshold a code
  // comparator
  parameter real rhys   = 10e3;       // V of hysteresis an ampere of IHYS
  parameter real gcomp  = 200;        // 1/V, decision slope
  parameter real tcomp  = 1e-9;       // s, decision time
  parameter real rin_hys = 1e3;       // ohm, IHYS pin to VSS
  parameter real rbias  = 10e3;       // ohm, IBIAS pin to VSS
  parameter real rout   = 100;        // ohm, COMP and probe outputs

  real wa, u, code, cal, hyst, vth, vd4, bit5, bit4, bit3, bit2, bit1, bit0;

  analog begin
    wa = 2 * `M_PI * fa;

    // tube coupling: the preamp's input impedance
    I(IN, VSS)  <+ cin * ddt(V(IN, VSS));
    I(INB, VSS) <+ cin * ddt(V(INB, VSS)) + V(INB, VSS) / rf;
    I(IBIAS, VSS) <+ V(IBIAS, VSS) / rbias;
    I(THP, VSS) <+ 1e-12 * V(THP, VSS);
    I(THN, VSS) <+ 1e-12 * V(THN, VSS);
    I(IHYS, VSS) <+ V(IHYS, VSS) / rin_hys;

    // preamp: one-pole amplifier around rf || cf, output pa relative to VSS
    I(pa) <+ (V(pa) + a0 * (V(IN, VSS) - vin0)) * wa / a0 + ddt(V(pa)) / a0;
    I(IN, VSS) <+ (V(IN, VSS) - vin0 - V(pa)) / rf + cf * ddt(V(IN, VSS) - vin0 - V(pa));

    // DA2: lag node pz, output g2 (tz/tp u + (1 - tz/tp) pz)
    u = V(pa);
    I(pz) <+ V(pz) - u + tp * ddt(V(pz));
    // DA3: CR high-pass of DA2's output, then the output pole
    I(cr) <+ V(cr) - g2 * (tz / tp * u + (1 - tz / tp) * V(pz)) + t3 * ddt(V(cr));
    I(d3) <+ V(d3) - vlim3 * tanh(g3 * (g2 * (tz / tp * u + (1 - tz / tp) * V(pz)) - V(cr)) / vlim3)
             + t3o * ddt(V(d3));
    I(D3P, VSS) <+ (V(D3P, VSS) - vcm - 0.5 * V(d3)) / rout;
    I(D3N, VSS) <+ (V(D3N, VSS) - vcm + 0.5 * V(d3)) / rout;

    // DA4: threshold and trim offset, CAL adds half an LSB
    bit5 = `BIT(T5);
    bit4 = `BIT(T4);
    bit3 = `BIT(T3);
    bit2 = `BIT(T2);
    bit1 = `BIT(T1);
    bit0 = `BIT(T0);
    cal  = `BIT(CAL);
    code = 32 * bit5 + 16 * bit4 + 8 * bit3 + 4 * bit2 + 2 * bit1 + bit0;
    vth  = V(THP, THN) + (code - 32 + 0.5 * cal) * lsb;
    vd4  = g4 * (V(d3) - vth);
    I(d4) <+ V(d4) - vd4;

    // comparator: state in -1..1, hysteresis from IHYS
    hyst = rhys * V(IHYS, VSS) / rin_hys;
    I(state) <+ V(state) - tanh(gcomp * (V(d4) + g4 * hyst * V(state))) + tcomp * ddt(V(state));
    I(COMP, VSS) <+ (V(COMP, VSS) - 0.5 * V(VDDD, VSS) * (1 + V(state))) / rout;
  end
endmodule
