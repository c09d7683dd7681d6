trimdac_tb: code sweep of the trim DAC through DA4
* ----------------------------------------------------------------------------
* benches/blocks/trimdac_tb.sp   trim DAC code sweep through DA4
* ----------------------------------------------------------------------------
.include ../../cells/da4.sp
.include ../../cells/trimdac.sp

* supplies and references
VDDA    vdda    0       {vdd}
VDDD    vddd    0       {vddd}
VCMS    cms     0       {vdd/2}
RCM     cms     vcm     50k
IB4     vdda    ib4     10u
IBD     vdda    ibd     10u

* probe of DA4's degeneration rppd; the bias block makes IB = 10 uA x Rtt / R
VPR     probe   0       1
XPR     probe   0       0       rppd w=2u l=6.7u b=0

* quiet DA3 output, threshold at zero
RP      cms     inp     4k
RN      cms     inn     4k
Cw_inp  inp     0       20f
Cw_inn  inn     0       20f
VDIF    dif     0       0
ETP     thp     cms     dif     0       0.5
ETN     thn     cms     dif     0       -0.5

* calibration state and trim bits, VDDA levels from lvlup
VCAL    cal     0       0
VCALB   calb    0       {vdd}
VT5     t5      0       {vdd}
VT4     t4      0       0
VT3     t3      0       0
VT2     t2      0       0
VT1     t1      0       0
VT0     t0      0       0
VTB5    tb5     0       0
VTB4    tb4     0       {vdd}
VTB3    tb3     0       {vdd}
VTB2    tb2     0       {vdd}
VTB1    tb1     0       {vdd}
VTB0    tb0     0       {vdd}

XA      inp     inn     thp     thn     cal     calb    outp    outn    ib4     vcm     vdda    0       da4
XT      t5 t4 t3 t2 t1 t0   tb5 tb4 tb3 tb2 tb1 tb0   cal     outp    outn    ibd     vdda    0       trimdac
* comparator inputs, gate load only (estimate)
CINP    outp    0       30f
CINN    outn    0       30f
Cw_outp outp    0       20f
Cw_outn outn    0       20f

.options method=gear reltol=1e-4
.save v(outp) v(outn) v(vdda) i(VPR)

.control
op
let vh = v(vdda)
let rdeg = -1 / i(VPR)
let ibias = 10u * 900.8 / rdeg
setplot const
let vh = op1.vh
let rdeg = op1.rdeg
let ibias = op1.ibias
alter IBD dc = $&ibias

* DA4 gain from the threshold pins, +-10 mV
alter VDIF dc = 10m
op
let vo = v(outp) - v(outn)
set vplus = "$&vo"
alter VDIF dc = -10m
op
let vo = v(outp) - v(outn)
set vminus = "$&vo"
alter VDIF dc = 0
setplot const
let gain = ($vminus - $vplus) / 20m

* code sweep
let vout = vector(64)
let code = 0
while code < 64
  setplot const
  let rest = code
  let bit5 = floor(rest / 32)
  let rest = rest - 32 * bit5
  let bit4 = floor(rest / 16)
  let rest = rest - 16 * bit4
  let bit3 = floor(rest / 8)
  let rest = rest - 8 * bit3
  let bit2 = floor(rest / 4)
  let rest = rest - 4 * bit2
  let bit1 = floor(rest / 2)
  let bit0 = rest - 2 * bit1
  let hi5 = vh * bit5
  let lo5 = vh - hi5
  let hi4 = vh * bit4
  let lo4 = vh - hi4
  let hi3 = vh * bit3
  let lo3 = vh - hi3
  let hi2 = vh * bit2
  let lo2 = vh - hi2
  let hi1 = vh * bit1
  let lo1 = vh - hi1
  let hi0 = vh * bit0
  let lo0 = vh - hi0
  alter VT5 dc = $&hi5
  alter VTB5 dc = $&lo5
  alter VT4 dc = $&hi4
  alter VTB4 dc = $&lo4
  alter VT3 dc = $&hi3
  alter VTB3 dc = $&lo3
  alter VT2 dc = $&hi2
  alter VTB2 dc = $&lo2
  alter VT1 dc = $&hi1
  alter VTB1 dc = $&lo1
  alter VT0 dc = $&hi0
  alter VTB0 dc = $&lo0
  op
  let vo = v(outp) - v(outn)
  set vcode = "$&vo"
  setplot const
  let vout[code] = $vcode
  let code = code + 1
end

* CAL half-LSB shift at code 32
alter VT4 dc = 0
alter VTB4 dc = $&vh
alter VT3 dc = 0
alter VTB3 dc = $&vh
alter VT2 dc = 0
alter VTB2 dc = $&vh
alter VT1 dc = 0
alter VTB1 dc = $&vh
alter VT0 dc = 0
alter VTB0 dc = $&vh
alter VCAL dc = $&vh
alter VCALB dc = 0
op
let vo = v(outp) - v(outn)
set vcal = "$&vo"
setplot const
let vcal32 = $vcal

* figures, referred to DA4's input
let lsb_out = (vout[63] - vout[0]) / 63
let lsb_mv = 1000 * lsb_out / gain
let step = vout[1,63] - vout[0,62]
let dnl = step / lsb_out - 1
let dnl_msb = dnl[31]
let dnl_max = vecmax(abs(dnl))
let inl = (vout - vout[0]) / lsb_out - vector(64)
let inl_max = vecmax(abs(inl))
let zero32_lsb = vout[32] / lsb_out
let cal_shift_lsb = (vcal32 - vout[32]) / lsb_out
print rdeg ibias gain lsb_mv dnl_msb dnl_max inl_max zero32_lsb cal_shift_lsb
print vout
.endc
.end
