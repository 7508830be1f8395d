# Model of errors and noise

The model in model/ runs the loop's difference equations with what short block runs measure at
the same corner, and reads the peak SNDR of a coherent tone near 1 kHz. It is the `model` command
bench of signoff/skodel.toml and runs at every corner. The modulator bench runs a reduced copy
of it for `model_density_gap`.

## Equations

Both integrators are delaying, and each step is a charge balance on the summing node
(model/loop.py). With e(y) the OTA's differential input that holds its output at y, and cp the
summing node's own capacitance over Ci,

    y1' + (1 + a1 + cp1) e1(y1') = y1 + (1 + cp1) e1(y1) + S(u) + f (u' - u) - a1 Vref v
    y2' + (1 + a2 + b2 + cp2) e2(y2') = y2 + (1 + cp2) e2(y2) + a2 y1 + c2 - b2 Vref v

and v is +1 when y2 lies above the comparator's threshold. S is the charge of one input sample,
f the feedthrough of the input's move between samples, and c2 the second integrator's offset.
The first integrator's output then settles toward y1' within p2. The p2d edge first kicks it the
wrong way, it slews while the remaining travel exceeds the slew rate times tau, and then settles
with tau. Both outputs clip 0.25 V from either rail.

## Block runs

Each corner runs five short decks (model/decks/) through $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
The input core is the extracted core, and its deck names only its ports.

| Deck | Circuit | Analyses | What the model takes |
|---|---|---|---|
| ota1 | OTA1 alone | .dc of the output over +-0.48 V, .ac, .noise | e1(y), GBW with its p2 load, input capacitance, noise density, unit capacitors of Ci1 and Ci2 |
| ota2 | OTA2 alone | .dc of the output over +-0.48 V | e2(y) |
| integrator1 | drawn input core, ideal phases | 10 cycles, 4.1 us | charge per cycle over nine input levels (S as a 5th-order polynomial), the DAC step, f, and the full-scale step's slew, kick and 0.1 % settling |
| integrator2 | second integrator, ideal phases | 6 cycles, 2.5 us | a2, b2 and c2 from the charge per cycle |
| comparator | comparator | 50 decisions on a ramp of 0.25 mV steps | offset and hysteresis |

The integrator decks start from a rest state with p1, p2 and p2d closed, where the summing nodes
sit at vcmi, the outputs at vcmo and the CMFB at its balance. The operating point at t = 0 is
then the integrator's own, and no power-up is simulated. The charge per cycle is read at the end
of each p1 and corrected for the OTA's error from its table, so the coefficients hold no finite
gain. The fit of the first integrator leaves 0.15 to 1.3 uV on steps of up to 0.2 V.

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
figure here is an estimate.

- kT/C: 4kT/C differential a cycle for Cs1, Cs2 and Cd2, each taken as its coefficient times Ci
  at the corner. Cs1's enters at the input, the other two in the second integrator.
- OTA1 thermal: the white density of its input-referred noise, sampled at the end of p2 from a
  noise bandwidth of pi/2 times beta GBW. Folding this way gives 50 to 70 times the density
  below 10 kHz.
- OTA1 flicker: the 1/f part of the same .noise, synthesised from the record's first bin up.
- OTA2's noise is not added. The loop shapes it by a first difference, and the budget puts it
  under 2 uV.

The SNDR is read from 2^16 samples with a Hann window, the tone in bin 27 (1054.7 Hz), and the
band from bin 3 to 10 kHz (117 Hz to 10 kHz). Harmonics 2 to 5 lie in the band and count as
distortion. A longer record would reach lower frequencies and count more flicker.

## Results

Peak SNDR over -5 to -1 dBFS, and each term in dB under the tone at that level, from `signoff sim
signoff/skodel.toml model --corner tt,ss_hot,ss_cold,ff_cold` at commit 555193f, before the
bootstrap's hold track moved. The fresh-clone CI at c9ecbdc read 76.83, 75.15, 76.96 and
78.03 dB at tt, ss_hot, ss_cold and ff_cold, with OTA1's flicker term at -78.3 and -76.4 dBc at
tt and ss_hot as here.

