# skodel

Skodel is a second-order, single-bit, switched-capacitor delta-sigma modulator for IHP SG13G2 at
1.2 V (1.08 to 1.32 V, -40 to 105 C). It samples a differential input at 2.56 MHz and resolves a
10 kHz band at an oversampling ratio of 128, for the current- and bridge-sensor channel of an
industrial drive. Its input switches are bootstrapped NMOS devices with delayed bottom-plate
sampling, so their on-resistance stays flat across the 0.8 Vpp differential full scale.

```
 inp ──┤bootstrap├─ Cs1 ─┐                         ┌─ Cs2 ─┐
       │  (p1d)  │       ├─ OTA1 + Ci1 ── o1p/o1n ─┤       ├─ OTA2 + Ci2 ── o2p/o2n ── StrongARM ── SR latch ── dout
 inn ──┤bootstrap├─ Cs1 ─┘   (SC CMFB)             └─ Cd2 ─┘   (SC CMFB)                  (p1)          │
            ▲ refp/refn DAC on p2d                      ▲ refp/refn DAC on p2d                          d, db
 clk ── clockgen ── p1 p1d p2 p2d and complements
```

| Cell | File | Contents |
|---|---|---|
| clockgen | circuits/clockgen.spice | nonoverlapping phases, delayed phases from a later tap with an OR guard |
| input_core | circuits/input_core.spice | bootstrapped switches, Cs1, DAC switches, OTA1 with boosted cascodes, Ci1, SC CMFB |
| integrator2 | circuits/integrator2.spice | Cs2, Cd2, DAC switches, OTA2, Ci2, SC CMFB |
| comparator | circuits/comparator.spice | StrongARM latch, SR latch, dout buffer |

The top, circuits/skodel.spice, only wires the four cells. Sub-blocks (bootstrap, ota1, gainboost,
ota2, cmfb, dacsw) sit in their own files. Each integrator brings its OTA's outputs out on their
own pins (oa1p/oa1n, oa2p/oa2n), which the top joins to o1p/o1n and o2p/o2n, so that the loop
benches open both loops on the cell itself.

OTA1's NMOS and PMOS cascodes are gain-boosted. At 1.08 V the first integrator's outputs swing to
0.38 V from either rail, which leaves no room to keep a plain cascode saturated under a sink held
near 0.2 V of saturation voltage for noise. The boosters hold the sinks and sources at the levels
of the cmref replica, and OTA1 keeps 65.8 dB or more at 0.16 V a side.

## Results

Every figure below comes from the schematic; no block is drawn yet. The figures over the corners
are from `bash .ci/run` in a fresh clone (that is `signoff run signoff/skodel.toml`) on
2026-12-22, at commit e303780. The fresh-clone run at c0804a2 (2026-12-23) gave the same
figures and printed 158.0 CPU-min for the whole of CI, under its 200 CPU-min bound
(doc/runtime.md).

| Row | Limit | tt | Worst over the corners | Worst corner |
|---|---|---|---|---|
| density error at +-0.5 FS | 0.03 max | 0 | 0 | every corner |
| first integrator headroom | 0.25 V min | 0.442 V | 0.405 V | ss_hot |
| second integrator headroom | 0.25 V min | 0.500 V | 0.445 V | ss_hot |
| start-up from t = 0 | 20 us max | 3.06 us | 4.23 us | ff_cold |
| supply power (tt only) | 0.7 mW max | 0.246 mW | | |
| sampler THD, 0.8 Vpp at 9.8 kHz | -78 dBc max (-84 stretch) | -120.2 dBc | -111.4 dBc | ss_cold |
| sampler THD, 3 mismatch samples | -78 dBc max | | -119.6 dBc | tt |
| first integrator settling to 0.1% | 150 ns max | 53.4 ns | 80.6 ns | ss_cold |
| integrator1 loop phase margin | 60 deg min (CM 45) | 87.4 deg (CM 105.6) | 65.9 deg (CM 76.0) | ss_cold |
| integrator2 loop phase margin | 60 deg min (CM 45) | 78.2 deg (CM 77.3) | 75.3 deg (CM 77.3) | ff_cold (CM tt) |
| clock order | 0 ns min | 0.632 ns | 0.427 ns | ff_cold |
| clock order, 5 mismatch samples | 0 ns min | | 0.631 ns | tt |
| clock nonoverlap | 0.5 ns min | 1.570 ns | 1.028 ns | ff_cold |
| offset, mean and 3 sigma of 8 samples | reported | | -5.83 to 6.08 mV | tt |

