# Medrik amplifier-shaper-discriminator

## 1. Description

Medrik is one readout channel for a drift tube in IHP SG13G2. A charge-sensitive preamplifier and a
matched dummy drive a pole-zero stage (DA2) and a series-RC bipolar shaper (DA3), which give about
10 mV/fC of differential peak for the tube's negative charge. DA4 subtracts a threshold set on two
pins and adds the offset of a 6-bit trim DAC, and a latch-free comparator with hysteresis set by a pin
current fires on the pulse. At power-up a successive-approximation search (sar_trim) sets the trim code
so that the discriminator's offset is nulled with the input quiet. The analog blocks use sg13_hv devices
on VDDA; the trim logic runs on VDDD.

## 2. Block diagram

```
 tube --470p--> IN  [preamp]--PA--+                                          THP THN  IHYS
                                  +--[DA2 pole-zero]--[DA3 CR shaper]--SH--[DA4 + trim DAC]--[disc]--COMP
 INB --470p--> [preamp dummy]-PD--+                                              ^                   |
                                                    TRIM[5:0], CAL <--[lvlup]----+---- [sar_trim] <--+  CLK RSTN
```

## 3. Pins

The macro's pins are listed below. TRIM[5:0] and CAL run between sar_trim and the analog channel
inside the macro.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDDA | supply | 3.0-3.6 V | analog supply |
| VDDD | supply | 1.08-1.32 V | logic supply and comparator output stage |
| VSS | supply | 0 V | ground and substrate |
| IN | input | analog | tube signal, through the 470 pF coupling capacitor |
| INB | input | analog | dummy input, through an equal coupling capacitor into the tube's capacitance |
| IBIAS | input | analog | 20 uA bias current into the pin |
| THP, THN | input | analog | threshold, THP - THN > 0 is a positive threshold, common mode VDDA/2 |
| IHYS | input | analog | hysteresis current into the pin; 0 turns hysteresis off |
| COMP | output | VDDD | high while the shaped pulse exceeds the threshold |
| CLK | input | VDDD | 10 MHz clock of the trim search |
| RSTN | input | VDDD | active-low reset; its release starts the trim search |
| DONE | output | VDDD | high once the trim code is frozen |

## 4. Operating conditions

The channel is specified over the ranges below. The corners of verification are listed in section 7.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 3.0 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 85 | C |
| IBIAS | | 20 | | uA |
| CLK frequency | | 10 | | MHz |
| Tube network at IN | | 10 pF, 380 ohm termination, 470 pF coupling | | |

## 5. Reset, calibration and the threshold pins

RSTN must be held low for at least 10 us after both supplies are valid. The bias lines, the
preamplifiers' inputs and the common-mode loops settle within that time (start-up figure in section 6),
and the trim search decides on the comparator's output, so a search that starts earlier can keep a wrong
code until the next reset. Every testbench that releases RSTN does so exactly 10 us after the supplies
reach their final value.

While RSTN is low the trim code is 100000, CAL is low and DONE is low, so the discriminator works with
the untrimmed offset. Reset is asserted asynchronously and released through two flip-flops. CAL rises
on the first clock edge after the release. With CAL high the threshold pins are disconnected from DA4
and its threshold inputs are held at VCM, DA3's inputs are shorted, the comparator's hysteresis is off
and a half-LSB unit of the DAC is switched in, so the kept code rounds rather than truncates. After 8
cycles of settling the search tries the six bits from the MSB down, two cycles a bit, and keeps a bit
while COMP stays low with it set. DONE rises and CAL falls 23 cycles (2.3 us) after the release, and
TRIM stays frozen until the next reset.

The threshold is applied as a differential voltage on THP and THN about VDDA/2, about 10 mV for each fC at
the typical sensitivity. It may stay on the pins through calibration. The hysteresis grows with the
current into IHYS (figures in section 6); hysteresis is off while CAL is high whatever IHYS is.

## 6. Electrical characteristics

## 7. Verification
