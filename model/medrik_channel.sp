* ----------------------------------------------------------------------------
* model/medrik_channel.sp   channel pins around the Verilog-A model
* ----------------------------------------------------------------------------
* The deck loads build/model/medrik_channel.osdi (pre_osdi) before this file.
* d3p and d3n carry DA3's output, probed as xdut.d3p and xdut.d3n.
.model medrik_va medrik_channel
.subckt channel VDDA VDDD VSS IN INB IBIAS THP THN IHYS COMP T5 T4 T3 T2 T1 T0 CAL
Nchannel VDDA VDDD VSS IN INB IBIAS THP THN IHYS COMP T5 T4 T3 T2 T1 T0 CAL d3p d3n medrik_va
.ends channel
