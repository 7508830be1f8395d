# skodel

Skodel is a second-order, single-bit, switched-capacitor delta-sigma modulator for IHP SG13G2 at
1.2 V (1.08 to 1.32 V, -40 to 105 C). It samples a differential input at 2.56 MHz and resolves a
10 kHz band at an oversampling ratio of 128, for the current- and bridge-sensor channel of an
industrial drive. Its input switches are bootstrapped NMOS devices with delayed bottom-plate
sampling, so their on-resistance stays flat across the 0.8 Vpp differential full scale. The first
OTA is chopped at half the sampling rate, so its offset and flicker noise leave the band of this
DC-coupled channel. The datasheet is doc/datasheet.md.

```
 ┌──────────── input_core, drawn and extracted ─────────────┐
 inp ──┤bootstrap├─ Cs1 ─┐                         ┌─ Cs2 ─┐
       │  (p1d)  │       ├─ OTA1 + Ci1 ── o1p/o1n ─┤       ├─ OTA2 + Ci2 ── o2p/o2n ── StrongARM ── SR latch ── dout
 inn ──┤bootstrap├─ Cs1 ─┘   (SC CMFB)             └─ Cd2 ─┘   (SC CMFB)                  (p1)          │
            ▲ refp/refn DAC on p2d                      ▲ refp/refn DAC on p2d                          d, db
 clk ── clockgen ── p1 p1d p2 p2d and complements
 chop ─┘        └──── ch chb to OTA1's choppers, toggled after each p2
 pd ── every cell: biases off, nodes parked, phases held low, dout low
```

| Cell | File | Contents |
|---|---|---|
| clockgen | circuits/clockgen.spice | nonoverlapping phases, delayed phases from a later tap with an OR guard, chop divider, power-down latches |
| input_core | circuits/input_core.spice | bootstrapped switches, Cs1, DAC switches, OTA1 chopped with boosted cascodes, Ci1, SC CMFB, power-down switches |
| integrator2 | circuits/integrator2.spice | Cs2, Cd2, DAC switches, OTA2, Ci2, SC CMFB, power-down switches |
| comparator | circuits/comparator.spice | StrongARM latch, SR latch, dout buffer |

## Running

Two commands cover the IP:

```
bash .ci/run      # installs the Python packages, runs the tests and both sign-offs
make sim          # the whole modulator at the typical corner, ending with its results table
```

Both need the IHP SG13G2 kit in $PDK_ROOT/ihp-sg13g2, a Python named by $PYTHON_EXE that can import
KLayout's module (klayout.db), and the `signoff` command and ngspice on PATH. `bash .ci/run` also
needs Icarus Verilog (iverilog and vvp) for the decimator bench, and installs numpy, scipy and
pytest with pip. `make sim` needs numpy and scipy for the model in its post step. Each first draws
and extracts the input core (`make layout`, a few seconds). When a tool or the kit is missing, make
stops with a sentence that names it and says what to set (tools/need.sh).

Machines differ in speed by more than two, so run times are given in calibration runs. One
calibration run is one `signoff sim signoff/skodel.toml clockgen --corner tt --samples 0`, the
clock bench at tt alone, which `.ci/run` times before anything else.

| Command | Cost | Run |
|---|---|---|
| `bash .ci/run` | 610 to 666 calibration runs (266 to 300 CPU-min), 45 to 50 minutes on 8 cores | fresh-clone CI at 0a316bf (24.0 CPU-s a calibration run) and at c963aa3 (29.5 CPU-s) |
| `make sim` | 43 to 52 calibration runs (1,260 CPU-s), 12 minutes with JOBS=2 | a fresh clone at 2bd39b5 with an empty HOME, read against the calibration runs of 24.0 and 29.5 CPU-s of the two CI runs above |

