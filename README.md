# kaogmtank

kaogmtank is a varactorless LC VCO hard macro at 4.9 GHz on IHP SG13G2, for the synthesizer of a
2.4 GHz Wi-Fi and Bluetooth transceiver whose divide-by-two makes the quadrature LO. Its tank holds no
varactor. Fine tuning moves tail current between two cross-coupled sg13_lv PMOS pairs that share the
tank: one returns through the secondary of the tank transformer and one is direct, and the split sets
the loop phase and the pairs' capacitance, and so the frequency. A 4-bit MIM bank sets the band, and a
band-select state machine in SystemVerilog finds its code by counting the VCO against a reference.

## Block diagram

```
            vdd
             |
  ibias -> [v2i_pair: bias, en, replica loop] ---------+
             |        [v2i_sink]                        |
  vtune -> [v2i] --in_a,in_b--> [tail_source] <- trim[2:0]
  vref  ->   NMOS pair,          two cascoded PMOS mirrors
             degenerated         |                  |
                           tail_feedback   direct_p, direct_n
                                 |                  |
                      Ls (secondary, lumped)        |
                                 |                  |
                          [gm_feedback]       [gm_direct] sources split by a MIM pair
                                 \                  /
                          tank_p / tank_n (Ld to ground, lumped)
                                 |       |
               bank[3:0] -> [coarse_bank]  [out_buffer] -> out_p / out_n
                                 ^
   clk_ref, count_clk, target -> [band_select] -> hold_mid, cal_busy, cal_done
```

The vtune side of the V-to-I feeds the direct pair, so frequency rises with vtune (positive Kvco).

## Results

Every figure below is from the clean-clone run of `.ci/run` on commit 4335e0a, on eight cores with
an empty HOME. The drawn core is extracted (capacitance only, its parallel fingers merged) and the
V-to-I and the buffer are schematics with estimated wire loads. The four pair devices and the
buffer's input pair use the kit's RF model (`sg13_lv_rf_pmos`, rfmode=1) in every bench; every other
device uses the kit's plain model. The tune and core benches run at the bank code that the band
search picks at each corner (8 at slow_cold, 9 at tt and fast_hot). The worst corner is given, with
the others in brackets. Power is judged at typical, as the specification asks. Rows marked open
are on `signoff/pending` with their reasons. The datasheet, [doc/datasheet.md](doc/datasheet.md),
holds the figures a synthesizer needs.

| row | limit | figure | corners | bench |
|---|---|---|---|---|
| function_tt: frequency error after the band search | at most 1% | 0.401% (code 9) | tt | bandsel |
| freq_error | at most 1% | 0.401% at tt, code 9 (slow_cold 0.204% at code 8, fast_hot 0.395% at code 9) | all | bandsel |
| tuning_range at the searched code | at least 4% | 4.78% at tt (slow_cold 5.10%, fast_hot 5.12%) | all | tune |
| kvco_ratio over the central 80% | at most 2.5 | 1.82 at slow_cold (tt 1.42, fast_hot 1.21) | all | tune |
| swing, least over the control range | at least 400 mVpp | 982 mVpp at slow_cold (tt 1108, fast_hot 1130) | all | tune |
| tuning_range_mismatch, 8 samples | at least 4% | 4.62% to 5.01% | tt | tune |
| kvco_ratio_mismatch, 8 samples | at most 2.5 | 1.39 to 1.46 | tt | tune |
| v2i_loop_stability, phase margin | at least 45 deg | 56.5 deg at tt (slow_cold 61.1, fast_hot 60.2); V-to-I and tail source as schematics | all | loop |
| startup, enable to 90% of final amplitude | at most 50 ns | 17.3 ns | slow_cold | startup |
| power, buffer included | at most 10 mW | 9.61 mW | tt | power |
| phase_noise, Leeson tank term and tuning-path FM term (stretch) | -105 dBc/Hz | -93.28 dBc/Hz at slow_cold (tank term -110.34, FM term -93.37; tt -93.97, fast_hot -93.95) | all | noise |
| fom_t from the estimate (stretch) | none | -151.47 dBc/Hz at fast_hot (tt -151.71, slow_cold -152.55) | all | noise |
| model_agreement, model against transistors at codes 0, 3, 8, 12, 15 | at most 1% | 0.172% at slow_cold (tt 0.107%, fast_hot 0.056%) | all | model |
| search_band_model, band search on the model, 4.800 to 4.967 GHz | at most 1% | 0.78% at slow_cold (tt 0.69%, fast_hot 0.50%) | all | model |
| logic_bench, logic_reset | 0, 0 | 0, 0 | once | logic |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, at least 0 | 0, 1.058 ns, 0.117 ns | once | flow |
| kvco_sign, slopes of the wrong sign | 0 | 0 | all | tune |
| tune_settled, drift within a tune point | at most 0.05% | 0.0038% (slow_cold) | all | tune |
| count_known_answer, first window against f x window | at most 1 count | 0.57 at tt (slow_cold 0.08, fast_hot 0.15) | all | bandsel |
| tune_code_searched_tt, _slow_cold, _fast_hot: the search's code against the table | 9, 8, 9 | 9, 8, 9 | one each | bandsel |
| core_fine_range, drawn core extracted | at least 4% | 4.78% at tt (slow_cold 5.10%, fast_hot 5.12%) | all | core |
| crossing_fine_range, drawn core extracted, at the code the search picks there | at least 4% | 4.04% at ff, wcs, 1.32 V, -40 C, code 7 (ff, wcs, 1.32 V, 85 C 4.45% at code 6; tt, 1.32 V, -40 C 4.35% at code 9, and with wcs passives 4.07% at code 7) | four crossings | core |
| loop_gain, start-up loop gain at vtune 0.4 and 0.9 V, every crossing of -40 and 85 C with 1.08 and 1.32 V | at least 1.8 | 1.59 at slow_cold, 85 C, 1.08 V; under 1.8 at five crossings, all at 85 C; 1.85 to 2.05 at -40 C; open | all | loop_gain |
| loop_gain_modes, growing modes from 3.5 to 7.5 GHz | exactly 1 | 1 at every crossing | all | loop_gain |

