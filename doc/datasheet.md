# Skodel datasheet

Skodel is a second-order, single-bit, switched-capacitor delta-sigma modulator for IHP SG13G2 at
1.2 V. It samples a differential input of 0.8 Vpp full scale at 2.56 MHz and resolves a 10 kHz
band at an oversampling ratio of 128, for the current- and bridge-sensor channel of an industrial
drive. A sinc3 decimator in SystemVerilog turns the bitstream into 25-bit words at 40, 20 or
10 kS/s, and a power-down pin turns the modulator off between uses.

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
| chop | in | 1 = OTA1 chopped at fs/2 (normal operation), 0 = chopper held straight |
| pd | in | 1 = powered down, asynchronous to clk |
| dout | out | bitstream, 1 = positive, changes within 20 ns of the p1 rise |
| vdd, vss | supply | |

The decimator (rtl/sinc3.sv) takes dout on the falling edge of clk and gives word[24:0] with a
one-cycle word_valid strobe every R bits, where osr[1:0] sets R to 64, 128 or 256. The word is
unsigned: 0 for an all-zeros stream, R^3/2 at a ones density of 0.5, and R^3 at positive
overload, which never wraps. The first word comes after three full frames ("Decimator modes"
below).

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
- OTA1 is chopped at fs/2, at its input pair, its folding nodes and its source drains, with its
  boosters on the chopped nodes. The channel is DC-coupled, and counted from 1 Hz OTA1's flicker
  noise alone would pull the peak SNDR under 74 dB at ss_hot. Chopping also moves OTA1's offset
  to 1.28 MHz, where the sinc3 nulls it.

## Results

Each figure names the netlist it was read on. "Extracted" is the drawn input core's extracted
netlist, with the clock generator, the second integrator and the comparator as schematics;
"schematic" is the circuit as drawn in SPICE. OTA1 runs chopped in every bench. Unless noted,
the figures come from the fresh-clone `bash .ci/run` at commit 0a316bf (2026-12-24), which
printed SIGNOFF PASS for the input core and for the whole modulator. The limits are the
specification's, except the chop rows, which are the project's own.

| Figure | Limit | Typical (tt) | Worst | Worst corner | Netlist |
|---|---|---|---|---|---|
| Ones density error at +-0.5 FS | 0.03 max | 0 | 0.0156 (one count in 64) | ss_hot, +0.5 FS | extracted |
| First integrator headroom | 0.25 V min | 0.464 V | 0.388 V | ss_hot | extracted |
| Second integrator headroom | 0.25 V min | 0.508 V | 0.424 V | ss_cold | extracted |
| Start-up from power-up | 20 us max | 3.45 us | 4.62 us | ff_cold | extracted |
| Supply power | 0.7 mW max | 0.248 mW | | tt only | extracted |
| Sampler THD, 0.8 Vpp at 9.8 kHz | -78 dBc max | -118.4 dBc | -110.0 dBc | ss_cold | extracted |
| Sampler THD, 3 mismatch samples | -78 dBc max | | -111.5 dBc | tt | extracted |
| First integrator settling to 0.1 % | 150 ns max | 59.3 ns | 90.9 ns | ss_cold | extracted |
| First integrator phase margin (CM) | 60 deg min (45) | 80.9 deg (96.7) | 71.4 deg (85.0) | ss_cold | extracted |
| Second integrator phase margin (CM) | 60 deg min (45) | 78.3 deg (78.0) | 75.5 deg (78.0) | ff_cold (tt) | schematic |
| Clock phase order | 0 ns min | 0.588 ns | 0.395 ns | ff_cold | extracted load |
| Clock nonoverlap | 0.5 ns min | 1.591 ns | 1.044 ns | ff_cold | extracted load |
| Offset, chopped, untrimmed, mean +- 3 sigma | +-0.5 mV (own row) | | -0.40 to 0.19 mV | tt, 8 samples | extracted |
| Offset with chop = 0, mean +- 3 sigma | reported | | -5.50 to 5.37 mV | tt, 8 samples | extracted before the power-down devices, `make unchopped-offset` at fba8baf |
| Chop state change after p2 opens | 0 ns min (own row) | 0.534 ns | 0.355 ns | ff_cold | extracted load |
| Chop state settled before p1d falls | 150 ns min (own row) | 195.4 ns | 195.2 ns | ss_cold | extracted load |
| Power-down current, wake-up | own rows | see "Power-down" | | | extracted |
| Bootstrap device stress | 1.45 V max | 1.257 V | 1.379 V | ff_cold | extracted |
| Model peak SNDR, -5 to -1 dBFS, tone near 1 kHz, noise from 1 Hz | 74 dB min (80 stretch) | 79.94 dB | 79.60 dB | ss_hot | model |
| Model against transistors, density at +-0.5 FS | 0.01 max | 0.00006 | 0.00006 | tt, -0.5 FS | model and extracted |
| OTA1 DC gain at vcmo / at 0.16 V a side | 50 / 46 dB min | 80.3 / 79.9 dB | 75.0 / 65.6 dB | ss_hot | schematic |
| Decimator words against the reference | 0 mismatches | 0 | | no corner | RTL in Icarus |
| Decimator setup / hold slack, 5 % derate | 0 ns min | | 19.6 / 0.10 ns | slow / fast | routed, OpenROAD |
| Decimator routing violations | 0 | 0 | | | routed, OpenROAD |