| Term | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| peak SNDR, dB | 76.67 | 75.33 | 77.47 | 77.71 |
| at, dBFS | -2 | -2 | -2 | -2 |
| quantisation, dBc | -84.9 | -84.4 | -85.5 | -84.4 |
| kT/C | -85.6 | -85.0 | -87.1 | -86.3 |
| OTA1 thermal | -85.7 | -84.5 | -86.6 | -87.0 |
| OTA1 flicker | -78.3 | -76.4 | -79.2 | -80.5 |
| OTA1 gain droop | -93.9 | -93.8 | -93.3 | -93.2 |
| OTA2 gain droop | -92.3 | -93.1 | -92.8 | -92.9 |
| settling | -93.0 | -93.5 | -92.5 | -93.3 |
| sampler harmonics | -92.7 | -96.6 | -92.1 | -93.2 |
| floor of the harmonic bins | -93.0 | -93.5 | -92.6 | -93.3 |

A corner costs 33.5 CPU-s when it runs alone (tt), and 30 to 46 CPU-s when the four corners
run two at a time, by the bench's own model_cpu_s. The first integrator's transient on the drawn
core takes about 19 s of it, the second integrator and the comparator about 4 s each.

The 74 dB limit is met at every corner, with 1.3 dB to spare at ss_hot. The 80 dB stretch is
missed everywhere, and OTA1's flicker noise is the reason. At 1 kHz it is 376 nV/rtHz at tt and
472 nV/rtHz at ss_hot, with its flicker corner above 1 MHz, from the PMOS current sources (XM9,
XM10), the input pair and the folding sinks in that order. The budget's 8 uV of flicker is
25 uV in the band at tt.

The distortion terms are read in the harmonic bins of a run with that error alone. The ideal
loop's own quantisation noise puts about -93 dBc there, so a term near that floor is below what
the model resolves. Gain droop, settling and the sampler all sit at that floor. The quantisation
term moves by up to 1.7 dB for coefficient changes in the fifth digit, since the loop is chaotic
near -2 dBFS, and the peak SNDR moves by about 0.3 dB with it.

## Density against the transistors

The modulator bench's post step (model/density.py) takes the corner's header from the first
lines of its run.sp, sweeps OTA1 and OTA2 at that corner, and runs the loop for 16,384 cycles at
the bench's input. A DC input's density rests only on the charge balance of the first integrator,
so the coefficients are the architecture's. The step costs 3.4 to 3.7 CPU-s a run.

The bench counts 64 cycles, so its density moves in steps of 1/64, coarser than the 0.01 of the
row. At ss_hot and +0.5 FS the count read 47/64 while the model held 0.7499. The bench therefore
also prints the density that the first integrator's charge balance gives over the same window,
the count plus the change of y1 over 2 a1 Vref N, and model_density_gap compares that. The gap of
the count alone is printed as model_count_gap.

| Input | | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| +0.5 FS | bench, by charge balance | 0.74990 | 0.75002 | 0.74991 | 0.74988 |
| | model | 0.74994 | 0.74994 | 0.74994 | 0.75000 |
| | model_density_gap | 0.00004 | 0.00008 | 0.00003 | 0.00012 |
| -0.5 FS | bench, by charge balance | 0.24992 | 0.24995 | 0.24993 | 0.24990 |
| | model | 0.25006 | 0.25006 | 0.25006 | 0.25000 |
| | model_density_gap | 0.00014 | 0.00011 | 0.00013 | 0.00010 |

## Rough edges

- The flicker and thermal estimates decide the figure, and neither is checked against a
  transistor run with noise.
- The second integrator's charge departs from a linear a2 by up to 52 uV at ss_cold, where its
  transmission gates conduct weakly near mid-rail at 1.08 V and -40 C. The model keeps a2
  linear, and the loop shapes this error.
- OTA2's input capacitance (0.1 pF) is an estimate, used only in the correction of a2 and b2.
- The settling time constant is fitted to the drawn core's 0.1 % settling of the full-scale
  step, which gives 6 to 11 ns against 2.3 to 3.5 ns from GBW and beta. The thermal noise
  bandwidth still uses GBW, the larger of the two.
- The comparator's offset is resolved to 0.25 mV and read as zero at every corner.
- Each figure comes from one seeded record a level. Another seed, or coefficients that differ in
  the fifth digit, move the peak SNDR by about 0.3 dB.