`make sim` runs `signoff sim signoff/skodel.toml modulator --corner tt` at +0.5 and -0.5 of full
scale into build/sim, and ends with a table of the figures that the deck and its post step printed
(the deck's intermediate measures are left out): its value at both inputs, its unit, the limit of
its row where it has one, whether the row is met, and the netlist it was simulated on. The input
core is its extracted layout (build/extracted/input_core.folded.spice), since signoff/skodel.toml
gives it one, while the clock generator, the second integrator and the comparator are schematics.
The figures named model_ come from the model in the bench's post step. The full table of the rows
is left in build/sim/spec/table.md and build/sim/spec/values.csv, and signoff's own output in
build/sim.log. `make sim CORNER=ss_hot` runs another corner. `make sim` is not a sign-off. Only
`signoff run`, which `bash .ci/run` and `make check` call, signs off, and only when it ends with
SIGNOFF PASS.

`make check` runs the tests, builds the layout and runs `signoff run` on signoff/input_core.toml
and signoff/skodel.toml. `make bench BENCH=sampler CORNER=ss_hot` runs one bench at one corner,
and `make bench` alone lists the benches. `make crossings` runs each block's shortest bench at the
three crossing corners of crossings/skodel_crossings.toml, and the power-down bench once more at
fast transistors, 105 C and 1.32 V, where leakage peaks, and writes doc/crossings.md. JOBS sets
the number of simulations run at a time (all cores by default).

`.ci/run` states the CPU time of all it ran as a multiple of its calibration run. It fails above
800 calibration runs, since a CI machine may have only 2 cores and a CI run stops at 120 minutes.
Below 390 a slow 2-core machine finishes with room to spare. It also prints the time of the
sign-off's simulations by bench, and doc/runtime.md has the figures.

### Tools

| Tool | Use |
|---|---|
| ngspice 45 with the IHP SG13G2 models | every bench |
| signoff | the project's sign-off; its last line decides, and only SIGNOFF PASS is signed off |
| Python 3 with numpy, scipy and pytest | the THD fit, the model and the tests of every bench measurement |
| Icarus Verilog 13 | the decimator bench |
| GNU make, patch | targets and the planted faults |
| KLayout's Python module (in $PYTHON_EXE) with IHP's PCells | the input core's layout and its picture |
| Magic and netgen, through `signoff extract` | extraction and LVS of the drawn core |

## Design

The top, circuits/skodel.spice, only wires the four cells. Sub-blocks (bootstrap, ota1, gainboost,
ota2, cmfb, dacsw, powerdown) sit in their own files. Each integrator brings its OTA's outputs out on their
own pins (oa1p/oa1n, oa2p/oa2n), which the top joins to o1p/o1n and o2p/o2n, so that the loop
benches open both loops on the cell itself.

OTA1's NMOS and PMOS cascodes are gain-boosted. At 1.08 V the first integrator's outputs swing to
0.38 V from either rail, which leaves no room to keep a plain cascode saturated under a sink held
near 0.2 V of saturation voltage for noise. The boosters hold the sinks and sources at the levels
of the cmref replica.

OTA1 is chopped at fs/2 by three choppers: at the pair's gates, between the folding nodes and the
NMOS cascodes, and between the PMOS sources and their cascodes. The pair, the sinks and the
sources change sides every clock period while the outputs keep their polarity, so their offset
and flicker noise are moved to 1.28 MHz, where the loop passes them and the sinc3 nulls them. The
boosters hold the chopped nodes and reach their cascodes through gate choppers, since a booster
that held a cascode source directly put its own offset into the band. The chop state ch/chb
comes from a static divide-by-two in the clock generator, clocked from the fall of p2, so it
changes while Cs1 is away from the summing nodes and o1 has 195 ns to settle before Cs2 samples
it. The top pin chop selects the mode (1 = chopping, 0 = ch held low), and every bench runs
chopped. `make unchopped-offset` runs the first-integrator bench once with chop held low.

The top pin pd (1 = off) powers the modulator down. The phases stop low, so the comparator sits
in reset, its latch is pulled to d = 0 and dout reads low. The bias inputs are pulled to vss and
both OTAs' PMOS mirrors and cascodes are turned off, so no branch conducts even if the bias
generator outside keeps running. Every node that would otherwise float for the length of a
power-down is parked: the integrators' outputs at vcmo and their summing nodes at vcmi, so Ci1
and Ci2 keep their quiescent charge; cmc at vcmo with the CMFB refresh capacitors shorted; and
OTA1's cascode gates, booster outputs and booster pairs at a rail. Cs1 and Cs2 float, so the clock
generator takes the fall of pd through two latches, one open while clk is low and one while it is
high, and the first phase after a wake is a whole p1, which sets both plates of every sampling
capacitor before anything is integrated. circuits/powerdown.spice holds each integrator's
switches; the others sit in the cells they park.

## Layout

The input core is drawn by layout/input_core.py with klayout.db and IHP's PCells. Its sub-cells
sit in one row under the capacitor array: the two bootstrap switches (mirrored), the two DAC
switches, the right-plate switches, the power-down switches, OTA1 with its boosters and guard
ring, and the CMFB. Each sub-cell has its own script in layout/ and brings its pins to one edge
on Metal3. The top script joins them net by net across one channel, a Metal4 track a net, with
no general router. The pd track runs to the core's left edge, where its pin sits, and pdb comes
from the power-down cell's inverter.

![input core layout](doc/input_core_layout.png)

Cs1 and Ci1 of both sides are one common-centroid array of 250 fF cmim units (40 active, 30
dummies in a ring), so the schematic holds them as units too. OTA1's input pair is split over
two rows in a cross-coupled order with dummies, and its sinks and cascodes are interdigitated in
pairs. The chopper switches take one NMOS row and one PMOS row, each mirrored about its centre,
and the columns and gate tracks of ch and chb keep 2 um clear of other nets, because a few fF from
a chopper clock into one half of OTA1 read as tenths of a millivolt of offset. The columns of the
chopped nodes (the pair's gates ia and ib, and the PMOS sources ta and tb) keep the same room:
o1 and the summing nodes step at fs/2, the chop frequency, so a coupling into one side of a
chopped pair alone is demodulated into offset (doc/failures.md). OTA1's power-down parks take
two rows of their own above the compensation capacitors, each park under its net's column, so
that OTA1's columns keep the places that its own devices give them. The power-down cell puts the
summing nodes' pins at its two ends, clear of its static pins, because a femtofarad more static
load on one summing node than on the other moves the chopped offset by about 0.03 mV. The CMFB's
shorts take the gaps between its switches. The core is 309 um by 304 um (93,937 um2, the
sign-off's area figure).

`make layout` writes build/gds/input_core.gds, extracts it with `signoff extract` (capacitance
only) and folds Magic's gate fingers back into multi-finger devices (layout/fold.py), which keeps
the extracted core as fast to simulate as the schematic. signoff/input_core.toml signs the drawn
core alone: DRC, LVS, extraction, the first integrator's phase margin on the extracted netlist,
and a planted layout fault (the n-side DAC switch joined to lp) that LVS must catch. The layout
picture is made by `make doc/input_core_layout.png`.

## Results

The input core is simulated from its extracted layout in every bench that holds it (marked
"extracted" below); the clock generator, the second integrator and the comparator are
schematics. OTA1 runs chopped in every bench. The figures over the corners are from `bash .ci/run`
in a fresh clone at commit 0a316bf (2026-12-24), which printed SIGNOFF PASS for both
signoff/input_core.toml and signoff/skodel.toml; the run at c963aa3 printed the same figures
and exited 0. Their cost in calibration runs is in doc/runtime.md.

| Row | Limit | Netlist | tt | Worst over the corners | Worst corner |
|---|---|---|---|---|---|
| density error at +-0.5 FS | 0.03 max | extracted | 0 | 0.0156 (one count in 64) | ss_hot, +0.5 FS |
| first integrator headroom | 0.25 V min | extracted | 0.464 V | 0.388 V | ss_hot |
| second integrator headroom | 0.25 V min | extracted | 0.508 V | 0.424 V | ss_cold |
| start-up from t = 0 | 20 us max | extracted | 3.45 us | 4.62 us | ff_cold |
| supply power (tt only) | 0.7 mW max | extracted | 0.248 mW | | |
| sampler THD, 0.8 Vpp at 9.8 kHz | -78 dBc max (-84 stretch) | extracted | -118.4 dBc | -110.0 dBc | ss_cold |
| sampler THD, 3 mismatch samples | -78 dBc max | extracted | | -111.5 dBc | tt |
| first integrator settling to 0.1% | 150 ns max | extracted | 59.3 ns | 90.9 ns | ss_cold |
| integrator1 loop phase margin | 60 deg min (CM 45) | extracted | 80.9 deg (CM 96.7) | 71.4 deg (CM 85.0) | ss_cold |
| integrator2 loop phase margin | 60 deg min (CM 45) | schematic | 78.3 deg (CM 78.0) | 75.5 deg (CM 78.0) | ff_cold (CM tt) |
| clock order | 0 ns min | extracted load | 0.588 ns | 0.395 ns | ff_cold |
| clock order, 5 mismatch samples | 0 ns min | extracted load | | 0.582 ns | tt |
| clock nonoverlap | 0.5 ns min | extracted load | 1.591 ns | 1.044 ns | ff_cold |
| offset, mean and 3 sigma of 8 samples | reported | extracted | | -0.40 to 0.19 mV | tt |
| model peak SNDR, counted from 1 Hz | 74 dB min (80 stretch) | model | 79.94 dB | 79.60 dB | ss_hot |
| model against transistors, density at +-0.5 FS | 0.01 max | model and extracted | 0.00006 | 0.00006 | tt, -0.5 FS |

Rows of the project's own, in the same run:

| Row | Limit | Netlist | tt | Worst | Worst corner |
|---|---|---|---|---|---|
| chopped offset, 3 sigma of 8 samples | +-0.5 mV | extracted | | -0.40 to 0.19 mV | tt |
| chop state changes after p2 is off | 0 ns min | extracted load | 0.534 ns | 0.355 ns | ff_cold |
| the same, 5 mismatch samples | 0 ns min | extracted load | | 0.535 ns | tt |
| chop state settled before p1d falls | 150 ns min | extracted load | 195.4 ns | 195.2 ns | ss_cold |
| power-down current, vdd, bias pins and references | 1 uA max | extracted | 0.10 uA | 0.38 uA | ss_cold |
| wake-up after pd falls | 20 us max | extracted | 3.27 us | 4.05 us | ff_cold |
| first p2 after a wake comes after the first p1 | 0 ns min | extracted | 2.55 ns | 1.70 ns | ff_cold |
| bootstrap device stress | 1.45 V max | extracted | 1.257 V | 1.379 V | ff_cold |
| OTA1 gain, outputs at vcmo | 50 dB min | schematic | 80.3 dB | 75.0 dB | ss_hot |
| OTA1 gain, worse of +-0.16 V a side | 46 dB min | schematic | 79.9 dB | 65.6 dB | ss_hot |
| OTA1 booster loops, worst phase margin | 60 deg min | schematic | 74.7 deg | 71.3 deg | ff_cold |
| integrator1 phase margin, input core alone | 60 deg min | extracted | 80.9 deg | 71.4 deg | ss_cold |

The chopped offset's margin shrank with the power-down devices: at a950f4b the same row read
-0.32 to 0.32 mV. The nominal drawn core moved from -0.002 to -0.046 mV, and the eight samples'
mean from about 0 to -0.11 mV. The power-down current at ss_cold is mostly charge still moving
between vcmo and vcmi through the parked nodes 2 us after the supply ramp (doc/datasheet.md,
"Power-down"). At fast transistors and 105 C leakage exceeds the 1 uA row (1.45 uA at 1.08 V and
1.64 uA at 1.32 V, `make crossings` at 24b0ac1), which signoff/pending lists.

With chop held low, the same eight samples read -5.50 to 5.37 mV at 3 sigma (`make
unchopped-offset` at commit fba8baf, extracted core, outside CI). The chopped offset's spread
comes from what the chopper leaves: charge injection and couplings that differ between the two
halves. With no mismatch the drawn core reads -0.046 mV at tt (`signoff sim signoff/skodel.toml
integrator1 --corner tt --samples 0` at commit 292e37c, with the power-down devices drawn); the
samples above are from the core before them.

The first drawn bootstrap read 1.425 V of stress at ff_cold in the first CI run with the drawn
core, 25 mV of the 50 mV margin that the design review asks for. Its hold node was kicked 0.1 V
past the rails by its track beside p1d. The tracks were reordered at commit a8bbb37, and the
stress reads 1.379 V in the fresh-clone CI at 0a316bf (doc/failures.md). The OTA1
gain and booster benches instance OTA1 on its own, so they read the schematic. On the extracted
core the first integrator's loop crosses over at about half the schematic's frequency, from the
capacitor array's coupling between the two sides and OTA1's output coupling, which the margins
and the settling absorb (doc/failures.md).

The output common modes show edge glitches inside a phase (cm_glitch_mv of the modulator bench),
36 mV at tt and up to 48 mV at ff_cold in the fresh-clone CI at 0a316bf. Before the chopper, at
d5b338c, the trapezoidal method read 39 and 50 mV, where the gear method had read 52 and 67 mV
for the same peaks, while every figure with a limit agreed between the methods; the glitch is
printed and has no limit. The start-up figure reads the common modes at the end of
each half period, where the switched-capacitor outputs are defined.

The sampler bench runs the clock generator, the input core and the comparator, which closes a
first-order loop on o1. A copy of it on the whole circuit, run side by side at ff_cold, read
-133.4 dBc against -131.9 dBc, and its samples differ from the bench's by 0.11 uV rms on a 0.4 V
signal. Both THD figures sit at the resolution of the simulation there; that comparison was made
on the schematic. On the schematic a copy of the bench at reltol = 1e-5 moved the THD by 0.7 dB at
ss_cold, then the worst corner (-111.4 to -110.7 dBc), but by 1.8 dB at ff_cold (-131.9 to
-133.7 dBc), 50 dB inside the limit. On the extracted core the check was repeated at ff_cold,
its worst corner, after the bootstrap's tracks changed, and again after the benches moved to the
trapezoidal method (`signoff sim signoff/skodel.toml sampler --corner C` and a copy of its deck
at 1e-5). With gear it read -108.87 dBc at both tolerances at ff_cold, and moved by 0.35 dB at
ss_cold (-110.50 to -110.15 dBc). With the trapezoidal method it moves by 0.11 dB at ff_cold
(-108.73 to -108.84 dBc) and by 0.61 dB at ss_cold (-110.33 to -109.72 dBc), inside the 1 dB
of the design review.

Each block's shortest bench was also run at the crossings of the specification's ranges (fast
transistors at 105 C and 1.08 V, slow ones with the smallest passives, fast ones with the
largest), outside CI, with `make crossings` at commit 24b0ac1, on the extracted input core with
OTA1 chopped and the power-down devices drawn; the power-down bench ran once more at fast
transistors, 105 C and 1.32 V. The figures are in doc/crossings.md. Every row of the
specification that gave a figure is met there: the settling is at most 75.0 ns (ss with bcs
passives), the booster loops keep 73.5 deg, OTA1 keeps 65.3 dB at 0.16 V a side, and the chop
state changes 0.355 ns after p2 at the earliest. The sampler read -111.3 and -116.2 dBc and at
most 1.133 V of stress at the two hot crossings but stalled in its supply ramp at fast
transistors with the largest passives, so the record holds no sampler row; the bench now runs
with a 1 Tohm shunt on every node (doc/failures.md), and the crossings' sampler runs were not
repeated. The power-down current misses its 1 uA at the two hot fast crossings, as above.

## Model

The model (model/, doc/model.md) runs the loop's difference equations with what short block runs
measure at the same corner. These are the charge each integrator moves per cycle, both OTAs'
error against their output from DC sweeps, OTA1's gain-bandwidth, slew and noise, the static
transfer of the drawn core's sampler over nine input levels, and the comparator's offset. Noise
is added as seeded samples and is an estimate, counted from 1 Hz to 10 kHz, since the channel is
DC-coupled. The `model` bench prints the peak SNDR of a coherent tone near 1 kHz over -5 to
-1 dBFS, the mean of three seeds a level with their spread, harmonics 2 to 5 as distortion, and
a line for each term.

In the fresh-clone CI at 0a316bf, on the extracted core:

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| model peak SNDR, from 1 Hz | 74 dB min (80 stretch) | 79.94 dB | 80.97 dB | 79.60 dB | 80.91 dB |

With OTA1 chopped, quantisation, kT/C and OTA1's thermal noise set the figure, within 2 dB of
each other (-84.1, -85.0 and -84.4 dBc at ss_hot); the chopped flicker lies near -105 dBc. The
same block runs with the chopper off put OTA1's flicker at -73.7 dBc at ss_hot, which alone
would pull the SNDR under the 74 dB row. The 80 dB stretch is met at ss_cold and ff_cold and
missed at tt by 0.06 dB and at ss_hot by 0.4 dB. At a950f4b it read 80.43 dB at tt and 79.94 dB
at ss_hot; the seeded quantisation term moved by 1.5 dB at tt and -1.0 dB at ss_hot between the
two runs, within the 0.8 dB spread of the three seeds that the bench prints, and the change was
not traced further. Meeting the stretch would take Cs1 up toward 1.25 pF with Ci1 scaled (1 dB
less kT/C) or more input gm in OTA1 (its thermal term), each a change to the drawn capacitor
array or the pair; it was not made, as every row of the specification is met with 5.6 dB to
spare. The model also prints each decimation ratio's peak SNDR on the bitstream over half the
output rate and on the sinc3 words; at tt these read 70.4 and 74.7 dB at R = 64, 79.9 and
83.2 dB at R = 128, and 84.7 and 87.0 dB at R = 256.
The modulator bench's post step runs the model at its own corner and input and compares
densities (doc/model.md).

## Decimator

rtl/sinc3.sv is a third-order CIC filter that turns dout into 25-bit words. Its mode input
osr[1:0] sets the decimation ratio R to 64, 128 or 256 (40, 20 or 10 kS/s), with 128 when both
bits are low. The registers change on the falling edge of clk, half a period after dout has
moved. The words are unsigned, 0 for all zeros, R^3/2 at a ones density of 0.5 and R^3 for all
ones, so an overload never wraps at any ratio. After reset word reads 0, and word_valid first
strobes two cycles after the last bit of the third frame. pd and osr pass two flops on clk. The
filter restarts while pd is high and for 64 cycles after it falls, and on every change of osr,
and then fills for three frames again, so no word built from the low dout of a power-down is
flagged valid. model/sinc3.py holds the same filter written as three moving sums of R bits, for
the bench's stored words and for the model of the modulator. The datasheet's "Decimator modes"
gives each setting's band, droop, alias rejection and latency.

The decimator bench (benches/decimator.py with benches/decimator_tb.sv) runs the RTL in Icarus
Verilog on each stream in tests/cases/decimator/, which generate.py there writes from a fixed
seed. It prints failures, which counts the frames whose word is wrong, missing or out of
place, and unknown_outputs, which counts the clock edges after reset where word or word_valid
holds x or z. Each
stream is checked after a second reset asserted in the middle of a phase, and bit_in stays
unknown until the first bit is due. The bench also runs every ratio, osr changes in mid-stream,
power-down cases (powerdown_words counts words built from power-down bits and flagged valid),
and tones at each ratio's -3 dB frequency and in its first alias band. Every figure is 0 in the
fresh-clone CI at 0a316bf.

flow/run.py takes rtl/sinc3.sv through the stock OpenROAD flow for ihp-sg13g2 (flow/config.mk,
flow/constraint.sdc) to detailed routing, with the slow and fast corners and a 5 % derate, and
prints the worst slacks and the routing violations. With the modes, on a 231.84 um by 234.36 um
die, it read 19.6 ns of setup slack (set by the 20 ns bound on the reset input), 0.10 ns of hold
slack and no violation, in 174 s of the fresh-clone CI at 0a316bf.
