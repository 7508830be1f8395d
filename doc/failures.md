# Design failures

Each failure met while building the modulator, with its cause and the fix. Block benches named here
were development decks, run with `signoff sim` at the corner given.

## OTA1 gain was 36 dB

The lv NMOS reaches an intrinsic gain of only 20 to 35 in this kit, even at long channels, and the
folding sinks sat in triode. The NMOS cascodes were moved into weak inversion at L = 1 um, the sinks
were made 2 um long, and the triode devices of the cascode bias were retuned. OTA1 then gave 53.4 dB
at tt and 50.1 dB at ss_hot with the outputs at vcmo.

## OTA output common mode off by 24 to 55 mV

With a switched-capacitor CMFB the output common-mode error equals the error of the cmref replica one
to one. The first replica used diodes with other finger widths and drain voltages than the main
devices. It was replaced by a one-tenth copy of one half of the OTA at equal finger widths, and the
error fell below 0.6 mV at all four corners.

## OTA1 gain at ss_hot falls at the edge of the swing (open)

At 105 C the sink saturation voltage rises to 0.21 V and the weak-inversion cascode needs about
0.12 V, which does not fit in the 0.34 V left at 1.08 V. OTA1 gives 42.5 dB with the outputs at
+-0.16 V and 37 dB at +-0.2 V, against the 50 dB budget. Gain boosting of the NMOS cascodes, as in the
published OTA, is the planned fix. It is listed in signoff/pending.

## Loop benches had no operating point

Floating plates (Cd2 left plates, CMFB refresh capacitors) see only capacitors in `.op`, and the
comparator's latches settle at their metastable point with equal inputs, where the latch gain
loads o2 through the input pair. The loop benches use `rshunt = 1e12` and pull the comparator's
latches to a decided state through 1 kohm. The boosted gates of the input switches are left
untied, because Cs1 is off the summing nodes in the p1 state and the cell holds the gates low in
the p2 state.

## Loop bench common mode just over 1 mV off

`.op` holds the outputs to about 1 mV at default tolerance, so the bisection cannot do better. Tighter
tolerances made gmin and source stepping fail. The benches keep default tolerances and print the
error. On the cells it is at most 0.74 mV (integrator1_loop, ss_hot, p1 state), far inside the
20 mV bound.

## Comparator stuck at d = 1 with 1 mV input

The SR latch gates loaded the two StrongARM outputs unequally depending on the stored decision, which
moved the threshold toward the last decision by more than 1 mV. Equal inverters were placed between
the StrongARM outputs and the latch. Behind the inverters the set and reset inputs are active
high, so the latch is a NOR SR latch where the architecture names a NAND latch fed straight from
the StrongARM outputs; the logic is the same, and only the loading differs.

## The first planted clock fault did not break the order

Wiring the OR guard to the early tap still gave +0.14 ns at tt, because the NOR, pass gate and
buffer add delay that the hand estimate did not count. Taking the delayed phase from the head of
the p1 chain (`n1`) gives -0.13 ns on the real top, so the fault now does that. A variant that took
`a1n` gave only -0.007 ns on the real top, whose p1 load is lighter than the 250 fF estimate.

## Whole-circuit run far over its CPU budget

The first integrator bench (17.5 us) took 7.5 CPU-min at reltol = 1e-4, about 12.6 ms per time
point with 325 PSP transistors. At reltol = 1e-3 a shortened copy ran in 81 s instead of 168 s with
the same settling (52.4 ns) and offset (-0.055 mV), but the whole-circuit run at 1e-3 stopped with
"timestep too small" at the refp node, so every bench keeps reltol = 1e-4 with the gear method and
a 2 ns step limit. Removing the step limit made the run slower (39,600 points against 12,400).
The counted window of the modulator bench was shortened from 320 to 64 cycles after the 20 us
power-up, which still resolves the ones density to 0.016 against the 0.03 limit. A 6 us copy of the
whole circuit at tt (`ngspice -b` with `rusage all`) spent 40,700 Newton iterations on 11,700 time
points, 23 % of them rejected, at about 5 ms an iteration on a loaded machine; the KLU solver gave
the same count and time, so the cost is in the device evaluations, and the time points follow the
chains of clock edges (about 700 a clock cycle).

