Design review
=============

The plan of the macro was read by reviewers who had only the specification and the plan, and who
worked concrete cases through it by hand. Each finding below keeps its number (R1 to R13). A second
reading of the plan later found three more cases (S1 to S3). The table gives the failing case, its
severity, the fix or the reason for none, the test or run that covers it, and where that stands now.
Figures are from the schematic (kit models, estimated wire loads).

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 26 35

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and state
   * - R1
     - A degenerated V-to-I referenced at 0.6 V cannot steer below 0.4 V: its sink leaves
       saturation and the sum of the outputs drops.
     - serious
     - Control range 0.4 to 0.9 V around a 0.65 V vref, NMOS pair in weak to moderate inversion
       over a weak-inversion sink.
     - Block bench ``v2i_dc`` at slow_cold and fast_hot (table below). Steering holds over the whole
       range. The sink drain is 0.15 V at vtune 0.4 V at slow_cold. The sum varies by 4.3 to 5.6%,
       about the plan's 5%; it is not a row, and its effect is inside the tune figures.
   * - R2
     - A linear split gives a Kvco ratio of 3.3 to 9.
     - serious
     - The plan shaped the split as a square. In the whole circuit the frequency against the split
       turned out steepest at both ends, and the square shape gave a ratio of 21.8. The split is now
       a symmetric degenerated pair, near linear with soft ends (design notes).
     - Block bench ``split_sweep`` at three corners, and rows ``kvco_ratio`` (1.76 to 1.99 over the
       three corners) and ``kvco_ratio_mismatch``.
   * - R3
     - The pairs' capacitance does not fit the fixed budget at code 0.
     - serious
     - Tail 4.0 mA, pairs budgeted at 0.9 pF a side together.
     - Block benches ``pair_cap``, ``bank_cap`` and ``buffer_ac`` at tt (table below), and code 8
       landing at 4.895 GHz at mid-control in the tune bench at tt.
   * - R4
     - 6% of fine range needs about 0.21 pF a side of varying capacitance, more than the plan had.
     - serious
     - Net varying capacitance budgeted explicitly, feedback pair long (0.4 um).
     - Rows ``tuning_range`` (6.4 to 11.6% over the three corners) and ``tuning_range_mismatch``;
       block benches ``pair_cap`` and ``split_sweep``.
   * - R5
     - A 1.5% bank step cannot hold 1% after the search.
     - serious
     - Step 1.2% at tt, final comparison of c and c+1 over a window twice as long, target rounded
       to nearest, at least 600 counts in the bench's search window (627 seen).
     - Rows ``function_tt`` and ``freq_error``, and ``search_band_model`` on the model: 0.856% at
       worst over 18 channels (slow_cold, clean-clone CI run of commit 6257327).
   * - R6
     - An adc_bridge with a dead band gives unknown states, which Icarus counts as extra edges.
     - serious
     - Comparator with in_low equal to in_high, equal 3 ps delays, RTL at 1 ps precision.
     - Row ``count_known_answer`` of the bandsel bench: the first window's count against the
       zero-crossing frequency times the window (0.43 counts at tt). Its Tcl check has a test that a
       doubled count fails.
   * - R7
     - An internal reference would move the V-to-I centre by a quarter of the half-range with the
       resistor corner.
     - serious
     - vref is a pin, driven in every bench through 1 kOhm.
     - Tune rows at slow_cold and fast_hot.
   * - R8
     - A kick at the enable edge decays before the pairs have gain.
     - serious
     - The kick is released when the supply current reaches 90% of its final value; the bench fails
       when the tank is under 10 mV 5 ns after the kick.
     - Row ``startup``: 47.1 ns at slow_cold, after three recorded attempts on the bias start-up.
   * - R9
     - The plan's CPU budget was four times too low.
     - serious
     - Measured on our own benches: the README records ms per time point and the CI time.
     - tune: 0.93 to 1.36 ms per accepted point; bandsel: 1.06 ms per point with ``xtrtol=7``; the
       whole of ``.ci/run`` about 29 minutes on 8 cores.
   * - R10
     - Code 8 did not sit at 4.9 GHz.
     - minor
     - A small fixed MIM across the tank in the coarse bank (58 fF).
     - Tune bench at tt: 4.895 GHz at 0.65 V.
   * - R11
     - Slow bias nodes could leave a tune point unsettled.
     - minor
     - Each point settles 36 ns; the two halves of its window must agree within 0.05%.
     - Row ``tune_settled``: 0.0130% at worst since D1 (clean-clone CI run of commit 6257327).
   * - R12
     - The feedback pair's two devices need separate wells or one well on tail_feedback.
     - minor
     - Both wells on tail_feedback.
     - LVS of the drawn core: match.
   * - R13
     - The buffer and the bank switches were under-budgeted on the tank.
     - minor
     - Re-budgeted in R3.
     - Block benches ``bank_cap`` and ``buffer_ac``.
   * - S1
     - The search could open its first window before vtune has returned to mid-scale, and keep a
       code 1.7% off.
     - serious
     - A ``mid_ready`` input: the first window opens only after the synthesizer asserts it.
     - The bandsel bench starts with vtune at 0.9 V and asserts mid_ready 40 ns after cal_start.
       The logic bench starts searches with vtune at 0.4 and 0.9 V, returns it only after hold_mid
       rises and checks that no window opens before mid_ready (row ``logic_bench``).
   * - S2
     - Frequency fell with rising vtune, which a charge-pump loop built for positive gain drives to a
       rail, and no row checked the sign.
     - serious
     - The vtune side of the V-to-I now feeds the direct pair, so Kvco is positive.
     - Row ``kvco_sign``: no slope of the wrong sign at any corner.
   * - S3
     - Kvco from 50 mV steps can hide a sharp bend, so a ratio of 4.9 passes as 2.45.
     - serious
     - Point pairs 10 mV apart at 0.45, 0.55, 0.65, 0.75 and 0.85 V in the tune staircase.
     - Rows ``kvco_ratio`` and ``kvco_ratio_mismatch``, and the 10 mV sweep outside CI (fine sweep
       below).

