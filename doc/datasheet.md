# Skodel datasheet

Skodel is a second-order, single-bit, switched-capacitor delta-sigma modulator for IHP SG13G2 at
1.2 V. It samples a differential input of 0.8 Vpp full scale at 2.56 MHz and resolves a 10 kHz
band at an oversampling ratio of 128, for the current- and bridge-sensor channel of an industrial
drive. A sinc3 decimator in SystemVerilog turns the bitstream into 22-bit words at 20 kS/s.

## Operating conditions

| Condition | Value |
|---|---|
| Supply vdd | 1.08 to 1.32 V, 1.2 V typical |
| Temperature | -40 to 105 C |
| Process corners signed | tt, ss at 1.08 V (-40 C and 105 C, wcs passives), ff at 1.32 V (-40 C, bcs passives) |
| Clock clk | 2.56 MHz, 50 % duty, 0.2 ns edges |
| Input common mode | 0.6 V, each input 0.4 to 0.8 V |
| Source | 2 x 50 ohm differential |
| References | refp 0.8 V and refn 0.4 V, 20 ohm each |
| Bias | ibias1 10 uA and ibias2 5 uA, sunk into NMOS diodes |

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | differential input, full scale 0.8 Vpp |
| refp, refn | in | DAC references; refp - refn sets full scale |
| vcmi | in | OTA input common mode, 0.25 V |
| vcmo | in | OTA output common mode, vdd/2 |
| ibias1, ibias2 | in | bias currents of OTA1 and OTA2 |
| clk | in | sampling clock |
| dout | out | bitstream, 1 = positive, changes within 20 ns of the p1 rise |
| vdd, vss | supply | |

The decimator (rtl/sinc3.sv) takes dout on the falling edge of clk and gives word[21:0] with a
one-cycle word_valid strobe every 128 bits. The word is unsigned: 0 for an all-zeros stream,
2^20 at a ones density of 0.5, and 2^21 at positive overload, which never wraps. The first word
comes after three full frames.

## Changes from the published 2-2-2 cascade

The input stage follows the published cascade: a bootstrapped NMOS input switch, delayed
bottom-plate sampling and folded-cascode OTAs with switched-capacitor common-mode feedback. We
changed the rest, for these reasons:

- All devices are 1.2 V sg13_lv MOS, so the modulator runs from the core supply.
- There is no cascade. The leakage from stage to stage of a cascade would need OTAs of about
  80 dB, which 1.2 V cannot give with the swing we need.
- The oversampling ratio is 128, which buys back the resolution of the dropped stages.
- The bootstrap holds the input switch's on-resistance flat. At 1.08 V, VDD - VT - VCM leaves
  about 0.15 V of overdrive for a plain NMOS switch at the 0.6 V common mode.
- The offset is untrimmed and reported (mean and 3 sigma of 8 mismatch samples).
- OTA1's cascodes are gain-boosted, because the first integrator's error y1/A(y1) turns the
  droop of a plain folded cascode over its swing into harmonics (design review finding R3-5).