Rows of the project's own, in the same run:

| Row | Limit | tt | Worst | Worst corner |
|---|---|---|---|---|
| bootstrap device stress | 1.45 V max | 1.246 V | 1.377 V | ff_cold |
| OTA1 gain, outputs at vcmo | 50 dB min | 80.3 dB | 75.3 dB | ss_hot |
| OTA1 gain, worse of +-0.16 V a side | 46 dB min | 79.9 dB | 65.8 dB | ss_hot |
| OTA1 booster loops, worst phase margin | 60 deg min | | 70.6 deg | ff_cold |

The output common modes show edge glitches inside a phase (cm_glitch_mv of the modulator bench),
52 mV at tt and up to 67 mV at ff_cold. The start-up figure reads the common modes at the end of
each half period, where the switched-capacitor outputs are defined.

The sampler bench runs the clock generator, the input core and the comparator, which closes a
first-order loop on o1. A copy of it on the whole circuit, run side by side at ff_cold, read
-133.4 dBc against -131.9 dBc, and its samples differ from the bench's by 0.11 uV rms on a 0.4 V
signal. Both THD figures sit at the resolution of the simulation there. A copy of the bench at
reltol = 1e-5 moved the THD by 0.7 dB at ss_cold, the worst corner (-111.4 to -110.7 dBc), inside
the 1 dB that the design review allows, but by 1.8 dB at ff_cold (-131.9 to -133.7 dBc), where the
check is missed 50 dB inside the limit; doc/runtime.md has these runs.

Each block's shortest bench was also run at the crossings of the specification's ranges (fast
transistors at 105 C and 1.08 V, slow ones with the smallest passives, fast ones with the
largest), outside CI, with `make crossings`. The figures are in doc/crossings.md, and every row
is met there; the stress is at most 1.379 V (ff with wcs passives) and OTA1 keeps 65.0 dB at
0.16 V a side (ff at 105 C and 1.08 V). That run left out the booster loop bench, which was run
at the crossings on its own (`signoff sim crossings/skodel_crossings.toml ota1_boost_loop
--corner ff_hot_low,ss_hot_bcs,ff_cold_wcs --samples 0`) with 73.0 deg at worst (ff with wcs
passives); the target now includes it.

## Model

The model (model/, doc/model.md) runs the loop's difference equations with what short block runs
measure at the same corner. These are the charge each integrator moves per cycle, both OTAs'
error against their output from DC sweeps, OTA1's gain-bandwidth, slew and noise, the static
transfer of the drawn core's sampler over nine input levels, and the comparator's offset. Noise
is added as seeded samples and is an estimate. The `model` bench prints the peak SNDR of a
coherent tone near 1 kHz over -5 to -1 dBFS, with harmonics 2 to 5 as distortion, and a line for
each term, in 30 to 46 CPU-s a corner.

| Row | Limit | tt | Worst | Worst corner |
|---|---|---|---|---|
| model peak SNDR | 74 dB min (80 stretch) | 76.67 dB | 75.33 dB | ss_hot |
| model against transistors, density at +-0.5 FS | 0.01 max | 0.00014 | 0.00014 | tt |

OTA1's flicker noise sets the figure. It is -78.3 dBc at tt and -76.4 dBc at ss_hot, where
quantisation, kT/C and OTA1's thermal noise are each near -85 dBc and every distortion term lies
under -92 dBc. The 80 dB stretch is missed at every corner for that reason. The modulator bench's
post step runs the model at its own corner and input and compares densities (doc/model.md).

The decimator is not built yet, and signoff/pending lists it with its reason.

## Running

On a fresh machine of this project's kind:

```
bash .ci/run      # installs the Python packages, runs the tests and the sign-off
make sim          # the whole modulator at the typical corner, with its figures
```

`make check` runs the tests and `signoff run signoff/skodel.toml`. `make bench BENCH=sampler
CORNER=ss_hot` runs one bench at one corner. `make crossings` runs each block's shortest bench at
the three crossing corners of crossings/skodel_crossings.toml and writes doc/crossings.md.

.ci/run prints the CPU time of all it ran and the time of the sign-off's simulations by bench.
It must stay under 200 CPU-min, because a CI machine may have only 2 cores and a CI run stops at
120 minutes; doc/runtime.md has the figures.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with the IHP SG13G2 models | every bench |
| signoff | the project's sign-off; its last line decides, and only SIGNOFF PASS is signed off |
| Python 3 with numpy, scipy and pytest | the THD fit, the model and the tests of every bench measurement |
| GNU make, patch | targets and the planted faults |
