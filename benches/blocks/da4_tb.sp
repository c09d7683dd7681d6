da4_tb: gain, common mode, threshold transfer and CAL isolation of DA4
* ----------------------------------------------------------------------------
* benches/blocks/da4_tb.sp   DA4 gain, CMFB, threshold, CAL isolation
* ----------------------------------------------------------------------------
.include ../../cells/da4.sp
.include ../../cells/trimdac.sp
.include ../../cells/disc.sp

* supplies and references
VDDA    vdda    0       {vdd}
VDDD    vddd    0       {vddd}
VCMS    cms     0       {vdd/2}
RCM     cms     vcm     50k
IB4     vda4    ib4     10u
IBD     vdac    ibd     10u

* DA3 output, 4 kohm each side (estimate)
VD      vd      0       0
EP      sp      cms     vd      0       0.5
EN      sn      cms     vd      0       -0.5
RP      sp      inp     4k
RN      sn      inn     4k
Cw_inp  inp     0       20f
Cw_inn  inn     0       20f

* threshold pins
VT      vt      0       0
ETP     thp     cms     vt      0       0.5
ETN     thn     cms     vt      0       -0.5

* calibration state
VCAL    cal     0       0
VCALB   calb    0       {vdd}

VSA     vdda    vda4    0
VST     vdda    vdac    0
VSC     vdda    vdisc   0
XA      inp     inn     thp     thn     cal     calb    outp    outn    ib4     vcm     vda4    0       da4

* trim DAC at code 32
VHI     hi      0       {vdd}
XT      hi 0 0 0 0 0    0 hi hi hi hi hi    cal     outp    outn    ibd     vdac    0       trimdac

* comparator as the real load
XC      outp    outn    0       calb    comp    vdisc   vddd    0       disc
CCOMP   comp    0       5f
Cw_outp outp    0       20f
Cw_outn outn    0       20f

.options method=gear reltol=1e-4
.save v(outp) v(outn) v(inp) v(inn) v(vd) v(vcm) v(vdda) i(VDDA) i(VSA) i(VST) i(VSC)
.save v(xa.sp1) v(xa.sn1) v(xa.ca) v(xa.cb) v(xa.cmc) v(xa.thpg) v(xa.thng)

.control
* operating point
op
set vdda_s = "$&v(vdda)"
let cm = (v(outp) + v(outn)) / 2 - v(vcm)
let ida4 = i(VSA)
let idac = i(VST)
let idisc = i(VSC)
print v(outp) v(outn) v(vcm) cm ida4 idac idisc
print v(xa.sp1) v(xa.sn1) v(xa.ca) v(xa.cb) v(xa.cmc)
let mt1 = @n.xa.xmt1.nsg13_hv_nmos[vds] - @n.xa.xmt1.nsg13_hv_nmos[vdss]
let mt3 = @n.xa.xmt3.nsg13_hv_nmos[vds] - @n.xa.xmt3.nsg13_hv_nmos[vdss]
let mcta = @n.xa.xmcta.nsg13_hv_pmos[vds] - @n.xa.xmcta.nsg13_hv_pmos[vdss]
let m1 = @n.xa.xm1.nsg13_hv_nmos[vds] - @n.xa.xm1.nsg13_hv_nmos[vdss]
let it1 = @n.xa.xmt1.nsg13_hv_nmos[ids]
let gm1 = @n.xa.xm1.nsg13_hv_nmos[gm]
print mt1 mt3 mcta m1 it1 gm1

* gain from +-10 mV
alter VD dc = 10m
op
let vplus = v(outp) - v(outn)
set vplus_s = "$&vplus"
alter VD dc = -10m
op
let gain = (v(outp) - v(outn) - $vplus_s) / (-20m)
print gain
set gain_s = "$&gain"
alter VD dc = 0

* threshold transfer
dc VT -0.2 0.2 0.01
let vo = v(outp) - v(outn)
print v(vt) vo
meas dc vo_th110 find vo at=0.11
meas dc vo_th0   find vo at=0
let gain_th = (vo_th0 - vo_th110) / 0.11
print gain_th

* input range, 440 mV each side
dc VD -0.88 0.88 0.11
let vo = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2 - v(vcm)
print v(vd) vo cm

* CAL isolation: 110 mV on the pins, CAL high
alter VCAL dc = $vdda_s
alter VCALB dc = 0
alter VT dc = 0
op
let vcal0 = v(outp) - v(outn)
set vcal0_s = "$&vcal0"
alter VT dc = 0.11
op
let residual_mv = 1000 * (v(outp) - v(outn) - $vcal0_s) / $gain_s
print residual_mv v(xa.thpg) v(xa.thng)
alter VCAL dc = 0
alter VCALB dc = $vdda_s
alter VT dc = 0

* step of 20 mV at the input, 1 ns edges
alter @VD[pwl] = [ 0 0 20n 0 21n 20m 120n 20m 121n 0 ]
tran 20p 220n
let vo = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
meas tran vo_step find vo at=110n
meas tran t10 when vo=0.1*vo_step rise=1
meas tran t90 when vo=0.9*vo_step rise=1
let rise_ns = 1e9 * (t90 - t10)
print rise_ns
meas tran vo_max max vo from=20n to=110n
meas tran cm_max max cm from=20n to=220n
meas tran cm_min min cm from=20n to=220n
.endc
.end
