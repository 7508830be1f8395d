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
error. Both loop benches now hold their sense ties with a servo inside `.op` instead (see OTA1
gain at full swing below), and the common mode sits within 5.6 mV of vcmo at every corner (ss_hot,
p1 state), inside the 20 mV bound.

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
"timestep too small" at the refp node, so every bench kept reltol = 1e-4 with the gear method and
a 2 ns step limit (the transient benches later moved to the trapezoidal method, as the last note
here records). Removing the step limit made the run slower (39,600 points against 12,400).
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

At ss_hot (1.08 V, 105 C) OTA1 gave 50.1 dB with both outputs at vcmo but 42.4 dB with 0.16 V a
side. A DC study at +0.32 V differential showed the PMOS cascode at 0.10 V and the NMOS cascode at
0.11 V, while the folding sink held 0.28 V and the PMOS source 0.29 V. Widening the triode devices
that set those voltages (0.5 um to 0.8 um) gave 45.5 dB at full swing but only 47.8 dB at vcmo,
and 1.2 um gave 41.8 and 42.7 dB, because the sinks and sources, held near 0.2 V of saturation
voltage for noise, then left saturation. No bias fits: the low output sits at 0.38 V, which must
hold the sink's 0.21 V of saturation voltage and about 0.13 V for the weak-inversion cascode.

The cascodes are now gain-boosted (circuits/gainboost.spice). Each booster shifts its sensed node
by a source follower into a five-transistor amplifier, against a reference that an equal follower
takes from the cmref replica's own drain levels, so the main sinks and sources sit at the
replica's voltages and the replica still balances the common mode. Boosting multiplies whatever
output resistance is left, so a cascode near triode at full swing still gives about 66 dB. OTA1
gives 75.3 dB at vcmo and 65.8 dB at 0.16 V a side at ss_hot, for 18.6 uA more supply current
(`signoff sim signoff/skodel.toml ota1_gain --corner ss_hot --samples 0`). The half swing of the
first integrator (a1 = 1/8) was not taken, since it doubles Ci1 and the gain at full swing must
hold in any case.

Attempts on the way:

- The first booster cut had 5 deg of margin in the PMOS booster loop, from a large input pair
  loading the follower and slow mirrors. The pair is now 4u/1u and each booster output carries a
  150 fF MIM capacitor, which puts the booster loops near 10 to 20 MHz.
- Settling then rang at about 14 MHz (85.5 ns at tt) with booster margins of 61 to 64 deg,
  because large mirror loads put a slow pole in each booster. Smaller mirror loads (1u/2u PMOS,
  0.5u/2u NMOS) give 71 to 82 deg and 53.7 ns.
- PMOS followers with their wells at vdd pushed the NMOS booster pair toward triode (0.08 V across
  it at tt), and the booster offsets reached 15 to 20 mV, with 1.8 mV of cmref error. The
  followers now sit in their own wells at 6u/0.5u.
- Driving the replica's cascodes from the booster outputs gave up to 1.17 mV of cmref error,
  because the replica's cascodes sit at another Vds, and was dropped.
- The gain bench first used unbounded servos, and .op settled on railed outputs (cmc at 522 V).
  A servo gain of 1e4 sent .op to the transient fallback for over 10 minutes. The servos now have
  a gain of 100 with smooth clamps.
- The booster loop bench first tied its inputs through 1 Gohm, and gate leakage lifted them to
  1.04 V at ff_cold. The ties are now 10 Mohm behind 1 s low-pass filters.
- With 80 dB of common-mode gain from cmc, the bisection of integrator1_loop on a fixed sense tie
  left o1 87 mV off vcmo at tt, because .op's own tolerance on the tie moves o1 by tens of
  millivolts. The sense ties of that bench now follow the stage's cmref through a smooth-clamped
  servo inside .op, and o1 sits within 5.6 mV of vcmo at every corner.

## Bootstrap first cut

Three faults shaped the first switch (commit 520120b), each seen on a development deck of the
switch:

- With cb free from the start of the on phase, the charge that gate takes from Cb pulled cb
  0.5 V below vss. XMcb now holds cb at vss until hold falls, so gate first charges to about vdd
  with cb tied, and at 4u it keeps cb within 0.1 V of vss meanwhile.
- At turn-off XMg opens with on, and at ss_cold XM8 let go of gate while it stood 1.2 V over cb.
  XMg2, driven by gate, keeps g8 at cb until gate has come down with ct.
