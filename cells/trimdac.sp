* ----------------------------------------------------------------------------
* cells/trimdac.sp   6-bit binary current-steering offset DAC
* ----------------------------------------------------------------------------
* A unit moved from OUTP to OUTN changes DA4's OUTP - OUTN by 2 Iunit RL, one
* LSB. Bit k high steers its 2^k units to OUTN, so code c gives (c - 31.5) LSB
* and the fixed unit on OUTP brings that to (c - 32) LSB. While CAL is high one
* more unit sinks from OUTP (-0.5 LSB), so the kept SAR code rounds instead of
* truncating. The CAL unit dumps into VDDA otherwise, so the load current stays
* 64 units in both states up to the one unit.

.subckt trimdac T5 T4 T3 T2 T1 T0 TB5 TB4 TB3 TB2 TB1 TB0 CAL OUTP OUTN IB VDDA VSS

* bias input, 8 units in diode, each 6.75% wider: Iunit = IB / 8.54 = 1.17 uA
* The wider diodes set the LSB near 0.25 fC at tt for 10.4 mV/fC (trim bench at tt).
XD0      IB    IB    VSS   VSS   sg13_hv_nmos w=2.135u l=10u ng=1 ad=0.726p as=0.726p pd=4.95u ps=4.95u
XD1      IB    IB    VSS   VSS   sg13_hv_nmos w=2.135u l=10u ng=1 ad=0.726p as=0.726p pd=4.95u ps=4.95u
XD2      IB    IB    VSS   VSS   sg13_hv_nmos w=2.135u l=10u ng=1 ad=0.726p as=0.726p pd=4.95u ps=4.95u
XD3      IB    IB    VSS   VSS   sg13_hv_nmos w=2.135u l=10u ng=1 ad=0.726p as=0.726p pd=4.95u ps=4.95u
XD4      IB    IB    VSS   VSS   sg13_hv_nmos w=2.135u l=10u ng=1 ad=0.726p as=0.726p pd=4.95u ps=4.95u
XD5      IB    IB    VSS   VSS   sg13_hv_nmos w=2.135u l=10u ng=1 ad=0.726p as=0.726p pd=4.95u ps=4.95u
XD6      IB    IB    VSS   VSS   sg13_hv_nmos w=2.135u l=10u ng=1 ad=0.726p as=0.726p pd=4.95u ps=4.95u
XD7      IB    IB    VSS   VSS   sg13_hv_nmos w=2.135u l=10u ng=1 ad=0.726p as=0.726p pd=4.95u ps=4.95u

* steering switches, T to OUTN, TB to OUTP
XSN5     OUTN  T5    G5    VSS   sg13_hv_nmos w=4u  l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSP5     OUTP  TB5   G5    VSS   sg13_hv_nmos w=4u  l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSN4     OUTN  T4    G4    VSS   sg13_hv_nmos w=2u  l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSP4     OUTP  TB4   G4    VSS   sg13_hv_nmos w=2u  l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSN3     OUTN  T3    G3    VSS   sg13_hv_nmos w=1u  l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSP3     OUTP  TB3   G3    VSS   sg13_hv_nmos w=1u  l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSN2     OUTN  T2    G2    VSS   sg13_hv_nmos w=1u  l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSP2     OUTP  TB2   G2    VSS   sg13_hv_nmos w=1u  l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSN1     OUTN  T1    G1    VSS   sg13_hv_nmos w=1u  l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSP1     OUTP  TB1   G1    VSS   sg13_hv_nmos w=1u  l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSN0     OUTN  T0    G0    VSS   sg13_hv_nmos w=1u  l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSP0     OUTP  TB0   G0    VSS   sg13_hv_nmos w=1u  l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSF      OUTP  VDDA  GF    VSS   sg13_hv_nmos w=1u  l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSC      OUTP  CAL   GC    VSS   sg13_hv_nmos w=1u  l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSCD     VDDA  CALN  GC    VSS   sg13_hv_nmos w=1u  l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* CAL complement
XIP      CALN  CAL   VDDA  VDDA  sg13_hv_pmos w=1u  l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIN      CALN  CAL   VSS   VSS   sg13_hv_nmos w=1u  l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* bit 5, 32 units
XU5_00   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU5_01   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU5_02   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU5_03   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU5_04   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU5_05   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU5_06   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU5_07   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU5_08   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU5_09   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU5_10   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU5_11   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU5_12   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU5_13   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU5_14   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU5_15   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU5_16   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU5_17   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU5_18   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU5_19   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU5_20   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU5_21   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU5_22   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU5_23   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU5_24   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU5_25   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU5_26   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU5_27   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU5_28   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU5_29   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU5_30   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU5_31   G5    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* bit 4, 16 units
XU4_00   G4    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU4_01   G4    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU4_02   G4    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU4_03   G4    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU4_04   G4    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU4_05   G4    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU4_06   G4    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU4_07   G4    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU4_08   G4    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU4_09   G4    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU4_10   G4    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU4_11   G4    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU4_12   G4    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU4_13   G4    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU4_14   G4    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU4_15   G4    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* bit 3, 8 units
XU3_00   G3    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU3_01   G3    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU3_02   G3    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU3_03   G3    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU3_04   G3    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU3_05   G3    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU3_06   G3    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU3_07   G3    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* bit 2, 4 units
XU2_00   G2    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU2_01   G2    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU2_02   G2    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU2_03   G2    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* bit 1, 2 units
XU1_00   G1    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XU1_01   G1    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* bit 0, 1 unit
XU0_00   G0    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* fixed half-LSB unit
XUF      GF    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* calibration half-LSB unit
XUC      GC    IB    VSS   VSS   sg13_hv_nmos w=2u l=10u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* wire loads, estimate
Cw_IB     IB    VSS  30f
Cw_G5     G5    VSS  20f
Cw_G4     G4    VSS  15f
Cw_G3     G3    VSS  10f
Cw_G2     G2    VSS  10f
Cw_G1     G1    VSS  5f
Cw_G0     G0    VSS  5f
Cw_GF     GF    VSS  5f
Cw_GC     GC    VSS  5f
Cw_CALN   CALN  VSS  5f

.ends trimdac