Each block's shortest bench was also run, outside CI, at three crossings of the operating
ranges: fast transistors at 105 C and 1.08 V, slow transistors with the smallest passives, and
fast transistors with the largest passives (`make crossings` at commit 24b0ac1, extracted input
core, OTA1 chopped; doc/crossings.md). Every row of the specification that gave a figure is met
there; the settling is at most 75.0 ns. The sampler read -111.3 and -116.2 dBc and at most
1.133 V of stress at the two hot crossings, but stalled in its supply ramp at fast transistors
with the largest passives (doc/failures.md), so the record holds no sampler row. Its bench has
since taken a 1 Tohm shunt on every node, and the crossings' sampler runs were not repeated. The power-down current is over its 1 uA at fast transistors and
105 C ("Power-down").

The decimator's flow ran on a 231.84 um by 234.36 um die; its setup slack is set by the 20 ns
bound on the reset input. The 80 dB stretch of the model's SNDR is met at ss_cold (80.97 dB) and
ff_cold (80.91 dB) and missed at tt (79.94 dB) and ss_hot (79.60 dB). At a950f4b, before the
power-down devices, it read 80.43 dB at tt and 79.94 dB at ss_hot; the quantisation term, which
the model reads from seeded records, moved from -85.3 to -83.8 dBc at tt and from -83.1 to
-84.1 dBc at ss_hot, within the 0.8 dB spread of the three seeds. The change was not traced
further. Closing it there would take Cs1 toward
1.25 pF with Ci1 scaled, or more input gm in OTA1; neither was made, since every row of the
specification is met with margin and both would redraw the capacitor array or the pair.

## Noise and distortion

The model (doc/model.md) runs the loop's difference equations with what short block runs
measure at each corner, and adds noise as seeded samples, so its noise figures are an estimate.
Noise is counted from 1 Hz to 10 kHz, since the channel is DC-coupled. At the peak (-2 dBFS),
from the model bench of the same CI run:

| Term, dBc | tt | ss_hot |
|---|---|---|
| quantisation | -83.8 | -84.1 |
| kT/C | -85.6 | -85.0 |
| OTA1 thermal | -85.6 | -84.4 |
| OTA1 flicker, chopped | -107.2 | -105.3 |
| OTA1 flicker, if unchopped (not in the SNDR) | -75.6 | -73.7 |
| OTA2 noise | -100.3 | -98.6 |
| reference, 20 ohm sources | -110.5 | -109.7 |
| sampler harmonics | -90.4 | -88.7 |