The fine range comes from both pairs. The feedback pair's channel lags, which pulls the frequency
down as the split moves current into it, and the direct pair's sources are split by a MIM pair, so
its current leads by arctan(gm/(omega C_s)) and pulls the frequency up as the split moves current
into it. The two changes of loop phase add, each at an angle small enough to keep most of its
pair's conductance. The caps, the two pairs and the centring cap were sized in one sweep on the
drawn core (design notes, The direct pair's lead on the drawn core). Start-up is least when hot:
the pairs lose about 13% of their conductance from -40 to 85 C at a fixed tail current, and the
loop gain is 1.59 to 1.81 at 85 C against 1.81 to 1.85 at the three corners (design notes,
Start-up when hot; the datasheet's Results say which run gives tt's 1.84). The loop gain with
wire resistance too (`make rc-run`) has not been run on the present circuit.

The oscillating benches integrate with the trapezoidal rule at a fixed 2.5 ps step, and the model's
runs with the same rule at a fixed 2 ps step. Against a gear reference at 0.5 ps, the trapezoidal runs read
every frequency 0.05% low and every Kvco step within 0.06%, where the former gear setting read the
steps up to 1.8% steep, and they take half the Newton iterations (design notes, Trapezoidal rule at
a fixed step), and the Kvco ratios read lower with it.

The phase noise is an estimate: ngspice has no periodic noise analysis and its devices are silent
in transient, so the noise bench takes the noise factor from `.noise` at the operating point, the
loaded tank Q from an `.ac` run with the pairs off, and the signal power from a transient, and
applies Leeson's formula. It adds in power the FM term of the tuning path: the noise of the V-to-I,
bias and tail source referred to vtune by `.noise`, through the largest local Kvco of short
transients (doc/design_notes.md, Tuning-path noise). The model is fitted at each corner from runs
of the whole circuit with the extracted core (doc/design_notes.md, The real-number model).
`signoff/pending` lists what is still open, each with its reason and figure.

## Drawn core

The core (both pairs, the tail source and the coarse bank) is one KLayout cell, `vco_core`, drawn by
`layout/vco_core.py` from the kit's PCells. The script reads the same size tables as the schematic
scripts: the bank's (`xschem/gen/coarse_bank_sizes.tsv`), the direct pair's with its degeneration
caps (`gm_direct_sizes.tsv`) and the tail source's (`tail_source_sizes.tsv`), so a change there
reaches both views and LVS stays clean. The feedback pair is one line in the script (`PAIRS`: W,
L, fingers and units per device) with the same values in `xschem/gm_feedback.sch`.

![vco_core layout](doc/vco_core_layout.png)

The floor plan, from the top edge down:
- TopMetal1 ports at the top edge: src_p, tank_p, tank_n, src_n, and tail_feedback beside src_p.
- The two pairs in one row on the symmetry axis, each device drawn as two units of the kit's
  rfpmos with 5 um fingers: feedback 140/0.26 um in two units of 14 fingers, direct 120/0.13 um in
  two units of 12. Every finger is contacted at both ends through the unit's gate ring, which is
  doubled on Metal2, and the unit's guard ring is its n-well tie. The direct pair sits in the
  middle, its device on tank_p left of the axis and the one on tank_n right of it, each in its own
  well tied to its own source (direct_p, direct_n). The two degeneration MIMs stand on the axis
  between those wells, one above the other, and each source reaches one top plate and one bottom
  plate over the same path. The feedback pair's units sit on either side (B A outwards), with
  their wells on tail_feedback. There are no dummies. The tank buses run above the row on
  TopMetal1, and the source buses, src_p and src_n, on Metal5 between the row and the tank buses.
- The coarse bank, one row per bit with the MSB lowest. Each bit has its tank_p units left of the
  axis and its tank_n units right of it, with the switch, the plate-bias inverter and the plate
  resistors on the axis. The fixed centring cap (6 um) sits in the LSB row.
- The tail source at the bottom, near vdd: the mirror units and two dummies in one row with the
  cascodes in a second row. Every direct column but the reference holds a unit of each direct half
  side by side, so the two halves of each group share a centroid. The halves feed their own buses,
  direct_p and direct_n, at equal spacing, and climb to the pairs on two Metal5 risers placed
  symmetrically about the axis. Each mirror has its own cascode gate lines (vca for the feedback
  side and vcb for the direct side, each with three trim copies). The enable switches, each side's
  cascode bias and the two trim switch sets sit in one row at the right end, the PMOS in the
  tail's well and the NMOS beyond it.

| check or figure | result | run |
|---|---|---|
| DRC, kit deck (`run_drc.py`, one thread, main and maximal rule sets, no density) | 0 errors | commit 53186cd |
| LVS against build/spice/vco_core.spice | match | `make layout`, commit 53186cd |
| own LU.b and wide-line spacing check | 0 violations of every rule | `make rule-check`, commit 53186cd |
| area (bounding box) | 127,200 um2 (635 x 200 um) | same GDS |
| wiring capacitance, all capacitors in the extraction | 4,380 fF | build/extracted/vco_core.spice, commit 53186cd |
| tank_p, tank_n, all capacitors on the node | 224 fF and 243 fF (50 between them, 36 and 50 to vss, 23 to 30 to each direct source) | same netlist |
| src_p, src_n | 63 fF and 68 fF | same netlist |
| direct_p, direct_n | 289 fF each: 63 between them, 41 to 46 to vss, 34 to their own half's mirror node | same netlist |
| tail_feedback | 437 fF | same netlist |

The netlist that every bench simulates is Magic's extraction with its parallel fingers merged
(`layout/merge_fingers.py`, built by `make layout`): Magic writes one device a finger, which the
merge turns into 75, and the unmerged netlist made each time point six times as costly. The merge
keeps every extracted capacitor. Every pair finger carries rfmode=1 in Magic's netlist, and the
merged pair devices keep it, with ng=28 (feedback) and ng=24 (direct).

The direct sources' wiring is part of the lead. Everything from a direct source to the
differential ground (twice the degeneration cap, the 63 fF between the two sources, the half's
output, the well and the wiring) sets how far the direct pair's current leads, so the extracted
289 fF a source is a design value, and the caps were sized on the drawn core (design notes, The
direct pair's lead on the drawn core). The tank sides differ because the centring cap's bottom
plate (tank_n) is carried across the bank on Metal4, and the coupling between the tank nodes counts
twice for a differential swing.

We size routes for current by the process specification's metal table: 2 mA/um on Metal2 to
Metal5, 15 mA/um on TopMetal1 and 0.4 mA a via (1.4 mA a TopVia1). The tank trunks are 2.4 um of
TopMetal1, for 11 mA rms. The tail is about 6.2 mA at trim 4, and each direct half carries at most
half of the direct side's share.

Current density is not the whole story at 4.9 GHz. The wire resistance of the earlier cores took
a sixth to most of the pairs' negative conductance (design notes, Resistance-extracted core), so
the core is also extracted with wire resistance by `make rc-extract` and judged by `make rc-run`
(loop gain, tune staircase and start-up at slow_cold). The resistance from each direct source to
its caps is 0.6 ohm and to its tail half 5.8 ohm (reduced RC netlist, commit 73ab839).

The layout departs from the plan in four places:
- The tail source sits below the bank, not above the pairs. The ports must share one edge with
  the pairs, and the pairs sit between the ports and the bank, so the only free side was the far
  one. The tail risers run up beside the axis on Metal5.
- Substrate ties are strips at the foot of each bank row and under the control switches, not rings. Every part of every N+ active outside a well lies within 20 um of one, and
  the kit deck's LU.b finds no error.
- The tank nets are mirror images except for the bus heights (tank_p runs below tank_n over the
  pairs) and the centring cap, and the tank still reaches the bank through trunks.
- The pairs have no dummies. The outer fingers of each unit face its own gate and guard rings.

## Sign-off

The project needs `signoff` (installed on the machine image), which judges every row of the
specification over the corners and mismatch. Only a last line of SIGNOFF PASS is signed off.
`.ci/run` runs it on the three configurations in `signoff/`, one after the other, and prints each one's log whole when it ends:
- `signoff/kaogmtank.toml` (kind models): every row of the whole macro, with the drawn core
  extracted, and two planted faults: the MSB given the LSB's unit count in the bank's size table
  (msb_units, caught by search_band_model, since the size table reaches the extracted core through
  a clean LVS), and the final comparison of the band search keeping the farther code
  (final_comparison, caught by logic_bench). In the run of commit a95e1ac every row was met and
  both faults were caught.
- `signoff/kaogmtank_core.toml` (kind analog): the drawn core alone, with zero DRC errors in the
  kit's deck, an LVS match, its extraction, the row core_fine_range, the project rows loop_gain
  (at least 1.8) and loop_gain_modes (exactly one mode with net negative conductance from 3.5 to
  7.5 GHz), each at every corner and at every crossing of -40 and 85 C with 1.08 and 1.32 V, and
  three planted faults in four entries: the transformer dot reversed and the degeneration caps
  given ten times their area in the direct pair's size table (both caught by core_fine_range), and
  substrate ties left out of part of the core (caught by drc and by our own LU.b check). In the
  same run its verdict was SIGNOFF OPEN: DRC, LVS, extraction, core_fine_range and loop_gain_modes
  passed and all four fault entries caught their fault, with loop_gain open at the 85 C crossings.
- `signoff/kaogmtank_crossings.toml` (kind models, no locked limits): the project row
  crossing_fine_range, the core bench's fine range (at least 4%) at the four crossings of the
  specification's ranges nearest that limit, none of which is a sign-off corner: ff devices with
  wcs passives at 1.32 V and -40 C and at 1.32 V and 85 C, and tt devices at 1.32 V and -40 C with
  typical and with wcs passives. Each crossing runs at the bank code that the band search picks
  there, given as a corner parameter (design notes, The fine range at the crossings).

The whole-macro configuration also holds project rows of its own: kvco_sign, tune_settled,
count_known_answer, and tune_code_searched_tt, _slow_cold and _fast_hot, which hold the band
search's final code at each corner to the code that the tune and core benches take from
`benches/bank_code.sp` (8 at slow_cold, 9 at tt and fast_hot).

`signoff/pending`, which `.ci/run` prints, lists what is not met or not done yet, each with its
reason: the loop gain at the 85 C crossings, the core with wire resistance at tt and fast_hot, the
headroom of the reference cascodes and of the V-to-I, and the tuning path's FM noise against its
aim. Nothing is signed off while they are open.

Our own script `layout/rule_check.py` measures the kit's rule LU.b and the wide-line spacing rules
on the built GDS (`make rule-check`, which `.ci/run` also runs) and prints a count for each; its
known-answer tests are in `make test`.

We take band_select through the stock OpenROAD flow with `flow/run.tcl` (`make flow`, and the bench
flow in `signoff/kaogmtank.toml`). The script runs the flow on one thread from synthesis to the
final routed database at the platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners, then
times the routed design in OpenSTA at each corner on its own, with the extracted parasitics and
the 5% derate of `flow/constraint.sdc`. It prints the detailed-route violations and the worst setup
and hold slack over both corners and both clocks. The clean-clone CI run above gave no
violations, 1.058 ns of setup slack (slow corner, count_clk) and 0.117 ns of hold slack (fast
corner, clk_ref), in about 3.4 CPU-minutes. The window counter is split into a 4-bit low part and an
8-bit high part with a registered carry, since the 14-bit counter closed at -0.40 ns before
placement at 340 MHz (doc/design_notes.md, Band-select logic).

## Commands

| command | what it does |
|---|---|
| `make` | builds the leaf netlists, the RTL, the core's GDS, its LVS schematic and the merged extracted netlist |
| `make test` | runs the tests of the measurement, model and layout scripts; this is what `.ci/run` calls |
| `make signoff` | `signoff run signoff/kaogmtank.toml`, every bench at every corner |
| `make typical` | the band search, the tune staircase and supply power at the typical corner, without mismatch samples (`CORNER=slow_cold` for another) |
| `make rule-check` | our own LU.b and wide-line spacing check on build/layout/vco_core.gds |
| `make plot` | redraws doc/vco_core_layout.png from the GDS |
| `make blocks` | the block characterisation runs behind the design review, at tt, slow_cold and fast_hot |
| `make crossings` | each block's shortest bench and the short whole-circuit benches at the crossings of the ranges |
| `make device-voltages` | peak device voltages on the tank, plate and tail nets, and the saturation margin of every bias device, at the three corners, at trim 7 and at ff -40 C; each corner's tables go to build/device_voltages/ |
| `make fine-sweep` | the 10 mV sweep of vtune at the three corners, extracted core |
| `make mismatch` | the tune bench over 30 fixed-seed mismatch samples at tt |
| `make pair-budget` | the fine range by mechanism (channel delay, transformer path, bias-dependent capacitances, the direct pair's lead), the pairs' capacitance and conductance and the loop gain at vtune 0.4 and 0.9 V, at the three corners, extracted core |
| `make rc-run` | the loop gain, the tune staircase and startup at slow_cold on the core extracted with wire resistance |
| `make logic PARAMS=FILE` | the logic bench and reset test on a model parameter file |
| `make flow` | the stock OpenROAD flow on band_select into build/flow |
| `python3 doc/plots.py RUNS doc` | redraws the datasheet's curves from a run folder of `signoff run` (needs matplotlib) |

`make crossings`, `device-voltages`, `fine-sweep`, `mismatch`, `pair-budget` and `rc-run` run outside
CI; their results are in doc/design_notes.md.

## Pins

| pin | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ibias | in | 50 uA into the pin |
| en | in | high to run; low stops the oscillator, but the plate-bias dividers of the clear bank bits and the V-to-I's follower still draw current from vdd |
| vtune | in | control, 0.4 to 0.9 V; frequency rises with vtune |
| vref | in | the synthesizer's mid-scale, 0.65 V; the V-to-I is centred on it |
| trim[2:0] | in | tail mirror ratio 16 (code 0) to 23 (code 7), 20 at code 4: about 4.9 to 7.1 mA of tail, 6.2 mA at code 4; use code 4 (below) |
| out_p, out_n | out | buffered differential output, for 100 fF a side |
| clk_ref, rst_n, cal_start, mid_ready, count_clk, target[11:0], window[1:0] | in | band search; see below |
| bank_manual[3:0], manual | in | bank override for test |
| cal_busy, cal_done, hold_mid | out | search state; the synthesizer holds vtune at vref while hold_mid is high |

Trim code 4 is the only code for use at present. The start-up loop gain on the extracted core is
1.76 to 1.80 at code 3 (under the 1.8 floor at every corner), 1.81 to 1.85 at code 4 and 1.87 to
1.90 at code 5 (`signoff sim signoff/kaogmtank_core.toml loop_gain --at trim_code=3,5` at each
corner's own temperature and supply, commit f098b0b). Supply power is about 9.6 mW at code 4, and
code 5 adds one mirror unit in 20 (about 0.3 mA by the ratio, not simulated), which leaves no
margin under 10 mW. The direct pair's lead grows with its current, so the fine range follows the
trim code too.

The band search starts on a rising cal_start. It raises hold_mid and waits for mid_ready, which the
synthesizer asserts once vtune has settled at vref and count_clk runs. Each trial code then settles for
8 clk_ref cycles and is counted over 16 << window cycles (the long window, twice that, is used for the
final choice between c and c+1). target is the count expected over the long window. Windows shorter
than 128 cycles are for test only.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | the seven leaf schematics; coarse_bank and tail_source are typed out by the scripts in xschem/gen/, which also hold the bank's size table |
| spice/ | the core, V-to-I and top levels and the lumped transformer |
| rtl/ | band_select.sv |
| model/ | the real-number model of the VCO, its fit and the band-search bench around it |
| flow/ | the stock OpenROAD flow script and its settings, and a check synthesis outside CI |
| benches/ | one ngspice deck per locked bench, and block characterisation decks in benches/blocks/ |
| meas/ | Tcl measurement scripts |
| tests/ | tests of the measurement and layout scripts; inputs written here are in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the three configurations, the project copies of the locked limits, and the pending list |
| layout/ | the KLayout script that draws the core, the finger merge, our own rule check and the plot script |
| doc/ | the datasheet with its plots and their script, design notes, the design review table and the layout plot |

## Simulation cost

ngspice runs single-threaded, and nearly all of CI's time is ngspice evaluating the kit's PSP
devices. The oscillating benches integrate with the trapezoidal rule at a fixed 2.5 ps step and the
model's runs with the same rule at 2 ps, which takes half the Newton iterations of the former gear
setting and reads every Kvco step closer to a fine reference (design notes, Trapezoidal rule at a
fixed step). The tune and band-search counts below are from the clean-clone rehearsal of commit
1245afc, and the model's from a scratch copy of its runs.

| bench | simulated | transient iterations a run | runs in CI |
|---|---|---|---|
| tune, extracted core, 28 ns steps from a 0.5 V start | 448 ns | 570,523 to 741,808 | 3 corners and 8 mismatch samples |
| bandsel, extracted core, 250 MHz reference, 32-cycle windows | 1.46 us | 1.83 to 2.36 million | 3 |
| model, nine 18 ns runs a corner (trapezoidal, 2 ps) | 162 ns | about 340,000 (msb_units fault at slow_cold) | 3, and 3 more for the msb_units fault |

CPU time of whole clean-clone runs of `.ci/run` (an empty HOME, nothing else running):

| commit | cores | user time | wall time | note |
|---|---|---|---|---|
| 93bdcec | 8 | 14,805 s (246.7 CPU-minutes) | 39 min | model on gear at 1.5 ps, configurations side by side |
| 2f37805 | 2 (held with taskset) | 12,110 s (201.8 CPU-minutes) | 1 h 47 min | model on the trapezoidal rule at 2 ps, configurations side by side |
| d25ed6a | 2 (held with taskset) | 10,647 s (177.4 CPU-minutes) | 1 h 36 min | configurations one after the other |
| a95e1ac | 8 | 11,983 s (199.7 CPU-minutes) | 36 min | the direct pair's lead, loop_gain at 12 crossings a corner, the degeneration-cap fault |

The run of commit a95e1ac, on this machine's eight cores, is within the bound of 200 CPU-minutes
by 0.3 and no more. Its rows and faults cost more than before: the loop-gain rows run at 12
crossings a corner (36 small-signal decks, a few seconds each), and the degeneration-cap fault
draws and extracts the core again and runs core_fine_range at three corners. It has not been held
to two cores, where each simulation has been seen to charge less CPU time than among eight
(below), so the next measured cost cut must come before any more rows.

Each simulation costs less CPU time on two cores than among eight: the tune runs took 371 to 505 s
in the 2-core run against 456 to 665 s in the 8-core one, for the same iterations. The two band
searches that ran while both configurations were busy (two simulations to a core) did not gain (1686
and 1968 s against 1772 and 1930 s), which is why the configurations now run one after the other.
Held to two cores, the run of commit d25ed6a is within the bound of 200 CPU-minutes by 22.6 and ends
in 1 h 36 min, inside the 120 minutes that CI has. On 8 cores each simulation charges more CPU time,
so the same run there would read higher (246.7 CPU-minutes for commit 93bdcec, the model then on
gear and the configurations side by side). The margin to the bound, 11%, is less than the third by
which one machine's speed has been seen to vary.

Shorter tune steps, a 3 ps step limit, looser solver tolerances and a 16-cycle band-search window
were measured and not kept: they moved the Kvco ratio, left the search too few counts or saved
little (design notes, sections "CI cost" and "User time, the model's step and the tune steps").
