# Run times

The whole circuit has 301 PSP transistors (76 of them in the clock generator). Every bench runs
at reltol = 1e-4 with the gear method and a 2 ns step limit. The wall times below were taken with
five or six other ngspice runs on the same 8 cores, so a run alone is faster.

| Run | Simulated | Time | Settings |
|---|---|---|---|
| `signoff sim signoff/skodel.toml modulator --corner tt` | 45.3 us | 7.4 min wall a run | as above |
| `signoff sim signoff/skodel.toml sampler --corner tt --samples 0` | 104 us | 18.3 min wall | as above |
| `signoff sim signoff/skodel.toml sampler --corner ff_cold --samples 0` | 104 us | 19.0 min wall | as above |
| the same at reltol = 1e-5 (a copy of the deck) | 104 us | 40.4 min wall | 1e-5 |
| 6 us copy of the whole circuit at tt, `ngspice -b` with `rusage all` | 6 us | 35.9 s analysis, 37,100 Newton iterations, 10,800 time points | as above |

The budget of 6 CPU-min for 145 us of the whole circuit is missed by about four times. The counted
window of the modulator bench was shortened to 64 cycles after the 20 us power-up, which resolves
the ones density to 0.016 against the 0.03 limit. No row was cut. The clock generator was thinned
from 100 to 76 transistors with fewer stages in its delay chains, which took 16 % off the run (see
the design failures).

## Simulator tolerance of the THD

The sampler THD is read below -80 dBc, where a relative tolerance of 1e-4 is not obviously enough.
At ff_cold, the corner with the highest THD, the sampler bench gives -98.70 dBc at reltol = 1e-4
and -98.58 dBc at 1e-5, a change of 0.12 dB against the 1 dB allowed. The bootstrap stress is
1.431 V in both runs.

## CI

The specification aims at 30 minutes of CI. The whole sign-off takes longer, because every
row runs the whole circuit at four corners and the sampler needs one 104 us input period a run.
The last fresh-clone `bash .ci/run` on 8 cores (2026-12-22) took 1,963 s in all: the spec check
1,860 s and the planted clock fault 90 s, with 14,765 CPU-s of sign-off. The run before the clock
generator was thinned took 5,487 s and 41,439 CPU-s. On a machine of 2 cores the same work would
take about two hours, at CI's limit.
