# Run times

| Run | Simulated | CPU time | Settings |
|---|---|---|---|
| `signoff sim signoff/skodel.toml modulator --corner tt -j 2` (two inputs) | 45.3 us each | 37.4 CPU-min for both, about 19 a run | reltol = 1e-4, gear, 2 ns step limit |
| first integrator, development copy at tt | 6 us | 168 s at reltol = 1e-4, 81 s at 1e-3 | same figures within 0.3 ns |

The whole-circuit run is far over the 6 CPU-min budget for 145 us, about 12 ms a time point with
357 PSP transistors. The counted window was shortened to 64 cycles after the 20 us power-up, which
resolves the ones density to 0.016 against the 0.03 limit. No row was cut. The sampler run at
reltol = 1e-5 against 1e-4 has not been recorded on the whole circuit yet.