- With XMdis driven by onb, np fell ahead of cb and gate at ss_cold and Vds of XMpr reached
  1.44 V. XMdis is driven by hold, so the stack opens together with XMcb.

## Bootstrap stress margin at ff_cold

The sampler bench read 1.431 V of device stress at ff_cold, and 1.446 V once the stress list
counted every device on its real gate. np, between XMnp (gate on onb) and XMdis (gate on hold),
rose 0.11 V over the supply every cycle. At turn-off onb rises about 0.1 ns before hold, so in
that gap XMnp was already off and XMdis not yet on, np floated, and the channel charge that XMnp
released lifted it. Doubling XMnp doubled that charge, which is why it made things worse. np is
now a NAND of onb and hold (XMnp and XMnp2 pulling up, XMdis and XMdis2 in series pulling down),
so it never floats. XMdis2 also ends a loss of gate charge through XMpr in the first step of the
turn-on, which raises the boost from 0.89 to 0.94 vdd and lowers Ron by about 7 %. At 2u each,
XMdis and XMdis2 bring gate down within 0.55 ns of p1d at ff_cold.

Mending np uncovered three more faults:

- XM12, driven by on, kicked g8 0.10 V over the supply at turn-on (1.42 V on XMg), and at
  turn-off fed current through XMg2 into cb while only the weak XM9 held it, lifting cb 0.08 V
  over in. XM12 is now driven by np, which stays high until hold has risen. At 0.3u/0.13u in
  place of 0.15u/0.35u it lifts g8 against XMg2 as gate comes down, so XM8 lets go of ct early
  and the turn-off ends 0.13 ns sooner.
- With the higher boost, gate less cb reached 1.41 V as cb fell at turn-off. XM8 was doubled to
  6u so that gate follows ct. Halving XMhp also worked but slowed the turn-off by up to 0.5 ns at
  ss_cold.
- hold dipped 0.06 V below vss at the falling edge of on, because the MOS capacitor XMhc is
  depleted near 0 V. It is now a 25 fF MIM capacitor.

Two trials were dropped. Driving XMnp from hold alone left np low through the first step, and XMpr
drained the gate (boost 1.10 V at ff_cold). Two PMOS in series for XM12 let the rising gate pump
their middle node to 1.57 V.

The sampler bench then read 1.379 V at ff_cold, the worst corner, on the schematic with the
switch of commit fc7d2b0, against 1.45 V. Ron at 0.8 V input fell from 95.4 to 88.8 ohm at ss_hot
and from 62.6 to 58.0 ohm at tt (a development deck with the switch alone, 100 uA forced through
it). At 0.4 V input the same deck read 77 ohm at ss_hot.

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

## Sampler THD set by a rounded sample time

