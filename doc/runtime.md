# Run times

Every transient bench runs at reltol = 1e-4 with the trapezoidal method, one single-thread
ngspice a run. The step limit is 8 ns in the sampler, 2 ns in the modulator and the clock bench,
and 1 ns in the first-integrator bench; the error control sets the step through the clock edges.
CI may run on a machine of 2 cores and stops at 120 minutes, and machines differ in speed by more
than two. `.ci/run` therefore times one clock bench at tt alone before anything else (the
calibration run, `signoff sim signoff/skodel.toml clockgen --corner tt --samples 0`) and fails when
all it runs costs more than 800 of it; the aim is 390. The figures in CPU-min below are from runs
made before the calibration run existed, when the bound was 200 CPU-min.

## CI

A fresh-clone `bash .ci/run` at commit 0a316bf (2026-12-24, 8 cores, with the power-down
devices drawn, the power-down bench and its fault, the decimator's modes and the modulator's
inputs sharing one set of model block runs a corner) timed its calibration run at 24.0 CPU-s and
cost 666 calibration runs (266 CPU-min), under the bound of 800 and above the aim of 390. It took
45 minutes of wall time, and both sign-offs ended SIGNOFF PASS. No other simulation ran beside
it. Its `.ci/runtimes.py` step then failed on the folder of the shared block runs, which sat
among the modulator's run folders, so the run ended with exit status 1; the store moved out of
them at c963aa3. The runs of signoff/skodel.toml by bench, read from that run's folders after
the store was moved aside:

| Bench | Runs | Seconds | Longest run, s |
|---|---|---|---|
| sampler | 7 | 7,151 | 1,056 |
| modulator | 8 | 4,815 | 611 |
| integrator1 | 12 | 995 | 93 |
| model | 4 | 547 | 139 |
| powerdown | 4 | 527 | 136 |
| clockgen | 9 | 180 | 22 |
| decimator_flow | 1 | 174 | 174 |
| integrator1_loop | 4 | 153 | 48 |
| ota1_boost_loop | 4 | 86 | 26 |
| integrator2_loop | 4 | 38 | 11 |
| ota1_gain | 4 | 18 | 5 |
| decimator | 1 | 3 | 3 |
| all benches | 62 | 14,687 | |

The five planted faults took 673 s of wall time. Against a950f4b (618 calibration runs at
22.3 CPU-s) the power-down bench adds 527 s and its fault more, while the modulator's second
input at each corner now reads the first one's block runs (about 110 CPU-s saved a corner). The
sampler's runs take 9 % and the modulator's 15 % longer than at a950f4b; they now carry the
clock generator's power-down latches and the larger drawn core, and the increase was not broken
down further. The sampler's 7 runs stay the largest share (49 %).

A second fresh-clone `bash .ci/run`, at c963aa3 with the store moved, printed the same figures
for every row of both sign-offs, SIGNOFF PASS for both, and exit status 0. The machine ran
slower then: its calibration run took 29.5 CPU-s and CI 300.0 CPU-min, which is 610 calibration
runs, in 50 minutes of wall time. Its runs by bench took 16,698 s in all, the sampler's 7,667 s
and the modulator's 5,572 s of it.

The fresh-clone run at a950f4b (2026-12-23) timed its calibration run at 22.3 CPU-s and cost 618
calibration runs (229.2 CPU-min) in 41 minutes, with both sign-offs at SIGNOFF PASS.

The paragraphs below are from runs made before the calibration run existed.

`.ci/run` prints the CPU time of everything it ran (from the shell's `times`) and, for each
bench, the time of its sign-off runs, taken from each run's deck and log (`.ci/runtimes.py`). A
run's time is its CPU time only while the machine runs no more simulations than it has cores.

A fresh-clone `bash .ci/run` at commit d5b338c (2026-12-23, 8 cores), the first with the
trapezoidal method, printed 128.3 CPU-min in all (7,656 s user, 43 s system), in 20.1 minutes of
wall time, 71.7 CPU-min under the bound. Both sign-offs ended SIGNOFF PASS. For its first 14
minutes one more simulation (the 1e-5 tolerance check below) ran beside it, nine on eight cores,
so the per-bench seconds below are up to an eighth above their CPU time. The input core's
configuration took 81 s of simulation and the three planted faults 63 s of wall time. The runs of
signoff/skodel.toml by bench:

| Bench | Runs | Seconds | Longest run, s |
|---|---|---|---|
| sampler | 7 | 4,391 | 651 |
| modulator | 8 | 2,474 | 317 |
| integrator1 | 12 | 632 | 62 |
| decimator_flow | 1 | 117 | 117 |
| clockgen | 9 | 114 | 13 |
| model | 4 | 113 | 29 |
| integrator1_loop | 4 | 106 | 28 |
| ota1_boost_loop | 4 | 60 | 21 |
| integrator2_loop | 4 | 29 | 8 |
| ota1_gain | 4 | 9 | 2 |
| decimator | 1 | 0 | 0 |
| all benches | 58 | 8,047 | |

With the gear method, the fresh-clone run at c9ecbdc (idle machine) printed 194.5 CPU-min in
27.3 minutes: sampler 6,034 s, modulator 3,673 s, integrator1 863 s, clockgen 181 s, all benches
11,207 s. Its three planted faults took 71 s of wall time. The next fresh-clone run, at 3f5b99f
(which changes only documents and plots), printed 206.6 CPU-min in 29.0 minutes, over the bound,
with both sign-offs SIGNOFF PASS; its sampler took 6,611 s and its modulator 3,652 s. The run at 2872a3e, with the drawn core
but without the model and the decimator, printed 179.5 CPU-min while three other workers ran
simulations beside it. Before the core was drawn, the run at c0804a2 printed 158.0 CPU-min
(sampler 5,351 s, modulator 3,040 s, clockgen 204 s).

The host's speed varies. The modulator bench did not change between the runs at e303780 (188.5
CPU-min in all), 0725a49 (217.6) and c0804a2 (158.0), and its 8 runs took 3,519 s, 3,924 s and
3,040 s, 29 % apart. With gear the bound was not held: two runs of the same circuit, at c9ecbdc
and 3f5b99f, printed 194.5 and 206.6 CPU-min. The run at d5b338c, 29 % slower, would be near
166 CPU-min.