Chopping moves OTA1's offset and flicker noise to 1.28 MHz, where the loop passes them and the
sinc3 nulls them; unchopped, OTA1's flicker would be the largest term and pull the SNDR under
the 74 dB row at ss_hot. The reference may carry at most the noise that keeps it 6 dB under Cs1's
kT/C at the sampled bandwidth: 54.1 to 68.9 uV rms sampled over the corners
(reference_allowed_sampled_uv).

![model SNDR against input level](model_sndr.png)

![model output spectrum](model_spectrum.png)

The plots are generated by doc/plots.py from the parameters that the model bench measured in the
CI run at 0a316bf, at tt and ss_hot.

The input core is 309 um by 304 um.

![input core layout](input_core_layout.png)

## Power-down

pd = 1 powers the modulator down, asynchronously to clk. Both phase groups stop at once and stay
low, so the comparator rests in reset with d = 0 and dout low, and no capacitor is switched. The
bias inputs are pulled to vss inside the IP, and both OTAs' PMOS mirrors, their cascodes and
OTA1's boosters are turned off, so no branch conducts even if the bias generator outside keeps
running. The bias generator should stop in power-down all the same: its current would flow to
vss through ibias1 and ibias2. The references stay up, since the integrators' outputs are parked
at vcmo and their summing nodes at vcmi; cmc sits at vcmo with the CMFB's refresh capacitors
shorted, and OTA1's cascode gates, booster outputs and booster pairs sit at a rail. Every
capacitor that holds state therefore starts a wake-up from the same charge, however long the
power-down lasted. The clock may run or stop during power-down.

When pd falls, the clock generator lets group 1 run from the next low half period of clk and
group 2 only after that, so the first phase is a whole p1, which sets both plates of Cs1 and
Cs2 before anything is integrated. The decimator takes pd as well (see "Decimator modes") and
flags no word until 64 cycles after pd falls plus three fill frames.

