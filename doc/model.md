# Model of errors and noise

The model in model/ runs the loop's difference equations with what short block runs measure at
the same corner, and reads the peak SNDR of a coherent tone near 1 kHz. It is the `model` command
bench of signoff/skodel.toml and runs at every corner. The modulator bench makes the same block
runs and runs the loop without noise for `model_density_gap`. Its two inputs at a corner share
one set of block runs: the first run's post step makes them under a lock and the second reads
them (`model_blocks_shared = 1`), keyed by the deck's header without its input and by the whole
netlist, so another corner or netlist never reads them.

## Equations

Voltages are differential. Both integrators are delaying, and each step is a charge balance on
the summing node (model/loop.py). With e(y) the OTA's differential input that holds its output
at y, and cp the summing node's own capacitance over Ci, the summing node keeps
y + (1 + cp) e(y) through p1, and in p2

    y1' + (1 + a1 + cp1) e1(y1') = y1 + (1 + cp1) e1(y1) + S(u) + f (u' - u) - a1 Vref v
    y2' + (1 + a2 + b2 + cp2) e2(y2') = y2 + (1 + cp2) e2(y2) + a2 y1 + c2 - b2 Vref v

and v is +1 when y2 lies above the comparator's threshold. S is the charge of one input sample,
f the feedthrough of the input's move between samples, and c2 the second integrator's offset.
In model/loop.py the DAC steps a1 Vref and b2 Vref are dac1 and dac2, and c2 is offset2.
The first integrator's output then settles toward y1' within p2. The p2d edge first kicks it the
wrong way, it slews while the remaining travel exceeds the slew rate times tau, and then settles
with tau. Both outputs clip 0.25 V from either rail.

