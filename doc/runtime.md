# Run times

Every bench runs at reltol = 1e-4 with the gear method and a 2 ns step limit, one single-thread
ngspice a run. CI may run on a machine of 2 cores and stops at 120 minutes, so all of `.ci/run`
must stay under 200 CPU-min.

## CI

`.ci/run` prints the CPU time of everything it ran (from the shell's `times`) and, for each
bench, the time of its sign-off runs, taken from each run's deck and log (`.ci/runtimes.py`). A
run's time is its CPU time only while the machine runs no more simulations than it has cores.

A fresh-clone `bash .ci/run` at commit e303780 (2026-12-22, 8 cores, no other simulation after
its first minutes) printed 188.5 CPU-min in all: 187.4 CPU-min of sign-off and half a minute of
tests, in 26 minutes of wall time. One at commit df28f89, with one other simulation beside it,
printed 178.9 CPU-min. The last one, at commit 0725a49 on an otherwise idle machine, printed
217.6 CPU-min (29.9 minutes of wall time), with every bench slower alike (the sampler's 7 runs
took 7,138 s against 6,222 s), so the figure moves by about 10 % from run to run on this host.
Over four fresh-clone runs it lay between 178.9 and 217.6 CPU-min: the 200 CPU-min bound is not
held. The sign-off ended SIGNOFF OPEN, with only the rows
of signoff/pending open. Its runs by bench:

| Bench | Runs | Seconds | Longest run, s |
|---|---|---|---|
| sampler | 7 | 6,222 | 919 |
| modulator | 8 | 3,519 | 452 |
| integrator1 | 12 | 764 | 74 |
| clockgen | 9 | 716 | 86 |
| integrator1_loop | 4 | 126 | 50 |
| ota1_boost_loop | 4 | 74 | 26 |
| integrator2_loop | 4 | 72 | 27 |
| ota1_gain | 4 | 9 | 3 |
| all benches | 52 | 11,502 | |

The planted clock fault took 80 s of wall time on top. The first-cut benches took 14,765 to
18,253 CPU-s of sign-off alone.

Even the best of these runs leaves only about 11 CPU-min for what the next steps add: the input core's analog configuration,
the extracted input core in every bench that holds it (more nodes, so slower runs), the model, the
decimator with its flow, and their faults, which the plan puts at about 30 CPU-min. The bound is
therefore not yet kept with those additions. The sampler is the lever: its 7 runs are over half
of the sign-off, each one input period of the clock generator, the input core and the comparator,
and about 700 time points a clock cycle follow the chains of clock edges.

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

The sampler THD is read far below -80 dBc, so it was run once at reltol = 1e-5 (a copy of the
deck, `signoff sim` at one corner):

| Corner | reltol = 1e-4 | reltol = 1e-5 | Change | Stress at 1e-4 / 1e-5 |
|---|---|---|---|---|
| ff_cold | -131.93 dBc | -133.72 dBc | 1.8 dB | 1.3786 / 1.3781 V |
| ss_cold (worst corner) | -111.42 dBc | -110.74 dBc | 0.7 dB | 1.1572 / 1.1786 V |

At ss_cold, the corner with the highest THD, the run moves it by 0.7 dB, inside the 1 dB that the
design review allows. At ff_cold the THD sits at the resolution of the simulation, where two runs
of the same input differ by about 0.1 uV a sample, and the 1 dB is missed there, 50 dB inside the
limit. The earlier run of this check (-98.70 against -98.58 dBc at ff_cold) read the
floor of a measurement fault that is described with the design failures.
