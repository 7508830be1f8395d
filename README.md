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
| input_core | circuits/input_core.spice | bootstrapped switches, Cs1, DAC switches, OTA1, Ci1, SC CMFB |
| integrator2 | circuits/integrator2.spice | Cs2, Cd2, DAC switches, OTA2, Ci2, SC CMFB |
| comparator | circuits/comparator.spice | StrongARM latch, SR latch, dout buffer |

The top, circuits/skodel.spice, only wires the four cells. Sub-blocks (bootstrap, ota1, ota2, cmfb,
dacsw) sit in their own files.

## Results

Every figure in this table comes from the schematic at the typical corner (tt, 1.2 V, 27 C), from
the run named beside it.

| Row | Limit | Figure | Run |
|---|---|---|---|
| density error at +-0.5 FS | 0.03 max | 0 (0.75 and 0.25 ones density over 64 cycles) | `signoff sim signoff/skodel.toml modulator --corner tt` |
| first integrator headroom | 0.25 V min | 0.418 V | same |
| second integrator headroom | 0.25 V min | 0.479 V | same |
| start-up from t = 0 | 20 us max | 3.06 us | same |
| supply power | 0.7 mW max | 0.223 mW | same |
| sampler THD, 0.8 Vpp at 9.8 kHz | -78 dBc max (-84 stretch) | -115.8 dBc | `signoff sim signoff/skodel.toml sampler --corner tt --samples 0` |
| bootstrap device stress | 1.45 V max (own row) | 1.299 V | same |
| first integrator settling to 0.1% | 150 ns max | 51.9 ns | `signoff sim signoff/skodel.toml integrator1 --corner tt --samples 0` |
| integrator1 loop phase margin | 60 deg min (CM 45) | 88.1 deg (CM 106.4 deg) | `signoff sim signoff/skodel.toml integrator1_loop --corner tt` |
| integrator2 loop phase margin | 60 deg min (CM 45) | 78.2 deg (CM 77.3 deg) | `signoff sim signoff/skodel.toml integrator2_loop --corner tt` |
| clock order | 0 ns min | 0.631 ns (0.629 ns worst of 5 mismatch samples) | `signoff sim signoff/skodel.toml clockgen --corner tt` |
| clock nonoverlap | 0.5 ns min | 1.568 ns | same |

Over the four corners of the specification (tt at 1.2 V and 27 C, ss at 1.08 V with -40 and
105 C, ff at 1.32 V and -40 C, passives following the transistors), every row is met on the
schematic. The worst figures below come from `bash .ci/run` in a fresh clone, that is
`signoff run signoff/skodel.toml`, on 2026-12-22; two such runs gave the same figures.

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| density error at +-0.5 FS | 0.03 max | 0 | every corner |
| first integrator headroom | 0.25 V min | 0.384 V | ss_hot, -0.5 FS |
| second integrator headroom | 0.25 V min | 0.424 V | ss_hot, +0.5 FS |
| start-up from t = 0 | 20 us max | 4.23 us | ff_cold |
| sampler THD | -78 dBc max (-84 stretch) | -98.7 dBc | ff_cold |
| sampler THD, 3 mismatch samples | -78 dBc max | -104.4 dBc | tt |
| bootstrap device stress | 1.45 V max (own row) | 1.431 V | ff_cold |
| first integrator settling | 150 ns max | 76.4 ns | ss_cold |
| integrator1 loop phase margin | 60 deg min (CM 45) | 66.8 deg (CM 80.3 deg) | ss_cold |
| integrator2 loop phase margin | 60 deg min (CM 45) | 75.3 deg (CM 77.3 deg) | ff_cold (CM tt) |
| clock order | 0 ns min | 0.426 ns (0.629 ns over 5 mismatch samples at tt) | ff_cold |
| clock nonoverlap | 0.5 ns min | 1.028 ns | ff_cold |
| offset, mean and 3 sigma of 8 samples | reported | -4.44 to 2.99 mV | tt |

The stress row has only 19 mV to spare at ff_cold, which is noted with the design failures.

The output common modes show edge glitches inside a phase (cm_glitch_mv of the modulator bench):
48 mV at tt and up to 63 mV over the corners in the same fresh-clone run. The start-up figure reads the common modes at the end of each half period, where
the switched-capacitor outputs are defined. The model, the decimator and the drawn input core are
not built yet, and signoff/pending lists each of them with its reason, with OTA1's gain at full
swing at ss_hot, which misses the 50 dB budget of the architecture (no row of the specification
fails on it).

## Running

On a fresh machine of this project's kind:

```
bash .ci/run      # installs the Python packages, runs the tests and the sign-off
make sim          # the whole modulator at the typical corner, with its figures
```

`make check` runs the tests and `signoff run signoff/skodel.toml`. `make bench BENCH=sampler
CORNER=ss_hot` runs one bench at one corner.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with the IHP SG13G2 models | every bench |
| signoff | the project's sign-off; its last line decides, and only SIGNOFF PASS is signed off |
| Python 3 with numpy and pytest | the THD fit and the tests of every bench measurement |
| GNU make, patch | targets and the planted faults |
