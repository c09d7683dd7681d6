shaper margins: DA2 and DA3 saturation margins behind the preamps
* ----------------------------------------------------------------------------
* benches/blocks/shaper_margins.sp   DC levels and saturation margins
* ----------------------------------------------------------------------------
.include ../../cells/bias.sp
.include ../../cells/preamp.sp
.include ../../cells/core.sp

vdda     VDDA   0      {vdd}
ibias    VDDA   ibias  20u

* preamps on the tube's coupling, so that their outputs sit at their own level
ccouple  t      in     470p
rterm    t      0      380
ccoupleb tb     inb    470p
rdummy   tb     inb    10meg
cdummy   tb     0      10p

xbias    ibias  ibpa  ibpd  ibpaf  ibpdf  ib2  ib3  ib4  ibdac  VCM  VDDA  0  bias
xpa      in   pa   ibpa  ibpaf  VDDA  0  preamp
xpd      inb  pd   ibpd  ibpdf  VDDA  0  preamp
xda2     pa   pd   o2p  o2n  ib2  VCM  VDDA  0  da2
xda3     o2p  o2n  cal  o3p  o3n  ib3  VCM  VDDA  0  da3
vcal     cal  0    0

* DA4 input estimate: two gate loads and wire each side
cload3p  o3p  0    140f
cload3n  o3n  0    140f

.control
op
let cm2 = 1e3*((v(o2p)+v(o2n))/2 - v(VCM))
let cm3 = 1e3*((v(o3p)+v(o3n))/2 - v(VCM))
let current = -1e3*i(vdda)
echo "inputs at $&v(pa) V: DA2 sources $&v(xda2.sourcep) V, DA3 sources $&v(xda3.sourcep) V, DA3 tails $&v(xda3.tailp) V"
echo "CM error DA2 $&cm2 mV, DA3 $&cm3 mV, supply $&current mA"

* saturated devices: Vds - Vdsat
let m_da2_tail     = @n.xda2.xtailp.nsg13_hv_nmos[vds] - @n.xda2.xtailp.nsg13_hv_nmos[vdss]
let m_da2_cascode  = @n.xda2.xcm.xcasr.nsg13_hv_nmos[vds] - @n.xda2.xcm.xcasr.nsg13_hv_nmos[vdss]
let m_da2_cassense = @n.xda2.xcm.xcass.nsg13_hv_nmos[vds] - @n.xda2.xcm.xcass.nsg13_hv_nmos[vdss]
let m_da2_mirror   = @n.xda2.xcm.xmirrb.nsg13_hv_pmos[vds] - @n.xda2.xcm.xmirrb.nsg13_hv_pmos[vdss]
let m_da3_tail     = @n.xda3.xtailp.nsg13_hv_nmos[vds] - @n.xda3.xtailp.nsg13_hv_nmos[vdss]
let m_da3_tailcas  = @n.xda3.xcasp.nsg13_hv_nmos[vds] - @n.xda3.xcasp.nsg13_hv_nmos[vdss]
let m_da3_cascode  = @n.xda3.xcm.xcasr.nsg13_hv_nmos[vds] - @n.xda3.xcm.xcasr.nsg13_hv_nmos[vdss]
let m_da3_cassense = @n.xda3.xcm.xcass.nsg13_hv_nmos[vds] - @n.xda3.xcm.xcass.nsg13_hv_nmos[vdss]
let m_da3_mirror   = @n.xda3.xcm.xmirrb.nsg13_hv_pmos[vds] - @n.xda3.xcm.xmirrb.nsg13_hv_pmos[vdss]
echo "DA2 Vds-Vdsat: tail $&m_da2_tail, cascodes $&m_da2_cascode $&m_da2_cassense, mirror $&m_da2_mirror"
echo "DA3 Vds-Vdsat: tail $&m_da3_tail, tail cascode $&m_da3_tailcas, cascodes $&m_da3_cascode $&m_da3_cassense, mirror $&m_da3_mirror"

* triode sense devices: Vdsat - Vds
let t_da2_sense     = @n.xda2.xcm.xsensep.nsg13_hv_nmos[vdss] - @n.xda2.xcm.xsensep.nsg13_hv_nmos[vds]
let t_da2_reference = @n.xda2.xcm.xrefp.nsg13_hv_nmos[vdss] - @n.xda2.xcm.xrefp.nsg13_hv_nmos[vds]
let t_da3_sense     = @n.xda3.xcm.xsensep.nsg13_hv_nmos[vdss] - @n.xda3.xcm.xsensep.nsg13_hv_nmos[vds]
let t_da3_reference = @n.xda3.xcm.xrefp.nsg13_hv_nmos[vdss] - @n.xda3.xcm.xrefp.nsg13_hv_nmos[vds]
echo "triode Vdsat-Vds: DA2 $&t_da2_sense $&t_da2_reference, DA3 $&t_da3_sense $&t_da3_reference"

* smallest of all; elementwise, since compose reads negative values as one sum
let margins = vector(13)
let margins[0] = m_da2_tail
let margins[1] = m_da2_cascode
let margins[2] = m_da2_cassense
let margins[3] = m_da2_mirror
let margins[4] = m_da3_tail
let margins[5] = m_da3_tailcas
let margins[6] = m_da3_cascode
let margins[7] = m_da3_cassense
let margins[8] = m_da3_mirror
let margins[9] = t_da2_sense
let margins[10] = t_da2_reference
let margins[11] = t_da3_sense
let margins[12] = t_da3_reference
let smallest = vecmin(margins)
echo "smallest margin $&smallest V (limit 0.15)"
.endc
.end