Closing the corners and drawing the core
----------------------------------------

A later reading of the plan, with the first circuit as built, worked the cases below (D1 to D7; D7
is the band-select counter's timing and belongs with the flow). Figures name their run and whether
they come from the schematic or the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 26 35

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and state
   * - D1
     - The V-to-I's replica loop had about 4 degrees of phase margin: a 50 mV vtune step rang on
       the sink gate line with a 12 ns period, which left tune_settled at 0.060%.
     - serious
     - The sink family at L = 0.5 um (about 2 pF on wb), a 200 uA follower that puts the wb pole
       near 400 MHz, and 0.37 pF at top that sets the crossover near 100 MHz, part of it driven by
       the enable buffer to lift top at enable. Two other fixes were tried and dropped (design
       notes).
     - Row ``v2i_loop_stability`` (bench ``loop``, double injection, V-to-I and tail source as
       schematics): 60.3, 63.7 and 66.0 degrees at tt, slow_cold and fast_hot. Row
       ``tune_settled``: 0.0069% at worst, from 0.060%. Row ``startup``: 23.1 ns at slow_cold, from
       46.3 ns. Both on the extracted core, final clean-clone CI run of commit 4bb831c.
   * - D2
     - A bank-schematic slip would not reach the extracted core, so the model row could not see it.
     - serious
     - The bank's unit counts and sizes live in xschem/gen/coarse_bank_sizes.tsv, read by the
       schematic script and the layout script alike.
     - Fault ``msb_units`` on ``search_band_model``: LVS stays clean, code 15 oscillates at
       5.117 GHz and the search misses the lowest channel by 6.6% at tt (commit 7c8c41a); caught
       again in the clean-clone CI run of commit 6257327, 5.8 to 7.5% at the three corners.
   * - D3
     - The extracted devices drop the pre-layout overlap capacitance and move code 8.
     - minor
     - Code 8 centred from an extracted run: the centring MIM grew from 6.2 to 8.1 um a side, went
       to 7.9 um once the plate dividers of D6 added off-state capacitance, and to 7.5 um once the
       tank wiring was widened for D4.
     - Scratch deck on the extracted core at tt: 5.02 GHz at mid-control before. Tune bench on the
       extracted core after (clean-clone CI run of commit 6257327): 4.901 GHz at tt, 4.912 at
       slow_cold, 4.876 at fast_hot.
   * - D4
     - Tail routes carry up to 5.1 mA and the tank trunk 11 mA rms, and a capacitance-only
       extraction does not show IR drop.
     - serious
     - Routes sized by the process specification's current densities (README, Drawn core). The
       resistance-extracted run showed the wiring eating the pairs' start-up margin; three layout
       attempts cut that loss by a third (gate contacts and climbs on the pairs, source buses on
       Metal5, strapped bank switches, a wider centring return, and the centring MIM at 7.5 um).
     - ``make rc-run`` at slow_cold, fingers tied by ``layout/reduce_rc.py``: before, no
       oscillation; after, tune 231 mVpp at vtune 0.4 V and Kvco ratio 8.07, start-up under 10 mV
       5 ns after the kick. Tank conductance at vtune 0.4 V: -0.12 mS against -1.12 mS with
       capacitance only (pending, design notes).
   * - D5
     - CI took 248 CPU-minutes on a clean clone, past what a 2-core machine ends in 120 minutes.
     - serious
     - Measured cuts: KLU and trtol 8 in the tune bench, KLU and xtrtol 8 in the band search,
       32 ns tune steps once D1 settled the points and a 0.5 V start for the staircase, a shorter
       model fit, a 250 MHz reference with 32-cycle windows in the band search (the same counts
       a window), and the extracted core simulated with its parallel fingers merged (six times
       faster than Magic's netlist of 1,818 fingers).
     - Clean-clone runs of ``.ci/run`` at commits 6257327 and e433fbe: 191.7 and 199.5
       CPU-minutes, 32 minutes each on 8 cores, inside the bound (the second by half a minute),
       with the band search's trial windows still holding 627 counts.
       A 200 MHz reference with 16-cycle windows took 180.6 CPU-minutes (commit b25577a) but left
       392 counts a window and was dropped. Earlier runs with the 125 MHz band search took 183.2
       to 243.8 CPU-minutes as the machine's speed changed (README, design notes, CI cost).
       With the pairs on the RF model the cost rose to 246.7 CPU-minutes on 8 cores (commit
       93bdcec). Held to two cores with taskset, the rehearsal of commit 2f37805 took 201.8
       CPU-minutes and 1 h 47 min; with the configurations one after the other, the rehearsal of
       commit d25ed6a took 177.4 CPU-minutes and 1 h 36 min.
   * - D6
     - The off bank switches see about 1.63 V from gate to plate at fast_hot.
     - serious
     - Each off plate sits at vdd/2 on its own divider (24 kOhm to the bias inverter, 24 kOhm to
       vss), behind a rail-to-rail inverter, so the plate still sees 12 kOhm and settles as fast
       as before. Two pull-up dividers were tried first (design notes).
     - Block bench ``device_voltages`` (schematic): off switches at most 0.90, 0.82 and 0.97 V at
       tt, slow_cold and fast_hot, from 1.52, 1.38 and 1.66 V. The direct pair still reaches
       1.34 V at fast_hot at vtune 0.9 V, over the 1.32 V top of the supply that we aimed at but
       inside the kit's 1.65 V gate rating (process specification, Process Control Parameters).
   * - D7
     - The 14-bit saturating counter misses 340 MHz at the slow corner: -0.35 ns before placement.
     - serious
     - A 4-bit low part and an 8-bit high part stepped by a registered carry, 12 bits with a sticky
       overflow; the clock is unchanged.
     - Check synthesis: +1.23 ns (flow/check_synthesis.tcl). Rows ``flow_setup_slack`` (1.058 ns,
       slow corner, count_clk, routed) and ``logic_bench``, which checks every count.
   * - minor
     - The power bench added the 50 uA bias current to i(vdd), which already carries it.
     - minor
     - Counted once, in the power and noise benches.
     - Row ``power``.
   * - crossings
     - The specification's ranges cross: slow and cold at 1.32 V, fast and hot at 1.08 V, and the
       passives' corner against the transistors'.
     - minor
     - Each block's shortest bench and the short whole-circuit benches run there once.
     - ``make crossings`` (schematic): no block stopped and no row was missed; table in the
       design notes.
   * - fine sweep
     - Kvco from the CI staircase could miss a bend between its points.
     - minor
     - A 10 mV sweep of vtune over the whole range at every corner, outside CI.
     - ``make fine-sweep`` (extracted core): worst local ratio 1.78 at tt, 1.89 at slow_cold and
       1.52 at fast_hot, against 1.77, 1.87 and 1.48 from the CI staircase (design notes).

The core at 4.9 GHz
-------------------

A third reading, of the macro as landed with the plan, worked the cases below by reading and by
short single runs. The findings on the resistance-extracted layout (E2, E17), the model, the logic
and the datasheet (E6 to E10, E12) are not covered here yet. Figures name their run, and every
one of them is from the extracted core (capacitance only) with the pairs on the kit's RF model
unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 26 35

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and state
   * - E1
     - With the kit's RF model on its four pair devices the first core does not start: small-signal
       loop gain 0.04 to 0.16 at every corner.
     - serious
     - The pairs are the kit's RF PMOS in every bench and drawn as rfpmos, resized for the RF model:
       feedback 140/0.25 um, direct 60/0.13 um, about 6 mA of tail with a 76 uA floor on the direct
       side (design notes, The pairs on the kit's RF model).
     - Project row ``loop_gain`` (at least 1.8, every corner): 1.83 at slow_cold, 1.84 at tt, 1.88
       at fast_hot (commit d5ff962). Met.
   * - E3
     - The direct-side cascode has 33 mV of Vds against 179 mV of Vdsat at vtune 0.9 V, slow_cold.
     - serious
     - Each tail mirror's cascodes now take their gate from a diode fed by a copy of their own
       reference current and a quarter of the other side's, so every tail output device keeps
       50 mV at every corner and trim (design notes, Headroom of the tail halves and mirror). The
       reference cascodes at fast_hot and the V-to-I's vtune input at slow_cold cannot, with a
       diode reference on the mirror gate.
     - ``make device-voltages`` (schematic, commit 094a9b9): the direct halves' cascodes keep 74 mV
       at slow_cold and more elsewhere; the reference cascodes read -34 to -85 mV at fast_hot and
       the vtune input -76 mV at slow_cold. Open in ``signoff/pending``.
   * - E4
     - The noise bench leaves out the tuning path's FM noise, about -98 dBc/Hz at 1 MHz.
     - serious for the stretch row
     - The noise bench prints ``pn_tank_dbc``, ``pn_fm_dbc`` and their sum ``pn_1mhz_dbc``.
     - Row ``phase_noise`` (stretch): -97.6 dBc/Hz at slow_cold, -98.8 at tt (clean-clone
       rehearsal of commit 1245afc). The FM term misses the -110 dBc/Hz aim; open in
       ``signoff/pending``.
   * - E5
     - The trim codes for use are not stated, and the rows were never run at their ends.
     - moderate
     - Trim code 4 is the only code for use: code 3 leaves a loop gain of 1.78 at slow_cold and code
       5 leaves no power margin (README, Pins).
     - ``loop_gain --at trim_code=3,4,5`` at three corners (commit d5ff962). The tune bench was not
       run at other codes, since code 4 is both ends.
   * - E11
     - The device rating was quoted from a test table.
     - minor
     - The model cards' 1.6 V is quoted, and trim 7 and ff at -40 C are added to the device-voltage
       run.
     - ``make device-voltages`` (design notes, Device voltages).
   * - E13
     - Delay-based tuning and start-up gain pull against each other.
     - serious
     - A pair bench budgets the range by mechanism; the sizing sweep is recorded with the gain.
     - ``make pair-budget``: the delay and the transformer path together give 2.39 to 3.04%, the
       bias-dependent capacitances nothing. The fine range rows stay open with three recorded
       attempts (design notes, Fine range out of reach).
   * - E14
     - A direct pair widened for gain breaks the Kvco ratio.
     - serious
     - The start-up gain at the low end comes from a current floor in the direct pair, not from its
       width. The floor left the Kvco ratio at 3.31 (tt), 4.50 (slow_cold) and 2.75 (fast_hot), so
       the V-to-I's balance moved further above vref (R1 three times R2 now; design notes, Kvco
       ratio on the RF pairs, and The fine range at the crossings).
     - Rows ``kvco_ratio`` and ``loop_gain`` (state in the README's results).
   * - E15
     - A 0.4 mW V-to-I cannot meet the FM-noise budget.
     - serious for the stretch row
     - Not mended: the V-to-I and the tail mirror are unchanged in ratio (1:20).
     - The noise bench's FM term; open in ``signoff/pending``.
   * - E16
     - The range is measured at code 8 whatever the corner.
     - moderate
     - The tune and core benches take their code from one table a corner, the codes that the band
       search picks (7 at slow_cold, 8 at tt and 9 at fast_hot then; 8, 8 and 9 with the direct
       pair's lead; 8, 9 and 9 with R1 at 6 um), and print it as ``bank_code``.
     - Project rows ``tune_code_searched_tt``, ``_slow_cold`` and ``_fast_hot`` (bandsel's
       ``code_final`` equal to the table's code at each corner).

The fine range from both pairs
------------------------------

A fourth reading, of the RF core that met every row but the fine range, worked the cases below with
check runs on its extracted core, and then the plan with a phase lead in the direct pair. Figures
are from the drawn core with the direct pair's sources split (extracted, capacitance only, pairs on
the kit's RF model, commit f098b0b) unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 26 35

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and state
   * - F1
     - Only the feedback pair's lag moves the loop phase, so 4% needs tan(phi) to change by 0.69 in
       that pair alone at a cost of cos^2(phi) of its conductance: 1.97% at fast_hot at a loop gain
       of 1.83.
     - blocks the range rows
     - The direct pair's sources are split with a MIM pair between them (capacitive degeneration),
       fed by two matched tail halves, and sized with the feedback pair in one sweep on the drawn
       core (design notes, The direct pair's lead on the drawn core).
     - Rows ``core_fine_range``, ``tuning_range`` and ``tuning_range_mismatch``: 4.33% at tt,
       4.53% at slow_cold and 4.49% at fast_hot on the core bench. The pair bench's ``no_lead``
       variant gives the lead's share (``make pair-budget``, not yet run on this core).
   * - F2
     - Start-up is least when hot: 1.57 at ss, 1.08 V, 85 C on the earlier core, and no CI corner is
       hot and slow.
     - serious
     - The loop-gain rows run at every corner and every crossing of -40 and 85 C with 1.08 and
       1.32 V. Three attempts at the hot crossings are recorded (design notes, Start-up when hot).
     - Rows ``loop_gain`` and ``loop_gain_modes``: 1.83 at tt, 1.85 at slow_cold and 1.81 at
       fast_hot, one mode everywhere; five crossings at 85 C miss 1.8 (1.59 at ss and 1.08 V).
       Open in ``signoff/pending``.
   * - F3
     - Ideal chokes hid the tail halves' output capacitance, which limits the lead.
     - blocks the range rows
     - The sweep ran on the drawn core with the real halves (16/0.13 um cascodes). Halves at 8 um
       gave 0.15% more range for 0.05 less loop gain and less headroom, and were not kept.
     - The sweep's table in the design notes, and the range rows.
   * - F4
     - The Kvco ratio read 2.30 on the tune bench and 1.25 from four 100 mV steps.
     - misleads
     - Ratios are compared on the tune bench or the fine sweep only.
     - Row ``kvco_ratio``: 1.29 at tt on the tune bench (commit f098b0b).
   * - F5
     - The lead grows with gm, so the range follows the trim code.
     - costs margin
     - Trim code 4 stays the only code for use (README, Pins), so both ends of the allowed codes
       are code 4, which every range row runs.
     - Rows ``tuning_range`` and ``core_fine_range`` at trim 4.
   * - F6
     - A fault aimed at a failing row catches nothing.
     - misleads
     - The degeneration-cap fault was planted once ``core_fine_range`` was met.
     - Faults ``degeneration_cap_tenfold`` (2.99% at tt, 2.77% at fast_hot on a copy) and
       ``transformer_dot_reversed`` (1.25% at tt), both on ``core_fine_range``.
   * - F7
     - The plan's tail current and power were the first core's (4.0 mA, 4.8 mW).
     - misleads
     - The budgets are restated from the landed operating point (about 6 mA of tail at trim 4).
     - Row ``power``: 9.56 mW at tt (commit ea2388d).
   * - F8
     - No sign-off corner crosses 1.32 V with -40 C, or fast devices with wcs passives. There the
       range read 3.51%.
     - blocks the range rows
     - R1 of the V-to-I at 6 um steers more tail.
     - Row ``crossing_fine_range``: 4.04% at least.
   * - F9
     - A start at 85 C was timed at the first rise of an overshoot that dies out, and en low was
       said to turn every current off.
     - misleads
     - The figure is withdrawn and both texts corrected.
     - Datasheet (Pins, Results), design notes (Device voltages).
   * - F10
     - The Results tables named a run made before R1 of the V-to-I went to 6 um.
     - misleads
     - Both tables, the Kvco sentence and the plots are restated from a run of the present circuit.
     - README and datasheet (Results).

Recorded block runs
-------------------

Each table comes from ``signoff sim benches/blocks/blocks.toml BENCH --corner tt,slow_cold,fast_hot``
on the schematic (``make blocks`` runs them all).

V-to-I sweep (R1), bench ``v2i_dc``, outputs loaded by one tail-source input unit each, on the
present V-to-I (R1 6 um, R2 2 um, with the direct and feedback floors). in_a is the vtune side,
which feeds the direct pair.

.. list-table::
   :header-rows: 1

   * - Corner
     - in_a / in_b at 0.4 V (uA)
     - at 0.65 V
     - at 0.9 V
     - Sum, worst deviation from 0.65 V
     - Sink drain at 0.4 V
   * - tt
     - 85.9 / 210.8
     - 149.0 / 159.1
     - 228.2 / 95.5
     - 5.1%
     - 0.226 V
   * - slow_cold
     - 72.1 / 185.2
     - 128.7 / 139.2
     - 200.7 / 82.1
     - 5.6%
     - 0.149 V
   * - fast_hot
     - 96.9 / 230.5
     - 164.8 / 173.6
     - 247.8 / 105.1
     - 4.3%
     - 0.305 V

Frequency and effective capacitance against the split (R2, R4), bench ``split_sweep``: the core with
its buffer load, tail inputs fed by bench currents summing to 200 uA (4.0 mA of tail at trim 4), bank
code 8. The effective capacitance is taken from the frequency and the 0.59 nH primary.

.. list-table::
   :header-rows: 1

   * - Feedback input of 200 uA
     - tt: f (GHz), C a side (fF)
     - slow_cold
     - fast_hot
   * - 10 uA
     - 5.159, 1613
     - 5.197, 1590
     - 5.109, 1645
   * - 50 uA
     - 5.017, 1705
     - 5.051, 1683
     - 4.967, 1740
   * - 100 uA
     - 4.912, 1779
     - 4.955, 1749
     - 4.866, 1813
   * - 150 uA
     - 4.804, 1860
     - 4.861, 1817
     - 4.759, 1896
   * - 190 uA
     - 4.645, 1990
     - 4.710, 1935
     - 4.633, 2000

Each pair's small-signal capacitance a side against its own tail current, bench ``pair_cap`` (sources
AC-grounded, tank nodes held at 0 V DC), at 0.2 mA and 3.8 mA: feedback pair 553 to 674 fF at tt, 558
to 663 fF at slow_cold, 552 to 690 fF at fast_hot; direct pair 103 to 114, 102 to 112 and 104 to
117 fF. The direct pair's change is 9% of the feedback pair's at tt.

Capacitance a side on the tank at code 0 (R3, R13), against the budget of 1.51 pF:

.. list-table::
   :header-rows: 1

   * - Block
     - Budget (fF)
     - tt (fF)
     - Run
   * - Both pairs, 2 mA each
     - 900
     - 770
     - ``pair_cap``
   * - Coarse bank, switches off
     - 200
     - 189 (197 at slow_cold)
     - ``bank_cap``
   * - Fixed centring MIM
     - 
     - 117
     - ``bank_cap``
   * - Output buffer input
     - 100
     - 94 (97 at fast_hot)
     - ``buffer_ac``
   * - Wiring, estimated
     - 100
     - 100
     - ``spice/vco_core.spice``

The bank's LSB adds 43.3 fF a side at tt (38.3 to 48.3 over the corners), its on-state Q is at least
45, and its MSB plate settles to within e^-5 in 52.6 ns at slow_cold.
