Design review
=============

The plan was read against the specification before any circuit was drawn. Each finding below was
shown with a concrete failing case, and the plan was changed where it failed. No limit was eased.
The last column names the row or run that now covers the case. ``signoff/pending`` lists any row
that is written but not met; it is empty.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With static phases the OTA summing nodes and the CMFB sense node see only capacitors, so
       ``.op`` has no valid point. A millivolt of error in a fixed tie moves the output common mode
       by 0.1 to 0.9 V, and ``.ac`` reads a railed amplifier at ss and ff.
     - blocks four rows
     - Summing nodes tied through 1 Gohm to vcmi. The sense node is tied through 1 Gohm to a bench
       voltage found by bisection on ``.op`` so that the output common mode sits at vcmo within
       1 mV. Both loop benches now hold it with a servo inside ``.op`` instead, since the
       boosted OTA1 defeats the bisection. The bench prints that common mode and gives no margin
       beyond 20 mV.
     - ``integrator1_loop``, ``integrator2_loop`` at every corner
   * - DR2
     - Gate-to-bulk of the boosted switch reaches Vin + 0.94 vdd (2.04 V at ff_cold) while the
       device is on, where the channel shields the oxide, yet Vgd at the p1d edge (gate heading
       for 2.04 V while Cs1 still holds refn) was not counted.
     - misses a row
     - ``stress_v`` is the worst over time of abs(Vgs), abs(Vgd) and abs(Vds), with abs(Vgb)
       only while the device is off, held to 1.45 V.
     - ``sampler_stress`` at every corner
   * - DR3
     - An OR on the advanced phase releases p1d when p1 crosses the gate threshold near 0.4 vdd,
       not when p1 is off. With a 0.3 ns fall at the real load, order_ns is about -0.09 ns.
     - misses a row
     - Delayed phases come from a later tap that lags the advanced phase by more than its whole
       fall time. The OR stays as a guard, fed from the far end of the loaded net.
     - ``clock_order``, ``clock_order_mismatch``, the planted clock fault
   * - DR4
     - The p2d edge moves the left plates of Cs1 by up to 0.8 V differential and kicks o1 about
       0.43 V the wrong way, so OTA1 travels 0.63 V. At ss_hot with wcs capacitors the first cut
       budget left 7 ns of 150 ns.
     - costs margin
     - OTA1 tail 50 uA with two 25 uA folding branches, 30 V/us, GBW of 25 MHz or more at ss_hot.
     - ``int1_settling`` at every corner
   * - DR5
     - OTA thermal noise counted only the input pair. With the folding sinks at 0.1 V saturation
       voltage the noise factor is 6.6, and expected SNDR falls by 1 dB.
     - costs margin
     - Sinks and sources near 0.2 V saturation voltage, input pair near weak inversion, noise
       factor 3 or less, noise of the whole OTA from ``.noise`` at ss_hot.
     - ``model_sndr`` at every corner, with the model bench's noise terms (``doc/model.md``)
   * - DR6
     - At +0.5 FS the loop locks into 6 ones in 8, so a one-count slip gives a signed error of
       -0.003 that a lone maximum misreads. Start-up timed from the end of the ramp eases the row,
       and a first-entry measure returns -1 us.
     - fails rows that work
     - density_error and model_density_gap are absolute. startup_us is the last exit from the
       20 mV band, counted from t = 0. A failed measure leaves no figure.
     - ``function``, ``function_typical``, ``startup``, ``model_agreement``
   * - DR7
     - Sampler mismatch, the model's own sampler runs and faults on model rows gave 25 to 29 long
       runs, 97 to 134 minutes of CI on 2 cores.
     - blocks CI
     - 3 sampler mismatch samples, a 2 us sampler power-up, sampler harmonics for the model from a
       static transfer, faults aimed at short benches, whole-circuit CPU time measured first.
     - the CPU time printed by ``.ci/run``, ``doc/runtime.md``
   * - DR8
     - A relative tolerance of 1e-4 is 20 uV on a 0.2 V signal, so a THD read below -80 dBc rests
       on the simulator's accuracy.
     - false pass
     - One run at reltol = 1e-5 at the worst corner must move thd_dbc by less than 1 dB. The first
       such run (-98.70 to -98.58 dBc at ff_cold) read a floor of the sample timing, since
       mended. On the mended bench ss_cold, the worst corner, moved by 0.7 dB (-111.4 to
       -110.7 dBc). ff_cold moved by 1.8 dB (-131.9 to -133.7 dBc), at the resolution of the
       simulation, so the check is missed there, 50 dB inside the limit. Repeated on the
       extracted core at ff_cold, its worst corner: -108.87 dBc at both tolerances. At ss_cold
       it read -110.50 against -110.15 dBc, 0.35 dB apart (``signoff sim
       signoff/skodel.toml sampler`` at each corner and a copy of its deck at 1e-5).
     - the recorded run in ``doc/runtime.md``
   * - R2-1
     - The SNDR tone is not specified. At 9.8 kHz the 2nd and 3rd harmonics fall outside the
       10 kHz band, so a -72 dBc third harmonic passes as 78 dB of SNR while a 1 kHz tone gives
       71 dB.
     - false pass
     - The model's SNDR tone is a coherent tone near 1 kHz, so that the first five harmonics lie in
       the band, and they are counted as distortion in peak_sndr_db.
     - ``model_sndr`` at every corner, ``tests/test_model_loop.py``
   * - R2-2
     - A sinc3 decimating by 128 has a gain of 2^21. Bits coded as +1 and -1 into a signed 22-bit
       word wrap from +2^21 to -2^21 at positive full scale.
     - wrong output
     - Bits are coded 0 and 1, the output is unsigned from 0 to 2^21, and zero input reads 2^20.
       The bench adds all-ones and all-zeros streams longer than three frames with fixed words.
     - ``decimator_bench`` and ``decimator_reset``, ``tests/test_decimator_bench.py``
   * - R3-1
     - ``.ci/run`` took 14,765 to 18,253 CPU-s of sign-off, over CI's 120-minute limit on a
       2-core machine, before the drawn core, the model and the flow add their runs. The sampler,
       7 runs of 104 us of the whole circuit, was two thirds of it.
     - blocks CI
     - The sampler runs the clock generator, the input core and the comparator, which closes a
       first-order loop on o1. The modulator counts 64 cycles from 8 us and the first-integrator
       bench runs 5.8 us. No row or mismatch sample was cut. The sampler's step limit between
       clock edges went from 2 ns to 8 ns and the clock bench got a 2 ns limit where it had none.
       CI's cost is bounded in calibration runs (R5-5). The fresh-clone run at 0a316bf printed
       666 of them, 266.4 CPU-min at 24.0 CPU-s a calibration run, under the bound of 800
       (``doc/runtime.md``).
     - the CPU time that ``.ci/run`` prints, ``doc/runtime.md``
   * - R3-2
     - The loop benches rebuilt the first integrator from its sub-blocks, so a drawn core's
       extracted netlist would never be measured.
     - misses a row once drawn
     - The cells bring the OTA outputs out on oa1p/oa1n and oa2p/oa2n, joined at the top. Both
       loop benches instance the cells and put the probe between the pins. The drawn core is
       measured on its extracted netlist, in signoff/skodel.toml and, as its one row, in
       signoff/input_core.toml; its summing-node and sense ties are 100 Mohm, since 1 Gohm
       left the p2 state to leakage on the extracted core.
     - ``integrator1_loop``, ``int1_phase_margin_drawn``, ``integrator2_loop``,
       ``tests/test_loop_meas.py``
   * - R3-3
     - The sampler read xdut.xin.xswp.gate, which a flat extracted netlist calls xswp_gate, and a
       missing node counted as zero stress.
     - misses a row once drawn
     - A node of the stress list that the netlist lacks withholds the figure. The list was also
       found to read XMdis on the wrong gate and to miss XMg2, and was corrected. The bench
       reads the flat names of the extracted core (xswp_gate and the like), and its tests use a
       flat stand-in.
     - ``sampler_stress``, ``tests/test_sampler_meas.py``
   * - R3-4
     - np overshot vdd by 0.11 V at ff_cold, leaving 19 mV of stress margin.
     - costs margin
     - np floated for 0.1 ns at turn-off between XMnp (onb) and XMdis (hold). It is now a NAND of
       onb and hold, and XM12 is driven by np, which lowers Ron by about 7 %. On the drawn core
       the stress reads 1.380 V at ff_cold, the worst corner, in the fresh-clone CI at a950f4b,
       and at most 1.380 V at the crossings (``make crossings`` at b508250).
     - ``sampler_stress`` at every corner, ``doc/crossings.md``
   * - R3-5
     - OTA1 fell from 50.1 dB at vcmo to 42.4 dB at 0.16 V a side at ss_hot, which the first
       integrator turns into harmonics near -81 dBc at -3 dBFS.
     - costs margin
     - The cascodes are gain-boosted by amplifiers referenced to the cmref replica. At ss_hot
       OTA1 gives 75.0 dB at vcmo and 65.6 dB at 0.16 V a side in the fresh-clone CI at
       a950f4b, for 18.6 uA more current.
     - ``ota1_gain_center``, ``ota1_gain_swing``, ``ota1_boost_pm`` at every corner,
       ``doc/crossings.md``
   * - R3-6
     - The crossings of the specification's ranges had not been run.
     - closes corners
     - ``make crossings`` runs each block's shortest bench at ff 105 C 1.08 V, at ss with bcs
       passives and at ff with wcs passives, and writes ``doc/crossings.md``.
     - ``doc/crossings.md``
   * - R3-7
     - A Cs1 slip patched into the input core never reaches a simulation once the core is drawn.
     - blocks CI
     - The model fault goes into integrator2, which stays schematic, and the model measures its
       loop coefficients from block runs.
     - the planted Cs2 units fault, which pulls ``model_sndr`` to 8.2 to 8.5 dB
   * - R3-8
     - The 1 Gohm ties would dominate OTA1's .noise and the model would read about 63 dB.
     - blocks a row
     - The noise deck holds OTA1's inputs with a behavioural servo, which makes no noise, behind
       1 kohm into 1 F, and the resistor has noisy=0. Turning its noise on moves no point of the
       spectrum. Against ties of 1 Tohm to the inputs, held only by their capacitance, the
       output noise moved by 0.010 dB at most above 1 kHz, and by 5 dB with 1 Gohm ties.
     - ``model_sndr``, the model bench's noise terms
   * - R3-9
     - The sampler and clock benches reached their operating point only through ngspice's
       transient fallback.
     - hides floating nodes
     - Every source of every transient bench now starts at 0 V with the supply, and .op converges
       at t = 0. At ss_cold the clock bench had failed because references applied at 0 V supply
       forward-biased junctions into the wells. No run of the last sign-off notes the fallback.
     - the sign-off's notes
   * - R4-1
     - The model's SNDR counted noise from 117 Hz. Counted from 1 Hz, OTA1's flicker noise left
       72.9 dB at ss_hot, under the 74 dB row, in a DC-coupled channel.
     - misses a row
     - Noise is counted from 1 Hz (the record's bins from the third up, plus the fitted 1/f
       density's integral below them), and OTA1 is chopped at fs/2 at its inputs, its folding
       nodes and its source drains, with its boosters on the chopped nodes.
     - ``model_sndr``, the model's flicker term chopped and unchopped
   * - R4-2
     - ``model_density_gap`` ran the transistors against an ideal loop, so a 10 % error in a
       measured coefficient would not move it.
     - an unchecked model
     - The modulator's post step makes the model's own block runs at its corner and runs the loop
       on all of their parameters.
     - ``model_agreement``, a test that moves the DAC step or the sampler gain by 10 %
   * - R4-3
     - The model's integrator decks used ideal phases and left o1 unloaded, and the comparator
       deck drove o2 from ideal sources.
     - a block run without its drive and load
     - The integrator decks take their phases from the clock generator cell with chop high and
       load o1 with integrator2. The comparator deck drives o2 through 1/(beta gm2) of OTA2.
     - the model bench
   * - R4-4
     - Reference noise was in neither the model nor the datasheet.
     - an unbudgeted term
     - The model prints the reference's term from the benches' 20 ohm, and OTA2's from a .noise
       of OTA2. The datasheet gives the reference's allowed noise.
     - the model bench's printed terms, ``doc/datasheet.md``
   * - R4-5
     - One seeded record decided a margin near 1 dB.
     - costs margin
     - The peak is the mean of three fixed seeds at each level, with their spread printed.
     - ``model_sndr``, ``peak_sndr_spread_db``
   * - R4-6
     - A new user could not tell how to run the IP or what ``make sim`` printed.
     - usability
     - The README opens its use with ``bash .ci/run`` and ``make sim``, what they need and what
       they cost in calibration runs. ``make sim`` ends with a table of the modulator's figures,
       each with its limit and netlist. ``make bench`` without BENCH lists the benches, and a
       missing tool or kit stops make with a sentence that names it.
     - ``tests/test_sim_table.py``, ``tests/test_need.py``, ``tests/test_readme.py``
   * - R4-7
     - The layout scripts copy their drawing code.
     - maintenance
     - ``layout/kit.py`` holds the layer table, the kit loading with its one-line stops, and the
       box, via and device primitives. Every device and wire is still placed by its cell's own
       script. The rebuilt GDS compared identical to the old one under KLayout's LayoutDiff.
     - ``make layout``, DRC and LVS of ``signoff/input_core.toml``, ``tests/test_layout_kit.py``
   * - R5-1
     - The bandwidth modes would not pass the bands they name.
     - a mode's claim
     - The decimator takes osr[1:0] for ratios of 64, 128 and 256 with 25-bit words. The
       datasheet states each setting's output rate, -3 dB frequency, droop at 10 kHz, first-alias
       rejection and latency, from ``model/modes.py``, and the model prints each setting's SNDR
       on the bitstream and on the words.
     - decimator bench cases at each -3 dB frequency and in each first alias band, the model's
       ``sndr_words_*`` figures
   * - R5-2
     - Power-down would leave the decimator flagging wrong words valid.
     - a functional fault
     - pd, synchronised to clk, holds the decimator in restart during pd and for 64 cycles
       after it, then three fill frames.
     - the decimator bench's power-down cases, ``powerdown_words``
   * - R5-3
     - The power-down rows could pass a channel that draws 15 uA or wakes railed.
     - misses two rows
     - The bench's bias sources follow pd and draw from vdd, so the row counts them. pd parks the
       integrators' outputs and summing nodes, cmc and the CMFB refresh capacitors, and the
       booster gates and pairs. The bench wakes from a power-up in power-down and reads both
       common modes and all four outputs' distance from the rails. ``make crossings`` runs the
       bench once at ff, 105 C and 1.32 V.
     - ``pd_current``, ``wake_up``, ``wake_phase_order``, the power-down fault,
       ``doc/crossings.md``
   * - R5-4
     - Drawing clockgen and integrator2 would disarm two planted faults.
     - blocks CI once drawn
     - Not built yet; both cells are still schematics, so the faults still reach a simulation.
     - (open)
   * - R5-5
     - CI's cost with the additions would not fit a slow 2-core machine, and a tt-only row on
       the top would be refused.
     - blocks CI
     - ``.ci/run`` times one clock bench at tt alone first and fails when CI costs more than 800
       of it; the fresh-clone run at 0a316bf cost 666. The top's own configuration is not built
       yet.
     - ``.ci/cost.py``, the cost that ``.ci/run`` prints, ``doc/runtime.md``