OTA1 is chopped at fs/2, so its offset Vos stands on the summing node with a sign c that flips
once a cycle, after p2 opens. The summing node floats in p1 and keeps its charge, so we carry
y1 + (1 + cp1)(e1(y1) + c Vos) across the flip. o1 steps by about 2 (1 + cp1) Vos, Cs2 samples
the stepped value, and the p2 that follows balances against e1(y1') + c Vos. The offset thus
leaves as a square wave at fs/2 through both integrators and the comparator, and whatever the
1-bit quantiser folds of it into the band shows in the loop's own output.

## Block runs

Each corner runs five short decks (model/decks/) through $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
The input core is the extracted core unless the run asks for schematics, and its deck names only
its ports.

| Deck | Circuit | Analyses | What the model takes |
|---|---|---|---|
| ota1 | OTA1 alone, ch held low | .dc of the output over +-0.48 V, .ac, .noise to 100 MHz | e1(y), GBW with its p2 load, input capacitance, noise density, unit capacitors of Ci1 and Ci2 |
| ota2 | OTA2 alone | .dc of the output over +-0.48 V, .ac and .noise into 0.45 pF a side | e2(y), GBW2, noise density |
| integrator1 | drawn input core loaded by integrator2, phases from clockgen with chop high | 10 cycles, 4.1 us | charge per cycle over nine input levels (S as a 5th-order polynomial), the DAC step, f, the step that turns with the chop state, and the full-scale step's slew, kick and 0.1 % settling |
| integrator2 | second integrator, phases from clockgen | 6 cycles, 2.5 us | a2, b2 and c2 from the charge per cycle |
| comparator | comparator, o2 driven through integrator2's output resistance | 50 decisions on a ramp of 0.25 mV steps | offset and hysteresis |

Both integrator decks start from a rest state with p1, p2 and p2d closed, where the summing
nodes sit at vcmi, the outputs at vcmo and the CMFB at its balance. The operating point at t = 0
is then the integrator's own, and no power-up is simulated. The clock starts high, so the clock
generator's own state at t = 0 is its first p1. p2, p2d and p1d (with their complements) are held
by switches of 1 ohm from ideal sources, released in the order p2, p2d, p1d within 3 ns, and at
5 ns handed to the clock generator's outputs, once both sides stand at the same level. Every
later edge is the clock generator's at its real load, and ch and chb toggle after each p2 as in
the product.

The charge per cycle is read at the end of each p1, after the chopper's step has settled, and
corrected for the OTA's error from its table, so the coefficients hold no finite gain. The chop
state turns every cycle, so the chopped OTA1 adds +c to one cycle's step and -c to the next; the
fit takes (-1)^n as a column of its own (integrator1_chop_step_uv, -3.0 to 7.3 uV over the
corners), and the input's pairs of opposite levels alternate which sign comes first. With +x
always in the even cycles, that step read as third- and fifth-order sampler terms six times their
size, and the sampler's term rose to -83.9 dBc at ff_cold (doc/failures.md). The fit of the first
integrator leaves 0.9 to 2.5 uV on steps of up to 0.2 V.

The comparator's inputs are driven through a resistance, so its kickback moves o2 as the second
integrator's output would let it. The resistance is 1/(beta gm) of OTA2 in p1, with gm from
GBW2 into its 0.45 pF load and beta = Ci2/(Ci2 + Cin2): 5.3 kohm at tt and 6.5 kohm at
ss_hot. A pure resistance
drops the capacitance that holds o2 in the modulator, so it overstates the kickback.

The drawn core couples the left plates of Cs1 to the summing nodes through about 1.5 fF of wiring
(f = -3e-4), so the fit takes the input's move between samples as a column of its own. Without
it the coupling reads as a sampler nonlinearity near -55 dBc. In the band it acts as a
differentiator and is negligible.

OTA1 is run from its schematic. The extracted core offers no DC handle on the summing nodes
through its ports, and its devices equal the schematic's by LVS. Its inputs are held by a
behavioural servo behind 1 kohm and 1 F, so .dc sees the hold and .ac and .noise see the OTA
open. The servo makes no noise and the resistor has noisy=0, and turning its noise on moves
nothing.

The design review asks for one check of noisy=0 against ties of 1 Tohm above 1 kHz (R3-8). A
1 Tohm tie cannot set the inputs' DC point alone: as the OTA's only feedback it left them at
0.797 V at tt, 0.55 V above vcmi, held there by the inputs' leakage. The check therefore ran on
copies of the model's OTA1 deck at tt in which the servo's inputs reach the OTA through noiseless
1 Gohm, so that above about 100 Hz each input is held only by its capacitance, as a summing node
is, and a tie from each input to vcmi adds its noise current there (`ngspice -b`, output noise
density between 10 Hz and 1 MHz):

| Ties to vcmi | Output noise change against the same ties with noisy=0 |
|---|---|
| 1 Tohm | 0.010 dB at most from 1 kHz to 1 MHz |
| 1 Gohm | 5.1 dB at 1 and 10 kHz, 3.5 dB at 100 kHz |

So a 1 Tohm tie's noise is more than 25 dB under OTA1's own above 1 kHz, while a 1 Gohm tie's
would dominate, as R3-8 found. The model's deck drives the inputs from the servo directly, so no
tie's noise reaches them at all.

## Noise

Noise is not simulated in transient. The model adds it as seeded random samples, and every noise
figure here is an estimate. The bench prints each density it uses (ota1_white_nv and the like)
beside the terms.

| Term | Source | How it enters |
|---|---|---|
| kT/C | 4kT/C differential a cycle for Cs1, Cs2 and Cd2, each C its coefficient times Ci at the corner | Cs1's at the input, the other two in the second integrator |
| OTA1 thermal | white part of OTA1's input noise, sampled at the end of p2 from a noise bandwidth of pi/2 times beta GBW | at the input, which folds 50 to 70 times the density into the band |
| OTA1 flicker, chopped | 1/f part of the same .noise, as the chopper leaves it (below) | at the input |
| OTA1 flicker, unchopped | the 1/f fit itself, from the record's first bin up | printed only |
| reference | 4kT of the benches' 20 ohm on refp and on refn, sampled on Cs1 from the same bandwidth as OTA1's thermal noise | with the DAC's charge, times the decision |
| OTA2 | OTA2's white noise sampled from pi/2 beta2 GBW2, and its 1/f | on OTA2's summing node like e2, in the second integrator |

The noise is counted from 1 Hz to 10 kHz, because the channel is DC-coupled. The record has
2^16 samples with a Hann window, so its bins are 39.1 Hz apart, and the band's bins are counted
from the third up (97.7 Hz from its lower edge). Below that, each first-stage term adds the
integral of its fitted density from 1 Hz to 97.7 Hz: the white terms at 2 var/fs, OTA1's
flicker as flicker1 ln(97.7), and the chopped flicker at its flat residual density. The
second stage's terms are shaped by a first difference and hold nothing there. For OTA1's
unchopped flicker the part below 97.7 Hz is about as large as the band above it, which is the
2.7 dB between the unchopped term here and the 117 Hz band of the earlier figures.

### Chopper

OTA1's .noise runs with ch held low. A square-wave chopper at fc = fs/2 = 1.28 MHz moves the
noise at each odd harmonic k fc to DC with the weight 8/(pi k)^2, and these weights sum to one.
White noise therefore comes back as it was, and is counted in the thermal term. The flicker
part, the measured density minus the fitted white one, comes back as a flat in-band density of

    sum over odd k of 8/(pi k)^2 (S(k fc) - white)

read from the .noise up to 100 MHz (k up to 77) and from the 1/f fit beyond. It comes to 0.85
of flicker1/fc, as for a pure 1/f density, and is 9.7 nV/rtHz at tt and 12.1 nV/rtHz at ss_hot.
In the loop this residual is the density near DC, and the flicker that the chopper moves up to
fs/2 rises toward fs/2 as flicker1/(fs/2 - f), so the loop also sees what it can fold from
there.

No block run has mismatch, so the chopped offset cannot be measured here. The model takes
5 mV, the 3 sigma of OTA1's unchopped offset from the integrator1 bench's 8 mismatch samples
at tt (-5.51 to 4.48 mV about the mean). It is read as the change of the in-band noise and
distortion between the peak level's records with and without it (chop_offset_change_db), and
as a term when that change is a rise.

### Reference

The reference is sampled on Cs1 in every p2 and its noise enters with the DAC's charge at the
input one to one. Since v is +1 or -1, a white reference noise reaches the band like kT/C. A
reference noise inside the band itself is multiplied by the bitstream's in-band content, the
input, and acts as a gain error. The benches' 20 ohm give 7.6 uV rms sampled, -110 dBc.

For the datasheet, the reference's noise may be at most what keeps it 6 dB under Cs1's kT/C at
ss_hot, with Cs1 at 1.10 pF there:

| Reference noise, refp - refn | Limit at ss_hot |
|---|---|
| sampled on Cs1, rms differential | 69.1 uV |
| in the 10 kHz band, white | 6.1 uV rms |
| white density over the sampling bandwidth (70 MHz at ss_hot) | 8.3 nV/rtHz |

The bench prints the first line at its corner (reference_allowed_sampled_uv, 64.5 uV at tt).

### Seeds

Each level is read from three records, each with its own seed for every noise source, and its
SNDR is the mean of the three in dB. The peak is the highest mean over -5 to -1 dBFS, and
peak_sndr_spread_db is the spread of the three records at that level. The loop is chaotic near
-2 dBFS, so its quantisation noise alone moves by more than a dB for coefficient changes in the
fifth digit. The terms are read at the peak level from the first seed.

## Results

Peak SNDR over -5 to -1 dBFS, and each term in dB under the tone at that level, counted from
1 Hz, from the model bench of the fresh-clone `bash .ci/run` at commit a950f4b, four corners run
side by side with the rest of the sign-off. The integrator decks run the drawn core's extracted
netlist; OTA1's deck runs its schematic.

| Term | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| peak SNDR, mean of 3 seeds, dB | 80.43 | 80.78 | 79.94 | 81.31 |
| spread of the 3 seeds, dB | 0.86 | 0.14 | 0.26 | 0.69 |
| at, dBFS | -2 | -2 | -2 | -2 |
| quantisation, dBc | -85.25 | -84.27 | -83.10 | -85.41 |
| kT/C | -85.57 | -87.07 | -84.98 | -86.22 |
| OTA1 thermal | -85.63 | -86.53 | -84.36 | -87.00 |
| OTA1 flicker, chopped | -107.22 | -108.09 | -105.29 | -109.32 |
| OTA1 flicker, unchopped (not in the SNDR) | -75.62 | -76.49 | -73.67 | -77.73 |
| chopped offset, 5 mV | no rise | -100.43 | no rise | no rise |
| chopped offset, change of the in-band power, dB | -0.136 | 0.047 | -0.252 | -0.410 |
| reference, 20 ohm | -110.46 | -110.57 | -110.28 | -110.94 |
| OTA2 noise | -100.33 | -101.17 | -98.56 | -102.21 |
| OTA1 gain droop | -93.12 | -92.52 | -92.69 | -92.39 |
| OTA2 gain droop | -92.80 | -92.74 | -92.44 | -93.17 |
| settling | -92.38 | -92.60 | -92.67 | -93.38 |
| sampler harmonics | -90.14 | -87.95 | -88.88 | -91.60 |
| floor of the harmonic bins | -92.38 | -92.46 | -92.77 | -93.38 |
| model CPU-s | 110.2 | 118.0 | 118.2 | 124.5 |

| Level, dBFS | -5 | -4 | -3 | -2 | -1 |
|---|---|---|---|---|---|
| tt, dB | 78.58 | 79.12 | 79.85 | 80.43 | 78.79 |
| ss_cold, dB | 79.23 | 79.73 | 80.31 | 80.78 | 79.29 |
| ss_hot, dB | 77.49 | 78.25 | 79.17 | 79.94 | 78.32 |
| ff_cold, dB | 79.59 | 79.88 | 80.96 | 81.31 | 79.52 |

A corner costs 110 to 125 CPU-s by the bench's model_cpu_s. The first integrator's deck takes
most of it (84 CPU-s at ff_cold, run alone).

With the chopper the peak SNDR is 79.94 dB at ss_hot, the worst corner, and 80.4 to 81.3 dB at
the others, so the 80 dB stretch is missed at ss_hot alone, by 0.06 dB. Quantisation, kT/C and
OTA1's thermal noise set it, within 2 dB of each other at every corner. The chopped flicker, the
reference and OTA2 all lie more than 14 dB under them, and the chopped offset moves the in-band
power by at most 0.41 dB (ff_cold), inside the spread of the seeds. Without the chopper, OTA1's
flicker counted from 1 Hz would be the largest term at -73.7 dBc at ss_hot. At commit 75c1aaa the
same parameters run unchopped (flicker on, chopped flicker and offset off) peaked at 74.77 dB at
tt and 73.40 dB at ss_hot, under the 74 dB limit, both at -1 dBFS; that run was on the schematic
core and was not repeated.

The sampler's term (-88 to -92 dBc) lies within 5 dB of the floor of the harmonic bins. The
distortion terms are read in the harmonic bins of a run with that error alone, and the ideal
loop's own quantisation noise puts about -92 to -93 dBc there, so a term near that floor is below
what the model resolves. The sampler's own THD bench reads -109 to -118 dBc.

### Decimator settings

The bench also reads the peak of each decimator setting on the records it has already made, so
no loop run is added (modes_cpu_s, 0.19 CPU-s at tt). sndr_bits_osr64_db and its siblings read
the bitstream over half the setting's output rate (20, 10 and 5 kHz). sndr_words_osr64_db and
its siblings read the sinc3's words of that ratio over their whole band, with the record taken
as one period, so that the tone stays coherent in the words. Both add the noise under the first
counted bin as the peak does, and sndr_bits_osr128_db is the same reading as peak_sndr_db. The
figures at tt are in the datasheet's table of decimator modes.

## Density against the transistors

The modulator bench's post step (model/density.py) takes the corner's header from the first
lines of its run.sp, makes the model's five block runs at that corner on the bench's own
cells.spice, and runs the loop for 16,384 cycles at the bench's input. The loop takes every
parameter the block runs measure, as for the SNDR (sampler polynomial, DAC step, a2, b2, both
offsets, both OTAs' error curves, settling, the comparator's threshold and hysteresis), and no
noise and no chopped offset, since the bench's circuit has no mismatch. A DAC step or a sampler
gain 10 % off moves the gap past 0.01 at both +0.5 and -0.5 FS (tests/test_model_counted.py).
The model's density resolves 1/16384, 0.00006.

The bench counts 64 cycles, so its density moves in steps of 1/64, coarser than the 0.01 of the
row. The bench therefore also prints the density that the first integrator's charge balance
gives over the same window, the count plus the change of y1 over 2 a1 Vref N with the nominal
a1 Vref of 0.1 V, and model_density_gap compares that. The gap of the count alone is printed as
model_count_gap.

From `signoff sim signoff/skodel.toml modulator --corner tt --schematic --samples 0` at commit
a8a495d:

| Input | Bench, by charge balance | Model | model_density_gap | Post step, CPU-s |
|---|---|---|---|---|
| +0.5 FS | 0.74994 | 0.74994 | 0.00000 | 82.7 |
| -0.5 FS | 0.25006 | 0.25006 | 0.00000 | 86.3 |

In the fresh-clone CI run at a950f4b, on the extracted core at the four corners, model_density_gap
read at most 0.00007 (tt and ss_hot at -0.5 FS).

The post step now costs 83 to 86 CPU-s a run, against 3.4 to 3.7 CPU-s for the two OTA sweeps
it ran before, so the modulator's 8 runs of a sign-off take about 11 CPU-min more. Almost all of
it is the two integrator decks.

## Rough edges

- The noise terms decide the figure, and none is checked against a transistor run with noise.
- The chopped flicker is weighted as a continuous-time chopper's, 8/(pi k)^2 at the odd
  harmonics. The integrator samples its charge at the end of p2, which would fold each odd
  harmonic up to the loop's bandwidth with a weight nearer one, a few dB more on a term 20 dB
  under OTA1's thermal noise.
- The chopped offset is a stated 5 mV, not a measurement, and its effect is read as a
  difference of records inside their own spread.
- The second integrator's charge departs from a linear a2 by up to 52 uV at ss_cold, where its
  transmission gates conduct weakly near mid-rail at 1.08 V and -40 C. The model keeps a2
  linear, and the loop shapes this error.
- OTA2's input capacitance (0.1 pF) and its p2 load (0.45 pF a side) are estimates. The first
  corrects a2 and b2, and both set OTA2's noise bandwidth and the comparator deck's resistance.
- The integrator decks run the clock generator without the comparator's load on p1 and p1b.
- The settling time constant is fitted to the drawn core's 0.1 % settling of the full-scale
  step, which gives 6 to 8 ns against 2.9 to 3.6 ns from GBW and beta. The thermal noise
  bandwidth still uses GBW, the larger of the two.
- The comparator's offset is resolved to 0.25 mV and read as zero, its hysteresis as one step.
