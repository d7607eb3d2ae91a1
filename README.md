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
                           tail_feedback       tail_direct
                                 |                  |
                      Ls (secondary, lumped)        |
                                 |                  |
                          [gm_feedback]       [gm_direct]
                                 \                  /
                          tank_p / tank_n (Ld to ground, lumped)
                                 |       |
               bank[3:0] -> [coarse_bank]  [out_buffer] -> out_p / out_n
                                 ^
   clk_ref, count_clk, target -> [band_select] -> hold_mid, cal_busy, cal_done
```

The vtune side of the V-to-I feeds the direct pair, so frequency rises with vtune (positive Kvco).

## Results

Every row of the whole macro below is from `.ci/run` on a clean clone of commit COMMIT (the same
decks that `signoff run signoff/kaogmtank.toml` judges), with the drawn core extracted
(capacitance only, its parallel fingers merged) and the V-to-I and the buffer as schematics with
estimated wire loads. The worst corner is given, with the others in brackets. Power is judged at
typical, as the specification asks.

| row | limit | figure | corners | bench |
|---|---|---|---|---|
| function_tt: frequency error after the band search | at most 1% | 0.073% | tt | bandsel |
| freq_error | at most 1% | 0.364% at fast_hot (tt 0.073%, slow_cold 0.257%) | all | bandsel |
| tuning_range at bank code 8 | at least 4% | 4.60% at fast_hot (tt 6.03%, slow_cold 8.05%) | all | tune |
| kvco_ratio over the central 80% | at most 2.5 | 1.88 at slow_cold (tt 1.76, fast_hot 1.48) | all | tune |
| swing, least over the control range | at least 400 mVpp | 925 mVpp at slow_cold (tt 1103, fast_hot 1260) | all | tune |
| tuning_range_mismatch, 8 samples | at least 4% | SAMPLE_RANGE | tt | tune |
| kvco_ratio_mismatch, 8 samples | at most 2.5 | SAMPLE_RATIO | tt | tune |
| v2i_loop_stability, phase margin | at least 45 deg | LOOP_PM | all | loop |
| startup, enable to 90% of final amplitude | at most 50 ns | 23.1 ns | slow_cold | startup |
| power, buffer included | at most 10 mW | 8.21 mW | tt | power |
| phase_noise, Leeson estimate (stretch) | -105 dBc/Hz | -114.3 dBc/Hz at slow_cold (tt -114.5, fast_hot -114.7) | all | noise |
| fom_t from the estimate (stretch) | none | -171.7 dBc/Hz at fast_hot (tt -174.9, slow_cold -178.3) | all | noise |
| kvco_sign, slopes of the wrong sign | 0 | 0 | all | tune |
| tune_settled, drift within a tune point | at most 0.05% | 0.0024% at slow_cold (tt 0.0017%, fast_hot 0.0008%) | all | tune |
| count_known_answer, first window against f x window | at most 1 count | 0.34 at tt (slow_cold 0.19, fast_hot 0.08) | all | bandsel |
| core_fine_range, drawn core extracted | at least 4% | CORE_RANGE | all | core |

Code 8 sits at 4.904 GHz at mid-control at tt (4.913 at slow_cold, 4.882 at fast_hot), from the same
tune runs. The phase noise is an estimate: ngspice has no periodic noise analysis and its devices
are silent in transient, so the noise bench takes the noise factor from `.noise` at the operating
point, the loaded tank Q from an `.ac` run with the pairs off, and the signal power from a
transient, and applies Leeson's formula. The model, logic and flow rows are not built yet;
`signoff/pending` lists them with the other open items, among them the off bank switches'
gate-to-plate voltage (1.66 V at fast_hot, schematic).

## Drawn core

The core (both pairs, the tail source and the coarse bank) is one KLayout cell, `vco_core`, drawn by
`layout/vco_core.py` from the kit's PCells. The bank's unit counts and sizes come from the same table
as its schematic (`xschem/gen/coarse_bank_sizes.tsv`), so a change there reaches both views.

![vco_core layout](doc/vco_core_layout.png)

The floor plan, from the top edge down:
- TopMetal1 ports at the top edge: src_p, tank_p, tank_n, src_n, and tail_feedback beside src_p.
- The two pairs in one row on the symmetry axis. The direct pair sits in the middle (dummy, A B B A,
  dummy) in its own well on tail_direct, and each half of the feedback pair sits on either side of
  it (B A and a dummy outside), in wells on tail_feedback. The tank buses run above the row on
  TopMetal1, and every drain and gate line climbs to its own bus.
- The coarse bank, one row per bit with the MSB lowest. Each bit has its tank_p units left of the
  axis and its tank_n units right of it, with the switch, the plate-bias inverter and the plate
  resistors on the axis. The fixed centring cap sits in the LSB row.
- The tail source at the bottom, near vdd: 48 mirror units and two dummies in one row, feedback and
  direct units alternating, with the trim units inside the row and the cascodes in a second row.
  The enable and trim switches and the cascode bias sit at the right end.

| check or figure | result | run |
|---|---|---|
| DRC, kit deck, one thread | 0 errors | `signoff run signoff/kaogmtank_core.toml --only drc,lvs,pex` |
| LVS against build/spice/vco_core.spice | match | same run |
| extraction (capacitance only) | done, 3114 fF of wiring in all | same run, and `signoff extract signoff/kaogmtank_core.toml vco_core` |
| area (bounding box) | 118,424 um2 (598 x 198 um) | same run |
| tank_p wiring, all capacitors on the node | 102 fF: 30 to vss, 22 to tank_n, 15 to src_p, the rest to tail, source and plate nets | extracted netlist |
| tank_n wiring, all capacitors on the node | 114 fF: 37 to vss, 22 to tank_p, 15 to src_n, the rest as tank_p | extracted netlist |
| src_p, src_n wiring | 37 fF each | extracted netlist |
| tail_feedback, tail_direct wiring | 373 fF and 352 fF | extracted netlist |

The tank sides differ because the centring cap's bottom plate (tank_n) is carried across the bank
on Metal4. Note that the 22 fF between the tank nodes counts twice for a differential swing, so those two
terms alone load each side with about 30 + 2 x 22 = 74 fF, against the 100 fF of the old estimate,
and the couplings to the source nets, which swing too, come on top. The
tail nets are far above the old 30 fF estimate: a third of each is the drain-to-source coupling of
the cascode units' own fingers, and most of the rest is the 520 um of bus along the row.

We size routes for current by the process specification's metal table: 2 mA/um on Metal2 to
Metal5, 15 mA/um on TopMetal1 and 0.4 mA a via (1.4 mA a TopVia1). The tail risers are 3.2 um of
Metal5 each and their buses 3 um of Metal4, for 5.1 mA, and the tank trunks are 2.4 um of
TopMetal1, for 11 mA rms.

The layout departs from the plan in three places:
- The tail source sits below the bank, not above the pairs. The ports must share one edge with
  the pairs, and the pairs sit between the ports and the bank, so the only free side was the far
  one. The tail risers run up the axis on Metal5.
- Substrate ties are strips at the foot of each bank row, under the divider and under the control
  switches, not rings. Every part of every N+ active outside a well lies within 20 um of one, and
  the kit deck's LU.b finds no error.
- The tank nets are mirror images except for the bus heights (tank_p runs below tank_n over the
  pairs) and the centring cap.

## Sign-off

The project needs `signoff` (installed on the machine image), which judges every row of the
specification over the corners and mismatch. Only a last line of SIGNOFF PASS is signed off. Today the
verdict is SIGNOFF OPEN: every item that fails is listed, with its reason, in `signoff/pending`, which
`.ci/run` prints. That list also holds every part of the specification that is not built yet.

## Commands

| command | what it does |
|---|---|
| `make typical` | builds the netlists and the RTL, then runs the whole circuit at the typical corner (band search with band_select in the loop, the tune staircase and supply power) and prints its figures |
| `make test` | runs the tests of the measurement scripts; this is what `.ci/run` calls |
| `make signoff` | `signoff run signoff/kaogmtank.toml`, every bench at every corner |
| `make blocks` | the block characterisation runs behind the design review, at tt, slow_cold and fast_hot |
| `make layout` | draws the core (build/layout/vco_core.gds) and writes its LVS schematic (build/spice/vco_core.spice) |
| `make plot` | redraws doc/vco_core_layout.png from the GDS with layout/plot.py |

`make typical CORNER=slow_cold` runs the same benches at another corner.

## Pins

| pin | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ibias | in | 50 uA into the pin |
| en | in | high to run; low turns every current off |
| vtune | in | control, 0.4 to 0.9 V; frequency rises with vtune |
| vref | in | the synthesizer's mid-scale, 0.65 V; the V-to-I is centred on it |
| trim[2:0] | in | tail current 3.2 mA (code 0) to 4.6 mA (code 7), 4.0 mA at code 4 |
| out_p, out_n | out | buffered differential output, for 100 fF a side |
| clk_ref, rst_n, cal_start, mid_ready, count_clk, target[11:0], window[1:0] | in | band search; see below |
| bank_manual[3:0], manual | in | bank override for test |
| cal_busy, cal_done, hold_mid | out | search state; the synthesizer holds vtune at vref while hold_mid is high |

The band search starts on a rising cal_start. It raises hold_mid and waits for mid_ready, which the
synthesizer asserts once vtune has settled at vref and count_clk runs. Each trial code then settles for
8 clk_ref cycles and is counted over 16 << window cycles (the long window, twice that, is used for the
final choice between c and c+1). target is the count expected over the long window. Windows shorter
than 128 cycles are for test only.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | the six leaf schematics; four are typed out by the scripts in xschem/gen/ |
| spice/ | the core and top levels and the lumped transformer |
| rtl/ | band_select.sv |
| benches/ | one ngspice deck per locked bench, and block characterisation decks in benches/blocks/ |
| meas/ | Tcl measurement scripts |
| tests/ | tests of the measurement scripts; inputs written here are in tests/cases/ |
| signoff/ | the configuration, the project copy of the locked limits, and the pending list |
| layout/ | the KLayout script that draws the core, and the plot script |
| doc/ | design notes, the design review table and the layout plot |

## Simulation cost

ngspice runs single-threaded, at about 1 ms for each accepted time point of the whole circuit:

| bench | simulated | time points | CPU time | ms per point |
|---|---|---|---|---|
| tune, tt | 820 ns | 604,000 | 818 s | 1.36 (with 12 other runs on 8 cores) |
| tune, tt, 40 ns steps | 660 ns | 485,000 | 448 s | 0.93 (with 3 other runs) |
| bandsel, tt | 1.8 us | 1,274,000 | 1355 s | 1.06 |

The band-search deck sets `xtrtol=7`: any XSPICE device makes ngspice drop trtol to 1 for the whole
deck, which gave 3.3 million points for 2.1 us.

The whole of `.ci/run` on a clean clone took about 29 minutes on 8 cores (its spec check 1590 s, with
the 14 tune runs, three band searches, three noise runs, start-up and power packed in parallel),
against the 30-minute aim and the 120-minute limit. On a 2-core machine it would take about three
times as long.