The step limits were the cut measured at c0804a2: the clock bench fell from 716 s to 204 s, and the
sampler from 6,222 s to 5,351 s, about what the host alone would give, although a 12 us sampler
run at tt needed 10 % fewer Newton iterations with the 8 ns limit (71,120 against 78,823). The
first-cut benches took 14,765 to 18,253 CPU-s of sign-off alone.

The trapezoidal method is the cut measured at d5b338c: on a 12 us copy of the sampler at tt, run
side by side with gear (`ngspice -b` with `rusage all`), it took 54,281 Newton iterations on
13,848 time points against 71,561 on 19,334, and 59 s against 87 s. The figures it gives against
gear are in doc/failures.md. The sampler and the modulator are still 85 % of the sign-off.

## Crossings

`make crossings` (outside CI) runs each block's shortest bench at the three crossing corners. At
commit 023bed0, with eight runs at a time, its 27 runs took 3,566 s, 1,640 s of them the sampler's
three.

## Model

The model bench runs five short decks and the loop's equations at each corner, and prints its own
CPU time as model_cpu_s. A corner took 33.5 CPU-s alone at tt, and 30 to 46 CPU-s with the four
corners two at a time. The first integrator's 4.1 us transient on the drawn core is about 19 s
of it, the second integrator and the comparator about 4 s each, both OTA decks 2 s, and the
loop's runs in Python about 5 s. The planted Cs2 fault runs the bench again at the four corners,
about 2.5 CPU-min. The modulator's post step sweeps both OTAs and runs 16,384 cycles of the loop,
3.4 to 3.7 CPU-s for each of its 8 runs. `.ci/runtimes.py` times a command bench from its
command log and counts a post step in its run.

## Benches

The sampler bench runs the clock generator, the input core and the comparator, which closes a
first-order loop on o1, for a 2 us power-up and one 9.8 kHz input period. Leaving out the second
integrator costs nothing in the figure, since the charge on Cs1 in p1 does not depend on the load
of o1. A copy of the bench on the whole circuit, run side by side with it at ff_cold
(`signoff sim` of both, 2 cores), read -133.4 dBc against -131.9 dBc, and its 262 samples differ
from the bench's by 0.11 uV rms (0.20 uV at most) on a 0.4 V signal.

The modulator counts its 64 cycles from 8 us, which puts them 3.8 us after the slowest start-up
(4.23 us at ff_cold). The first-integrator bench runs 5.8 us. Its offset window is 8 cycles from
the second cycle, and its step comes in the tenth. Against the 17.7 us bench it replaced, at tt
with two mismatch samples, the offsets were -0.106, -1.448 and -0.642 mV against -0.108, -1.358
and -0.641 mV, and the settling 52.4 ns against 51.9 ns. At ss_cold the settling reads 83.4 ns
against 76.4 ns from the longer bench (before OTA1's boosters), since the step now comes earlier
after the power-up. The clock bench measures the cycle from 1770 ns and stops at 2.05 us.

No row and no mismatch sample was cut.

## Simulator tolerance of the THD

The sampler THD is read far below -80 dBc, so it was run at reltol = 1e-5 (a copy of the deck,
`signoff sim` at one corner). On the extracted core, with the trapezoidal method:

| Corner | reltol = 1e-4 | reltol = 1e-5 | Change | Stress at 1e-4 / 1e-5 |
|---|---|---|---|---|
| ff_cold (worst corner) | -108.73 dBc | -108.84 dBc | 0.11 dB | 1.3806 / 1.3809 V |
| ss_cold | -110.33 dBc | -109.72 dBc | 0.61 dB | 1.1347 / 1.1349 V |

Both move by less than the 1 dB that the design review allows. The 1e-5 runs took 1,080 s at
ff_cold, nearly twice a 1e-4 run. With gear on the extracted core the ff_cold THD read -108.87 dBc
at both tolerances and ss_cold moved by 0.35 dB. The first check, on the schematic with gear:

| Corner | reltol = 1e-4 | reltol = 1e-5 | Change | Stress at 1e-4 / 1e-5 |
|---|---|---|---|---|
| ff_cold | -131.93 dBc | -133.72 dBc | 1.8 dB | 1.3786 / 1.3781 V |
| ss_cold (worst corner) | -111.42 dBc | -110.74 dBc | 0.7 dB | 1.1572 / 1.1786 V |

At ss_cold, the corner with the highest THD, the run moves it by 0.7 dB, inside the 1 dB that the
design review allows. At ff_cold the THD sits at the resolution of the simulation, where two runs
of the same input differ by about 0.1 uV a sample, and the 1 dB is missed there, 50 dB inside the
limit. The earlier run of this check (-98.70 against -98.58 dBc at ff_cold) read the
floor of a measurement fault that is described with the design failures.