The sampler bench read each sample's time with `meas ... when` and then the charge with `find
... at` that time. A measured time holds only 7 significant digits, 0.1 ns above 100 us, and the
time falls inside the p1d edge, where the left plate moves with the switch's turn-off. The charge
was therefore read up to 0.05 ns off its instant, which put errors of up to 0.3 mV on the last
samples of the record and a floor near -98 dBc on the THD at ff_cold. The charge is now found
at the crossing itself (`find qd when`). At ff_cold, with the present switch, the bench reads
-131.9 dBc where it read -107.9 dBc, and a copy of it on the whole circuit reads -133.4 dBc where it
read -97.8 dBc. The floor near -98 dBc of the earlier whole-circuit figures was therefore this
measurement and not the switch. The old switch was not run again with the corrected bench. A test
compares every sample of a stand-in with the input at its own time (tests/test_sampler_meas.py).

## Looser step control moved the sampler's THD

To cut the sampler's CPU time we first loosened ngspice's step control. A charge tolerance of
1e-13 C (chgtol) stopped the tt run at 19 us with "timestep too small" on refp. A truncation
factor of 20 (trtol, 7 by default) saved a quarter of the Newton iterations but moved the THD at
ss_cold from -111.40 to -113.10 dBc, which fails the check of DR8 against the reltol 1e-5 run
(-110.7 dBc). Both were dropped. What did work is the step limit: between clock edges the error
control would take 8 ns, and a 2 ns limit held about a third of the time points. With 8 ns the
THD at ss_cold reads -111.40 dBc against -111.42 dBc and the stress 1.1574 V against 1.1572 V,
for about 15 % less CPU. The clock bench had no limit at all, so ngspice took its 0.1 ns print
step as one; 2 ns gave the same order and nonoverlap at every corner to 1 ps, in a fifth of the
time. The modulator with an 8 ns limit stopped with "timestep too small" on refp during the supply
ramp at tt. The first-integrator bench at ss_cold read 83.4, 79.4 and 73.7 ns of settling at 1, 4
and 8 ns limits, and 83.6 ns at 0.5 ns, so its 1 ns limit is what resolves the settling. Both keep
their limits (2 ns and 1 ns).

## Vias of the input core's channel off the grid

The first DRC of the whole input core found one rule broken, via3_drw_Offgrid. The channel
script spread each power via array evenly over the pin's width, and the division put via edges
between the 5 nm grid points. Every via centre is now rounded to the grid, and the kit's deck
passes with no violation.

## Extracted core twice as slow to simulate

Magic writes every gate finger as a transistor of its own, so the extracted input core held 346
transistors against the schematic's 141. A 12 us sampler run at ss_cold took 190 s on it against
97 s on the schematic, which would have put CI far over its CPU bound. layout/fold.py joins the
fingers that share model, length and nets into one device with their widths, finger counts,
junction areas and perimeters summed, and drops dummies with every terminal on one net. The
folded netlist runs the same 12 us in 99 s and passes the sign-off's match against the
schematic.

## Loop bench lost the p2 state on the extracted core

integrator1_loop on the extracted core printed no margin at tt and ff_cold. In the p2 state the
output common mode sat 101 mV (tt) and 207 mV (ff_cold) above vcmo, and ss_cold reached its
operating point only through ngspice's fallback. The summing nodes, held by 1 Gohm ties, sat
0.16 V above vcmi, and the common-mode servo behind its own 1 Gohm tie ran out of range. The
same netlist at tt without its junction areas, or with its fingers not folded, landed at vcmo,
so the state rested on leakage of a fraction of a nanoampere. Ties of 100 Mohm hold every corner
(error under 0.2 mV, no fallback) and move the margins by less than 0.1 deg.

## Drawn core halves the first integrator's bandwidth

On the extracted core at tt the differential loop crosses over at 66 MHz in p1, where the
schematic crosses at 137 MHz, and the loop gain at 1 kHz falls from 79.5 to 71.4 dB. Removing
parasitic capacitors by group placed the causes. The capacitor array interleaves Ci1p and Ci1n
unit by unit, which puts 62 fF between o1p and o1n and 46 fF between the summing nodes; o1p-o1n
alone brings the crossover to 113 MHz, and all the capacitance on o1 to 93 MHz. The 8 dB at low
frequency comes from OTA1's outputs coupling into its own cascode sources and the booster
reference (up to 9.5 fF, one-sided on xota_rf). The rows still hold on the drawn core (phase
margin 71.7 deg and settling 86.7 ns at ss_cold), so this first layout keeps it; a second pass
would interleave the array in pairs of like units and shield the booster reference.

## Bootstrap stress on the drawn core

The first CI run with the drawn core read 1.4252 V of stress at ff_cold, 25 mV inside the 1.45 V
limit where the schematic read 1.377 V. A waveform of the first 8 us placed it on hold, the
inverter output that drives XMcb and XMdis: it rose 0.105 V over vdd at each p1d rise and fell
0.093 V under ground at each fall (XMhn's Vds and XMcb's Vgs). In the bootstrap's layout the hold
and on tracks ran side by side in the channel under the NMOS row, 5.6 fF from p1d onto hold,
whose pull-down (XMhn, 0.15u/1u) is weak by design. The tracks were reordered so that hold runs
between vss and vdd in both channels. The coupling fell to 0.6 fF, and the same 8 us run reads
1.380 V (XMg and XMg2, Vds).

## CI over its CPU bound once the core was drawn

With the extracted input core, the model and the decimator's flow, two fresh-clone CI runs of the
same circuit printed 194.5 and 206.6 CPU-min against the 200 CPU-min bound; the sampler and the
modulator were 85 % of the sign-off. Cause: the gear method rejected 28 % of its time points, and
each clock edge costs about 160 time points (a histogram by clock phase of the time points of a 6 us
trapezoidal copy: about 130 in the 4 ns after each edge, 50 over the rest of the cycle), so the Newton iterations,
88 % of them spent evaluating the 242 PSP transistors, follow the edges. Tried, on a 12 us copy of
the sampler at tt run side by side (`ngspice -b` with `rusage all`):

| Change | Newton iterations | Time points (rejected) | Seconds |
|---|---|---|---|
| gear, as before | 71,561 | 19,334 (5,449) | 87 |
| gear with KLU | 71,441 | 19,314 (5,441) | 79 |
| gear with maxord = 3 | 71,561 | 19,334 (5,449) | 76 |
| trapezoidal | 54,281 | 13,848 (3,637) | 59 |
| trapezoidal, 16 ns step limit | 52,635 | 13,256 (3,647) | 61 |
| clock from a tanh of a sine, with no breakpoints | stopped at 3.05 us, "timestep too small" on refp | | |

KLU and maxord changed the count by nothing (the seconds differ by the machine's load), and a
longer step limit saves 3 %. Fix: the sampler, modulator, first-integrator and clock benches use
the trapezoidal method at the same reltol = 1e-4 and step limits. Against gear, the sampler's THD
read -108.73 against -108.87 dBc at ff_cold and -110.33 against -110.25 dBc at ss_cold, the stress
1.3806 against 1.3801 V; at reltol = 1e-5 the trapezoidal runs read -108.84 dBc at ff_cold and
-109.72 dBc at ss_cold, 0.11 and 0.61 dB from their 1e-4 runs, inside DR8's 1 dB.
The modulator at tt read the same density and start-up, the headroom within 0.2 mV and the power
within 0.1 %; the first integrator at ss_cold 86.82 against 86.67 ns of settling;
the clock bench the same edges to 1 ps (`signoff sim` at one corner each).
The fresh-clone CI at d5b338c, the first with the trapezoidal method, printed 128.3 CPU-min with
both sign-offs SIGNOFF PASS.

## OTA1 pins shorted through a capacitor's via stack

The first layout with the chopper added two pins, ch and chb, to OTA1's top edge. The pin plan
placed them by pitch alone, and the ch column ran down through the via stack of a booster
compensation capacitor, so LVS found ch joined to gcn. Fix: a pin's column steps right past the
capacitors' via stacks, and the plan stops with an error if the pins run past the cell's edge.
The single-finger chopper switches of 0.13 um also left their gate bars 0.13 um wide, under the
Metal1 width and the contact's enclosure (M1.a, Cnt.g). Fix: such a bar is widened to 0.36 um.

## Chopper clocks coupled into one folding node

On the first extracted core with the chopper, OTA1's offset at tt read 0.32 mV with no mismatch,
against -0.009 mV on the schematic, and the 8 mismatch samples spread from -0.92 to 1.61 mV at
3 sigma. ch coupled 4.7 fF into fa and 4.2 fF into a booster's level-shifted sense node, and chb
4.1 fF into oa1p, each with almost nothing into the other half. The chopper's clock tracks lay
0.3 um from the folding node's track in the next band, and their columns beside other columns.
Fix: the ch and chb columns keep 2 um clear on either side, and the gate bands of the chopper
rows sit 2 um further from the row below. The couplings fell under 0.6 fF, except 1.5 fF into
the output oa1p, which the loop absorbs (`signoff sim signoff/skodel.toml integrator1 --corner tt`
on each layout).

## Booster offsets outside the chopper

With the chopper's clocks moved, the schematic still spread from -1.89 to 2.13 mV at 3 sigma, and
ideal ch and chb without skew or half-width input switches moved one sample by less than
0.07 mV. The boosters held the cascode sources fn and fp, which the chopper does not swap, so a
booster's offset moved the folding current alike in both chop states. A 5 mV source in one
booster's sense input moved the nominal offset from -0.009 to -0.46 mV. Fix: each booster holds
a chopped node (fa, fb, ta or tb) and drives the cascode that node feeds through a gate chopper
of transmission gates. The schematic then spread from -0.31 to 0.27 mV at 3 sigma.

## Booster loops through the gate choppers

The first gate choppers (0.5/1 um transmission gates) sat between each booster's compensation
capacitor and its cascode gate. At ss_cold the gates, near 0.5 to 0.7 V, left both devices of a
gate barely on, and the switch's resistance with the cascode's gate capacitance put a pole near
the booster loop: its margin fell to 39.3 deg, and the first integrator's settling to 188.8 ns
(sign-off run before this fix). Fix: the compensation capacitors moved onto the cascode gates,
behind the switches, which doubled in width; the switch now sits between the booster's high
output resistance and the capacitor. The margin reads 71.3 deg at ss_cold and the settling
90.9 ns (`signoff sim` at ss_cold).

## Model's integrator deck had no operating point at ss_cold

With the clock generator driving the model's integrator decks, ngspice's Newton iterations, gmin
stepping and source stepping all failed at t = 0 at ss_cold, so the model bench and the
modulator's post step gave no figure there. Fix: the decks go straight to gmin stepping
(`.options noopiter`), which converged on a copy of the failing deck.

## Model's OTA1 deck had no operating point at ff_cold

Once the gate choppers sat in the booster loops, the `.op` of the model's OTA1 deck failed at
ff_cold: Newton, gmin stepping and source stepping all gave up, and ngspice's transient
operating point then ran against the servo's 1 F hold until the block run's 600 s limit (the
fresh-clone CI at 12729d3). The deck's DC sweep still converged, because it reaches the target
by continuation. Cause: the servo's gain of 100 V/V times the OTA's gain put a loop gain near
1e6 into the Newton matrix at the symmetric point. Fix: the servo's gain is 1 near the target,
still bounded at 50 mV; `.op` then converged in under 4 CPU-s at tt, ss_cold, ss_hot and
ff_cold, and the noise density and sweep points at tt and ss_hot agree with the old servo's to
nine digits (decks run by hand from the model's ff_cold folder, with headers for each corner).

## Chopped nodes coupled unevenly into their neighbours

With the schematic at -0.007 mV, the drawn core read 0.37 mV of offset at tt with no mismatch,
and its 8 samples -0.13 to 0.74 mV at 3 sigma, outside the 0.5 mV row. The integrator's output
and summing nodes step at fs/2, the chop frequency, in the offset bench and in the modulator's
idle pattern alike, so any coupling that reaches one side of a chopped pair more than the other
is demodulated into offset. Zeroing groups of the extracted couplings in copies of the nominal
deck placed it: all couplings gone, -0.007 mV; those of the gate nodes ia and ib gone, 0.13 mV;
those of ta, tb and the PMOS cascode sources gone, 0.22 mV; ib to ta alone (4.7 fF, with 0 fF
from ia) 0.24 mV; ia to vbp alone (5.4 against 0.2 fF) 0.33 mV. The gate nodes' and ta's and tb's
Metal3 columns ran 0.5 um from other columns over most of the cell's height. Fix: the columns of
ia, ib, ta and tb keep 2 um clear of every other column, as the chopper clocks' do. The nominal
offset reads -0.002 mV and the 8 samples -0.32 to 0.32 mV at 3 sigma (`signoff sim
signoff/skodel.toml integrator1 --corner tt`, extracted core); DRC, LVS and pex pass.

## Chop step read as sampler distortion in the model

Once the model's first-integrator deck ran with the chopper, its fit of o1's step per cycle put
the chopped OTA's alternating step into the sampler's polynomial. The input's pairs of opposite
levels always put +x in an even cycle and -x in the next, so a step that turns with the chop
state every cycle looked like an odd function of the input: the fitted third and fifth orders
grew six-fold, and the model's sampler term read -83.9 dBc at ff_cold, where the sampler's own
THD bench reads under -108 dBc. Fix: the pairs alternate which sign comes first, and the fit
takes the alternating step as a column of its own (printed as integrator1_chop_step_uv); the
chopped offset stays a term of the model's own. The sampler term reads -90.1 dBc and the peak
SNDR 80.43 dB at tt (`signoff sim signoff/skodel.toml model --corner tt`).

## Loop bench's operating point on a second solution at ff_cold

After the chopped nodes' columns moved apart, the drawn core's loop bench at ff_cold found its
p1-state operating point with o1's common mode at 0.99 V, 332 mV off vcmo, and gave no phase
margin (`make signoff`). Extraction holds only capacitance, so the DC circuit was unchanged; the
renumbered netlist sent Newton from 0 V along another path to a second solution. Fix: a
.nodeset starts both integrators' outputs at vdd/2. The p1 state then reads 0.05 mV off vcmo and
76.2 deg at ff_cold, and the worst margin is 70.2 deg at ss_cold (`signoff sim
signoff/input_core.toml integrator1_loop` at the four corners).

## Power-down current through the boosters and the OTA1 tail

The first power-down parked the NMOS cascode gates at vss and left the boosters' pairs and the
vbp diode as they fell. In `signoff sim signoff/skodel.toml powerdown --schematic` at 8570f8d,
ss_hot drew 0.86 uA, and a static operating point with pd high drew 1.66 uA at ss_hot and about
2 uA at ff, 105 C and 1.32 V. A per-device listing of that operating point showed two paths. With
its output held at vss and its tail off, each NMOS booster still passed 0.4 uA from vdd through
its mirror load, its reference device, the tail node and its sense device backwards into the
parked output. The vbp diode, with no current, settled a little below vdd, so the 32 um tail of
OTA1 carried 0.4 uA at ff, 105 C and 1.32 V. The boosters' pairs now have their gates parked
(NMOS to vss, PMOS to vdd), and vbp of both OTAs is pulled to vdd. The same operating point then
drew 0.06 uA at ss_hot, and the bench read 0.13 uA at most over the four corners.

## Pin vias laid twice where two stubs of one net met

Once the power-down cell widened the lower row, one of the array's vss pins landed 0.8 um into
the CMFB's vss pin. The input core drew a Via3 array under each stub on its own, so the two arrays
overlapped and DRC found merged cuts wider than 0.19 um (V3.a). The stub check let stubs of one
net meet, so nothing stopped it before DRC. Fix: the vias of a track go in once over each run of
overlapping stubs, and two stubs of one net closer than 0.3 um without overlapping stop the
script, since the notch between them fails M3.b. The old row draws the same GDS with this code.

## Metal2 notches at the power-down cell's pin risers

The power-down cell's pins rise on Metal2 from their tracks at spots that its script chooses.
A riser 0.46 um from a tap of its own net put two via pads on one track 0.17 um apart, which DRC
reads as a notch (M2.b), and the script's own spacing check skips shapes of one net. Fix: a riser
stands on a tap of its own net or 0.5 um from them. DRC passes (`signoff run
signoff/input_core.toml --only drc,lvs`).

## Chopped offset moved with the power-down devices

The first drawn core with the power-down devices read -0.144 mV of offset at tt with no mismatch,
against +0.011 mV on the schematic and +0.045 mV for the previous drawn core run with the new clock
generator and bench. Removing groups of extracted couplings in copies of the nominal deck found
two causes. First, the NMOS parks at the ends of OTA1's bias row moved that row, and the parks'
own points pulled their nets' columns, so the column plan reshuffled: a booster output took the
slot between the summing nodes' pins, and booster nodes went right of the chopper clocks' columns,
where chb took 0.45 fF from one of them against 0.11 fF from ch. Removing ch's and chb's couplings
into OTA1 gave +0.012 mV. Fix: the parks take two rows of their own above the compensation
capacitors, each under its net's column, their points stay out of the column plan, and pd and pdb
take slots that the capacitors' via stacks close to longer columns. Every other column keeps its
place, and the offset read -0.104 mV. Second, the summing nodes' own couplings in the channel.
Over six placements of the array and the cell it read -0.066 to -0.173 mV. In the best, the
summing nodes' stubs ran 0.45 um from static pins of the power-down cell, which left sn about
2 fF more static load than sp, and removing those couplings gave -0.017 mV, about 0.03 mV per fF
of difference. Fix: the summing nodes' pins take the two ends of the cell with 2 um of room, on a
top track of their own with an empty one below. The offset reads -0.046 mV (`signoff sim
signoff/skodel.toml integrator1 --corner tt --samples 0` at commit 292e37c). It stays this sensitive to the channel:
before the empty track, moving the array 0.5 um to the right took it from -0.054 to -0.064 mV.

## Sampler bench stalled in the supply ramp at ff with wcs passives

`make crossings` at 24b0ac1 gave no sampler figure at ff, -40 C, 1.32 V with wcs passives:
ngspice stopped at 0.42 us, with the supply at 0.56 V, on "timestep too small" at refp. The
same deck got past the ramp with the gear method or with a 1 Tohm shunt on every node, and at
ff_cold with bcs passives it passed unchanged, so the trapezoidal method rang on a node that
the half-powered comparator latch and DAC gating left nearly undriven. The bench now runs with
`rshunt=1e12`, which moves a sampled charge of 0.4 pC by about 1e-16 C over a whole input
period.
