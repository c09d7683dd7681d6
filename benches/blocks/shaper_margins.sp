shaper margins: DA2 and DA3 operating points at the input extremes
* ----------------------------------------------------------------------------
* benches/blocks/shaper_margins.sp   DC levels and saturation margins
* ----------------------------------------------------------------------------
.include ../../cells/core.sp

.param level = 1.6

vdda     VDDA   0      {vdd}
ib2      VDDA   ib2    10u
ib3      VDDA   ib3    10u
rtop     VDDA   VCM    100k
rbottom  VCM    0      100k

vinp     srcp   0      {level}
vinn     srcn   0      {level}
rsrcp    srcp   pa     100
rsrcn    srcn   pd     100

xda2     pa   pd   o2p  o2n  ib2  VCM  VDDA  0  da2
xda3     o2p  o2n  cal  o3p  o3n  ib3  VCM  VDDA  0  da3
vcal     cal  0    0
cload3p  o3p  0    140f
cload3n  o3n  0    140f

.control
foreach input 1.6 2.0
  alterparam level = $input
  reset
  op
  let cm2 = 1e3*((v(o2p)+v(o2n))/2 - v(VCM))
  let cm3 = 1e3*((v(o3p)+v(o3n))/2 - v(VCM))
  let current = -1e3*i(vdda)
  echo "inputs $input V: DA2 sources $&v(xda2.sourcep) V, DA3 sources $&v(xda3.sourcep) V"
  echo "inputs $input V: CM error DA2 $&cm2 mV, DA3 $&cm3 mV, supply $&current mA"
  show n.xda2.xtailp.nsg13_hv_nmos n.xda2.xtailn.nsg13_hv_nmos n.xda2.xinp.nsg13_hv_nmos n.xda2.xinn.nsg13_hv_nmos : vds vdss vgs vth
  show n.xda2.xsensep.nsg13_hv_nmos n.xda2.xrefp.nsg13_hv_nmos n.xda2.xcass.nsg13_hv_nmos n.xda2.xcasr.nsg13_hv_nmos : vds vdss vgs vth
  show n.xda2.xmirra.nsg13_hv_pmos n.xda2.xmirrb.nsg13_hv_pmos : vds vdss
  show n.xda3.xtailp.nsg13_hv_nmos n.xda3.xtailn.nsg13_hv_nmos n.xda3.xinp.nsg13_hv_nmos n.xda3.xinn.nsg13_hv_nmos : vds vdss vgs vth
  show n.xda3.xsensep.nsg13_hv_nmos n.xda3.xrefp.nsg13_hv_nmos n.xda3.xcass.nsg13_hv_nmos n.xda3.xcasr.nsg13_hv_nmos : vds vdss vgs vth
  show n.xda3.xmirra.nsg13_hv_pmos n.xda3.xmirrb.nsg13_hv_pmos : vds vdss
end
.endc
.end
