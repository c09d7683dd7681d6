bias block bench: output currents, VCM, supply current
* ----------------------------------------------------------------------------
* benches/blocks/bias_tb.sp   bias outputs into 0.8 V and 1.1 V loads
* ----------------------------------------------------------------------------
.include ../../cells/bias.sp
.option method=gear reltol=1e-4
.param vload=0.8

Vsupply  supply  0  {vdd}
Ibias    supply  ibias  20u

* each output into a fixed load voltage, standing in for a block's IB diode
Vpa    IBPA    0  {vload}
Vpd    IBPD    0  {vload}
Vpaf   IBPAF   0  {vload}
Vpdf   IBPDF   0  {vload}
V2     IB2     0  {vload}
V3     IB3     0  {vload}
V4     IB4     0  {vload}
Vdac   IBDAC   0  {vload}

Xbias  ibias  IBPA  IBPD  IBPAF  IBPDF  IB2  IB3  IB4  IBDAC  VCM  supply  0  bias

.control
foreach level 0.8 1.1
  alterparam vload = $level
  reset
  op
  echo "LOAD $level V: IBPA $&i(Vpa) IBPD $&i(Vpd) IBPAF $&i(Vpaf) IBPDF $&i(Vpdf) IB2 $&i(V2) IB3 $&i(V3) IB4 $&i(V4) IBDAC $&i(Vdac) A"
  let total = -i(Vsupply)
  echo "      VCM $&v(VCM) V, VDDA current $&total A (incl. the 20 uA into IBIAS)"
end
.endc
.end