## Clock generator set most of the run time

A 6 us copy of the whole circuit at tt took 100.6 s, and a diagnostic copy whose phases came from
ideal pulse sources 38.2 s, run side by side on a loaded machine; the generator's 100 transistors and its chains of fast stages (four in the later
tap, seven in the nonoverlap delay, each switching at its own time) added about 3,000 time points
and half the Newton iterations. The later tap now has two stages of L = 0.8 um and the nonoverlap
delay one slow stage of L = 4 um between two small inverters: 76 transistors, and the same copy
runs in 35.9 s against 42.9 s, run side by side (`ngspice -b` with `rusage all`). Clock order is
0.43 to 0.97 ns and nonoverlap 1.03 to 2.44 ns over the four corners
(`signoff sim signoff/skodel.toml clockgen --corner C`), and the planted clock fault still gives
-0.143 ns at tt.

## OTA1 gain at full swing, ss_hot

At ss_hot (1.08 V, 105 C) OTA1 gives 50.1 dB with both outputs at vcmo but 42.4 dB with 0.16 V a
side, against the 50 dB budget. A DC sweep with ideal common-mode control (a study deck, not a
bench) shows why: at +0.32 V differential the PMOS cascode keeps 0.10 V and the NMOS cascode
0.11 V, while the folding sink holds 0.28 V and the PMOS source 0.29 V. Widening the triode
devices that set those voltages (0.5 um to 0.8 um) gives 45.5 dB at full swing but only 47.8 dB at
vcmo, and 1.2 um gives 41.8 and 42.7 dB, because the sinks and sources, held near 0.2 V of
saturation voltage for noise, then leave saturation. The gain stays at or above 1/OSR (42.1 dB)
at full swing. Gain boosting of the cascodes is the planned fix; the model, once built, gives the
SNDR cost of the present gain. The item stays in signoff/pending.

## Bootstrap stress margin at ff_cold

On the whole circuit with the leaner clock generator the sampler bench reads 1.431 V of device
stress at ff_cold against the 1.45 V limit (`signoff sim signoff/skodel.toml sampler --corner
ff_cold --samples 0`). An 8 us copy that prints each device's figure puts the worst on XMdis, whose
drain np rises to 1.43 V, 0.11 V over the supply, every cycle, with XMg (the g8 pull-down) next at
1.42 V. Doubling XMnp, which holds np at vdd while the switch is on, made it worse: 1.478 V, over
the limit, so XMnp stays at 0.3 um. The row is met with 19 mV to spare; the cause of the overshoot
is still to be traced when the corners are closed.

## Pin change broke the first-integrator loop bench

When integrator2 got its own OTA output pins (oa2p, oa2n), integrator1_loop still instanced it with
the old pin list and ngspice stopped with "Too few parameters for subcircuit type integrator2".
Its measurement test kept passing, because the stand-in integrator2 of the test also kept the old
pins. Both loop benches now instance the cells themselves, and the stand-ins of the tests follow
the present port lists.

## Sampler stress list out of step with the switch

The stress figure listed XMdis with its gate on onb, while the switch drives it from hold, and it
left XMg2 out. Both were found when the bench moved onto the cells. With the list corrected the
stress at tt reads 1.316 V against 1.299 V before (`signoff sim signoff/skodel.toml sampler
--corner tt --samples 0`). A node of the list that is missing from the netlist now withholds the
figure, where it used to count as zero stress (tests/test_sampler_meas.py).

## Clock bench started from the transient fallback

At ss_cold the clock bench reached its operating point only through ngspice's transient fallback,
after gmin and source stepping failed. The bench applied the references, the input common mode
and vcmo at t = 0 while the supply was still at 0 V, which forward-biases junctions into the
wells. They now ramp with the supply, as in the other benches, and `.op` converges at t = 0 at
every corner with the figures unchanged (order 0.427 ns and nonoverlap 1.028 ns at ff_cold).
The sampler's input sine now rides on a common mode that ramps with the supply for the same
reason, and the first-integrator bench takes db from the supply.