| Figure | Limit (project's own) | Typical (tt) | Worst over the signed corners | Worst corner | Netlist |
|---|---|---|---|---|---|
| Current of vdd, both bias pins and the four references after 2 us in pd | 1 uA max | 0.10 uA | 0.38 uA | ss_cold | extracted |
| Wake-up, fall of pd to both common modes within 20 mV of vcmo and every output 0.25 V from the rails | 20 us max | 3.27 us | 4.05 us | ff_cold | extracted |
| First p2 after a wake, after the first p1 has fallen | 0 ns min | 2.55 ns | 1.70 ns | ff_cold | extracted |

The figures come from the fresh-clone `bash .ci/run` at commit 0a316bf. The bench powers the
modulator up with pd high and the clock running, reads the current over the two clock cycles
before pd falls 50 ns into a high half period, and then reads the wake-up at a DC input of
0.5 FS. Its bias sources follow pd. At ss_cold 0.15 uA leaves vcmo and the same current enters
vcmi, and the row counts it at both pins (0.30 uA of the 0.38 uA). We read it as the parked
nodes still charging 2 us after the supply ramp, since the output parks' transmission gates
conduct weakly at mid-supply at 1.08 V and -40 C; a longer power-down was not simulated.

At fast transistors and 105 C the lv devices' subthreshold leakage exceeds the 1 uA row: 1.45 uA
at 1.08 V and 1.64 uA at 1.32 V (`make crossings` at 24b0ac1, doc/crossings.md), of which about
0.4 uA is drawn from vcmo by OTA1's sinks through the parked outputs, and most of the rest by
the clock generator's drivers and the bootstraps' off devices. The row holds at the four signed
corners and stands as pending at those crossings.

## Decimator modes

The decimator has two mode inputs, pd and osr[1:0], and its word is 25 bits wide. With a
decimation ratio R, the word is unsigned from 0 to R^3. A ones density of 0.5 reads R^3/2 and an
overload of all ones reads exactly R^3, so no setting wraps. At R = 64 the word uses bits 18 to 0
and at R = 128 bits 21 to 0, as before.

| Port | Direction | Function |
|---|---|---|
| pd | in | 1 = modulator powered down, asynchronous |
| osr[1:0] | in | decimation ratio: 01 gives 64, 00 and 11 give 128, 10 gives 256, asynchronous |
| word[24:0] | out | sinc3 output, 0 to R^3 |
| word_valid | out | one-cycle strobe, two clk cycles after the last bit of the word's frame |

Both mode inputs pass two flops on the falling edge of clk. Whenever the filter restarts it is
cleared, word reads 0 and word_valid stays low until the filter has filled for three frames, as
after reset. A word is loaded at the falling edge that takes the last bit of its frame and
flagged two edges later. While pd is high and for 64 cycles after it falls (the modulator's
wake-up bound is 20 us, 51 cycles), the filter is held in restart. A word whose last bit is
taken within the two cycles before pd reaches the filter is dropped, because its last bits may
already be the low dout of a power-down. A pd shorter than two clk periods may be missed. A new
osr code restarts the filter once it has passed the synchroniser, and a word that would be
flagged after that is dropped. If the two bits of osr change on different edges, the filter
can restart twice.

The first word_valid comes at the falling edge of clk numbered 3R + 4 after rst_n rises,
3R + 68 after pd falls and 3R + 5 after osr changes, counting the first falling edge after the
event as 1. The table gives these times at 2.56 MHz.

The filter is a sinc3 alone, without droop compensation. Its first alias band is the band that
folds onto the pass band up to the -3 dB frequency, from the output rate minus the -3 dB
frequency to the output rate plus it. The rejection is the least attenuation in that band,
found at its lower edge. Note that the sinc3 passes an input above half the output rate at a
level that the bitstream's SNDR does not show. At 40 kS/s, for example, a 25 kHz input folds onto
15 kHz only 13.3 dB under a real 15 kHz input.

| osr[1:0] | Ratio | Output rate | -3 dB | Droop at 10 kHz | First-alias rejection | Peak SNDR at tt and worst corner, words (bitstream) | First word after reset / pd / osr |
|---|---|---|---|---|---|---|---|
| 01 | 64 | 40 kS/s | 10.48 kHz | 2.74 dB | 30.0 dB, 29.5 to 50.5 kHz | 74.68 dB (70.40 dB), worst 74.60 dB (70.40 dB) | 76.6 / 101.6 / 77.0 us |
| 00, 11 | 128 | 20 kS/s | 5.24 kHz | 11.77 dB | 30.0 dB, 14.8 to 25.2 kHz | 83.22 dB (79.94 dB), worst 82.74 dB (79.60 dB) | 151.6 / 176.6 / 152.0 us |
| 10 | 256 | 10 kS/s | 2.62 kHz | null | 30.0 dB, 7.4 to 12.6 kHz | 87.00 dB (84.73 dB), worst 86.41 dB (84.13 dB) | 301.6 / 326.6 / 302.0 us |

The filter figures and times come from `python3 -m model.modes`, which computes them from the
sinc3's response and the decimator's restart timing, given the printed figures of a model run.
The SNDR column is the model's peak from the fresh-clone CI at commit 0a316bf, at tt and at the
worst of the four corners (ss_hot, except the bitstream at R = 64, where tt is lowest), with the
extracted input core, OTA1 chopped, a tone near 1 kHz and noise from 1 Hz. The words are read over
their whole band up to half the output rate, and the bitstream in brackets over the same band.
The words read higher, since the sinc3's droop takes away part of the shaped noise near the band
edge, while the 1 kHz tone loses 0.5 dB or less.

The decimator bench (`python3 benches/decimator.py` at e107902) checked 457 words over 17 cases
against the reference, with no failure, no word flagged from power-down bits and no unknown
output. Its cases cover every code, osr changes in mid-stream and during a fill, pd rising at
each cycle around a word's last bit, pd through reset and during a wake-up, and tones at each
setting's -3 dB frequency and at the lower edge of its first alias band. The flow at the same
commit gave 19.63 ns of setup slack and 0.104 ns of hold slack over the slow and fast corners
with the 5 % derate, and no routing violation, on a die of 231.84 um by 234.36 um.
