# Design notes

Each failure met while building the first whole circuit, with its cause and fix. Figures are from the
schematic (kit models, estimated wire loads) unless a note says otherwise, and each names the run that
made it. Runs named `signoff sim ... BENCH --corner C` were made with the configuration of the same
commit range; runs named "exploration" used a scratch deck with ideal tail currents that is not kept.

## Core sizing from an ideal-tail exploration

Before any bias block existed, the two pairs were sized on a scratch deck with ideal tail currents
(4 mA in all) and the lumped transformer, sweeping the feedback pair's share from 0.2 to 3.8 mA.

- Feedback pair 100/0.3 um with direct pair 40/0.13 um gave only 3.1% of fine range at tt.
- A longer feedback pair (0.5 um) gave 7 to 9% but did not start with all current in it.
- Feedback pair 110/0.4 um gave 9.5% at tt, 7.2% at slow_cold and 10% at fast_hot, with at
  least 0.88 Vpp of differential swing, and was kept.
- Reversing the transformer's dot (k = -0.7) made the frequency rise with the feedback pair's current
  instead of falling. The dot convention is written in the transformer netlist.

## Frequency against the split is steepest at both ends

The plan shaped the V-to-I so that the feedback pair's share rose as the square of (vtune - 0.4 V),
because the pairs' small-signal capacitance rises steeply at low current (the pair_cap block bench:
feedback pair 553 fF a side at 0.2 mA, 636 fF at 1 mA, 674 fF at 3.8 mA, tt). In oscillation the
frequency instead fell fastest at both ends of the split (exploration, tt: 156, 82, 87 and 166 MHz per
mA over the four quarters of the split), since the direct pair starves at one end and the loop-phase
term of the transformer-feedback analysis grows at the other.

- Attempt 1: the shaped split of the first V-to-I (share near zero below 0.55 V). Whole-circuit tune
  bench at tt: Kvco ratio 21.8, with 59 MHz/V between 0.40 and 0.50 V.
- Fix: a symmetric NMOS pair with about 0.8 kOhm of degeneration a side, whose split is close to
  linear over 0.4 to 0.9 V and flattens slightly at the ends. Tune bench: Kvco ratio 1.99 at tt,
  1.97 at slow_cold and 1.76 at fast_hot, and at most 2.14 over 8 mismatch samples at tt.

## Kvco polarity

With the vtune side of the V-to-I feeding the feedback pair, frequency fell as vtune rose. A
charge-pump loop built for the usual positive gain would run to a rail. The vtune side (in_a) now
feeds the direct pair, so frequency rises with vtune, and the tune bench counts every neighbouring
pair of points whose slope is not positive (row kvco_sign).

## Start-up slower than 50 ns

The first bias blocks took over 100 ns to reach their final current at slow_cold, so the kick,
released at 90% of a supply current that was still rising, decayed in a tank without gain.

- Attempt 1: startup bench at slow_cold, the tank never started (2.4 mA at 100 ns against about
  6 mA final). The cascode bias of the tail mirrors was 50 kOhm driving about 6 pF of cascode gates,
  and the V-to-I's 1.4 mm sink gate line was slewed by a 10 uA follower.
- Attempt 2: cascode bias 12 kOhm, follower 40 uA: 59.8 ns.
- Attempt 3: cascode bias 3 kOhm with a 32/1 um diode: 54.2 ns.
- Attempt 4: the V-to-I's weak-inversion sink family at L = 1 um (720/1 um), four times less gate
  area: 47.1 ns, met.

A follower of 40 uA on the L = 2 um sink family broke the V-to-I's reference loop at slow_cold (19 uA
in place of 180 uA); the follower was then sized 4/2 um, which holds at every corner.

## Direct pair width, headroom against Kvco

With the direct pair at 30/0.2 um its common source sat at 0.94 V with vtune at 0.9 V at tt (probe
deck, mean over 30 ns), leaving the cascoded tail 0.26 V. After large vtune steps the tank also showed
a slow amplitude and frequency modulation (about 12 ns period, 0.9% of amplitude and 0.09% of
frequency, tune bench at tt) that decays over tens of nanoseconds. Wider direct pairs were tried to
give the tail more headroom (tune bench, three corners, 50 ns steps where noted):

- 60/0.2 um: source at 0.74 V at slow_cold with vtune at 0.9 V, but Kvco ratio 5.6 at tt and 8.2 at
  slow_cold, range 6.6% at tt.
- 40/0.13 um: Kvco ratio 8.5 at tt and 10.8 at slow_cold, range 6.8% at tt.
- 30/0.2 um, kept: Kvco ratio 1.99 at tt, 1.97 at slow_cold and 1.76 at fast_hot, range 8.4%,
  11.6% and 6.4%, swing at least 734 mVpp.

A wider direct pair drives a larger swing as its current rises, and its own capacitance rises with
it, which cancels the tuning at the top of the control range. The modulation after steps remains at
tt: the two halves of the 0.75 V point differ by 0.060% against the 0.05% of the settling check
(row tune_settled, pending). Its cause is not found yet.

## Bench failures

- The start-up deck's `reset` between its two runs reloaded the circuit and dropped the `alter` that
  releases the kick, so the kick never came. Without the `reset`, the second run began from a
  meaningless operating point (the printed initial solution had a source node at -6.5 V). The kick
  time is now a parameter moved by `alterparam` before the `reset`, which survives it, and the noise
  and split-sweep decks move vtune, en and the split the same way.
- In the noise deck a `.save` list left `.noise` with nothing to save, and vectors made in one plot
  were lost when the next analysis made its own. The deck keeps every vector and carries figures
  between analyses in variables.
- Any XSPICE device makes ngspice drop trtol from 7 to 1 for the whole deck. With the stand-in bias
  blocks the band-search bench took 3.3 million time points and 25 minutes for 2.1 us. The deck sets
  `xtrtol=7`, the value every other bench runs with.

## The V-to-I's replica loop rang after every vtune step

The replica loop (M8 into node top, follower M11, the sink gate line wb, replica M10 under the
cascode M9 back to top) had a high-impedance node at top with about 0.1 pF and a gain-bandwidth
near 1 GHz, against a wb pole near 7 MHz from 0.28 mS of follower on about 6 pF of L = 1 um sink
gates. It rang with a 12 ns period after each vtune step, which is what left tune_settled at 0.060%.
Capacitance at top alone cannot mend it: in weak inversion top then slews at n Ut times the
crossover, about 10 mV/ns, and start-up grows past 100 ns. Attempts, each on a scratch deck of the
V-to-I with the tail source as its load (enable at 5 ns, a 50 mV vtune step at 150 ns):

- Attempt 1, a cascoded diode-connected replica (wb = top, M9 kept): wb sits at only 0.13 to 0.36 V,
  so M9 has no headroom and wb climbs until M10 is in triode; 25 mA of tail current at tt.
- Attempt 2, a plain diode replica with a capacitive kick on wb at enable: no ringing and a fast rise,
  but the kick overshoots (a 14 to 19 mA surge decaying with the 10 ns time constant of the diode
  node), and with the replica's drain at its gate voltage rather than at the tail voltage the total
  tail current spread to 3.35 mA at slow_cold and 5.69 mA at fast_hot (4.44 mA at tt), against 3.47
  to 4.50 mA before. At fast_hot that raised the direct pair's peak Vds to 1.49 V.
- Attempt 3, kept: the cascoded replica of the first design, made stable by moving the wb pole
  above the crossover. The sink family is at L = 0.5 um (wb carries about 2 pF), the follower is
  50/0.5 um at 200 uA (its pole near 400 MHz), and top carries 0.22 pF to ground and 0.15 pF
  from the enable buffer, which sets the crossover near 100 MHz and lifts top at enable. At enable
  en_b also pulls the tail mirror's gate lines down through 1.4 pF each, short of their final drop
  at every corner. Loop bench (schematic): phase margin 60.8 degrees at tt, 64.1 at slow_cold and
  66.4 at fast_hot. Tail current 3.96 mA at tt, 3.43 at slow_cold, 4.49 at fast_hot (scratch
  deck). Tune bench at tt: the largest drift between the two halves of a point fell from 0.060% to
  0.0032%. Start-up bench at slow_cold: 28.7 ns, from 46.3 ns.

With the points settled, the tune bench at tt gave a Kvco ratio of 2.18 rather than 1.99: the
slope falls steadily from 1233 MHz/V at 0.45 V to 565 MHz/V at 0.85 V (schematic, plates at
0.72 vdd).

## The off bank switches saw 1.63 V

The off plates, biased at vdd, carried the tank swing through their MIMs, so each off switch saw
about 1.63 V from gate to plate at fast_hot. The thin-oxide devices are specified for the 1.2 V
supply (process specification, MOS parameters at 1.2 V; BVDSS at least 2.0 V), and we hold every
peak at or below the 1.32 V top of the supply range.

- Attempt 1: the bias inverters' pull-ups ran from a kit-resistor divider at about 0.7 vdd, then
  0.6 vdd. Block bench device_voltages at fast_hot, schematic, code 8, with the 0.6 vdd divider:
  off switches at most 1.09 V gate to plate. But block bench bank_cap then showed the MSB plate
  rising back, when its bit turns off, with a time constant of about 32 ns at fast_hot and more
  than 60 ns at slow_cold, against the 64 ns that the band search then settled each trial code: the
  pull-up PMOS has its source at 0.64 V at slow_cold and is barely on, and both plates charge
  through the divider's 8 kOhm.
- Attempt 2: the divider a quarter as long (2 kOhm out) with the pull-ups twice as wide and their
  well on the divider: still about 41 ns at slow_cold.
- Attempt 3 (kept): the inverter swings its bias node rail to rail again, and each plate has its
  own divider, a bias leg to the inverter and an equal ground leg to a bank tie strip, so an off
  plate sits at vdd/2 and an on plate at 0 V. With both legs 12 kOhm (0.5 by 23 um) the plate sees
  6 kOhm, and block bench bank_cap at tt gave an off-state Q of 33 at code 0 (58 with the plates at
  vdd). Both legs are now 24 kOhm (0.5 by 46 um), 12 kOhm seen from the plate as before: bank_cap
  (schematic) gives an off-state Q of 74, 66 and 59 at code 0 (slow_cold, tt, fast_hot; 65, 58
  and 51 before), the MSB plate settled to 5 time constants in 52.4, 46.0 and 40.9 ns (52.6, 45.7,
  40.2 before), and the off plate at 0.53, 0.59 and 0.65 V. The plate's lower reverse bias adds
  about 25 fF of off-state capacitance a side and takes about 25 fF off the bank's span (range_ff
  714, 638 and 563 fF against 738, 663 and 588). Each extra resistor is drawn beside its bias leg,
  so the core gained eight rppd and stayed at zero DRC errors with an LVS match. The divider draws
  25 uA from each off plate, 150 uA at code 8.
- The ground legs first landed on the bank rows' tie strips, whose Metal1 belongs to the tie
  PCells. The planted substrate-tie fault removes those strips, so in the clean-clone CI run of
  commit 57d0d12 the faulted core no longer passed LVS (port vss lacked 8 rppd ends) and the
  fault's build failed before drc could judge it. A Metal1 vss rail is now drawn along each row's
  foot under its strip; with the fault applied to a copy, LVS matches and drc and our own check
  each find 5 LU.b violations.
- Code 8 moved down by 0.25% with the extra off-state capacitance (tune bench at tt on the
  extracted core, 4.888 GHz with the 8.1 um centring MIM), so that MIM is now 7.9 um: 4.902 GHz.

## The extracted core was six times slower to simulate

Magic writes every finger as its own device, so the extracted core held 1,818 MOS instances
against about 60 in the schematic, and the power bench at tt took about 300 s in place of 48 s. The
simulated netlist is now Magic's with the parallel fingers merged (layout/merge_fingers.py):
fingers on the same nets with the same model and length become one device whose width, finger
count and junction areas and perimeters add, and every extracted capacitor is kept. The power
bench at tt on the extracted core gave 7.9656 mW unmerged and 7.9667 mW merged, in 75 s.

## Kvco steepest at the low end once the points settled

With the loop mended and the core extracted, Kvco fell steadily from the low end of the control
range to the top, steepest where the direct pair carries least current. The figures below are the
local slopes of five 10 mV point pairs (0.45/0.46 to 0.84/0.85 V) from a scratch deck that starts
the whole circuit afresh at each vtune and times cycles 100 to 170. The ratio is of these five
slopes only, so it is close to, not equal to, the tune bench's figure, which also takes the 40 to
50 mV steps between them.

- Present design at the start (symmetric 0.8 kOhm degeneration, 10 uA floors), extracted core:
  ratio 2.78 at tt, 2.47 at slow_cold and 2.20 at fast_hot.
- Neither the V-to-I nor the plate bias causes the bend. On the schematic core at slow_cold, the
  first V-to-I with today's bank gave 2.67, and the present design with the plates at vdd 3.12.
  The sink family back at L = 1 um gave 2.84 (3.08 at L = 0.5 um). Dropping the start-up kicks
  changed nothing.
- Attempt 1, R1 of the vtune side twice R2 (4 and 2 um long): the pair balances above vref, where
  the split then moves fastest. Schematic core: end-slope ratio 1.49 at tt, but the five slopes
  at slow_cold give 2.58, peaking at 0.55 V.
- Attempt 2, the same with a 30 uA floor on the direct side: extracted core, 1.68 at tt and
  1.84 at slow_cold, but only 3.96% of frequency from 0.45 to 0.85 V at tt, too little for the
  fast_hot range.
- Attempt 3, kept: R1 twice R2 with a 20 uA floor on the direct side. Extracted core: 1.95 at tt,
  2.13 at slow_cold and 1.58 at fast_hot, with 4.76%, 6.83% and 3.61% of frequency between 0.45
  and 0.85 V. The fast_hot range over the whole control range is about 4.5%.

The aim of 2.0 with 20% of margin is met at tt and fast_hot and missed at slow_cold. A larger
floor flattens Kvco further only by giving up the fine range at fast_hot, which has the least.

## Code 8 moved up on the extracted core

The schematic carried 100 fF of estimated wiring a side; the extracted tank carries 102 and 114 fF,
but the extracted devices drop the kit's pre-layout overlap capacitance, and code 8 sat at 5.02 GHz
at mid-control at tt (scratch deck, extracted core). The fixed centring MIM across the tank grew
from 6.2 to 8.1 um a side (59 to 101 fF across the tank, about 84 fF a side), which the size table
carries to the schematic and the layout alike.

## The searched code at each corner

With the pairs on the RF model, code 8's mid-control frequency spreads from 4.857 GHz at slow_cold
to 4.941 GHz at fast_hot (tune bench), about as wide as a bank step. The band search therefore
picks a different code at each corner: 7 at slow_cold (4.9385 GHz, freq_error 0.785%), 8 at tt
(4.902 GHz, 0.041%) and 9 at fast_hot (4.8987 GHz, 0.026%), from the band-search runs in CI cost
(Trapezoidal rule at a fixed step). Measured at code 8, the range at slow_cold and fast_hot would
belong to a centre that the synthesizer never uses there.

The tune and core benches now take their code from one table, `benches/bank_code.sp`, and print it
as `bank_code`. The table tells the three sign-off corners apart by their supplies (1.08, 1.20 and
1.32 V). A run at any other supply takes the entry of the nearest of the three, which need not be
the code that the search picks there. Three project rows, tune_code_searched_tt, _slow_cold and
_fast_hot, hold the band search's code_final to the table at each corner, so a change that moves
the band fails there and the table is updated with it.

At the searched codes (`signoff sim signoff/kaogmtank.toml tune --samples 0` and the core
configuration's core bench, extracted core, commit 1245afc):

| corner | code | range_pct | kvco_ratio | f_mid_ghz | swing_min_mvpp | core bench range_pct |
|---|---|---|---|---|---|---|
| slow_cold | 7 | 2.552 (2.571 at code 8) | 2.299 (2.164) | 4.9386 | 1093 | 2.557 |
| fast_hot | 9 | 1.966 (2.004) | 1.757 (1.778) | 4.8987 | 1233 | 1.966 |

At tt the code is 8 as before. At slow_cold the Kvco ratio is 0.14 higher at code 7 than at code 8,
still inside the specification's 2.5.

## Crossings of the specification's ranges

`make crossings` ran each block's shortest bench and the short whole-circuit benches once at four
crossings, on the schematic (the core level without wire loads, plates at vdd): slow_cold_high (ss,
1.32 V, -40 C, wcs passives), fast_hot_low (ff, 1.08 V, 85 C, bcs), slow_passives_fast (ss, 1.08 V,
-40 C, bcs) and fast_passives_slow (ff, 1.32 V, 85 C, wcs). No block stopped working and no row
was missed, so no crossing became a row.

| bench, figure | slow_cold_high | fast_hot_low | slow_passives_fast | fast_passives_slow |
|---|---|---|---|---|
| v2i_dc, sum deviation over the range | 9.9% | 6.6% | 10.6% | 6.7% |
| v2i_dc, sink drain at vtune 0.4 V | 0.168 V | 0.328 V | 0.185 V | 0.316 V |
| tail_dc, tail current at trim 0, 4, 7 (mA) | 3.23, 4.04, 4.64 | 3.23, 4.03, 4.64 | 3.20, 4.00, 4.60 | 3.28, 4.10, 4.72 |
| bank_cap, LSB step a side | 48.7 fF | 37.9 fF | 37.8 fF | 48.9 fF |
| bank_cap, MSB plate settling to e^-5 | 51.9 ns | 40.2 ns | 38.8 ns | 54.6 ns |
| bank_cap, Q at code 0 | 63.5 | 52.5 | 52.2 | 63.8 |
| buffer_ac, input capacitance a side | 94.2 fF | 94.9 fF | 91.1 fF | 97.9 fF |
| buffer_ac, output swing into 100 fF | 561 mVpp | 444 mVpp | 466 mVpp | 495 mVpp |
| pair_cap, feedback pair at 0.2 and 3.8 mA | 558, 663 fF | 552, 690 fF | 558, 663 fF | 552, 690 fF |
| loop, phase margin (v2i_loop_stability, at least 45) | 59.6 deg | 67.7 deg | 59.1 deg | 69.0 deg |
| startup, enable to 90% amplitude (at most 50 ns) | 18.4 ns | 21.3 ns | 27.1 ns | 7.5 ns |
| core, fine range at code 8 (at least 4%) | 5.61% | 5.76% | 6.65% | 5.38% |

The MSB plate's settling to five time constants stays under 64 ns at every crossing. The band
search now gives each trial code 32 ns, by which its frequency has settled (CI cost). The
pair_cap bench applies no supply or passive corner to the pairs, so its pairs of columns repeat.

## Device voltages

`make device-voltages` (block bench device_voltages, schematic, code 8, trim 4) prints the peak
|Vgs|, |Vgd| and |Vds| over the last 15 ns of a 40 ns run at vtune 0.4 and 0.9 V. These are the
peaks of steady oscillation. At fast_hot and at ff, 1.32 V, -40 C the first start after enable
takes the pairs' terminal voltages past the 1.6 V bound of the model cards for several
nanoseconds. With each off
plate on its own divider at vdd/2 (commit 238c0a5):

| device | tt | slow_cold | fast_hot |
|---|---|---|---|
| off bank switches, gate to plate | 0.90 V | 0.82 V | 0.97 V |
| on bank switch, gate to source (the supply) | 1.21 V | 1.09 V | 1.33 V |
| direct pair, Vgs and Vds (at vtune 0.9 V) | 1.33 V | 1.27 V | 1.34 V |
| feedback pair, Vgs | 1.06 V | 1.02 V | 1.08 V |
| direct pair and feedback pair, Vgd | 0.82 V | 0.75 V | 0.87 V |
| buffer input pair, largest of Vgs, Vgd, Vds | 0.89 V | 0.90 V | 0.88 V |
| trim cascodes on both tail nets, largest (the off t0 cascode's Vds) | 0.92 V | 0.79 V | 1.03 V |
| direct-side tail cascode, Vds, least | 0.063 V | 0.047 V | 0.100 V |

With the plates at vdd the off switches saw 1.52, 1.38 and 1.66 V. We aimed to keep every peak
at or under 1.32 V, the top of the supply range. Only the direct pair is over that aim, by 10 mV at
tt and 20 mV at fast_hot, at the top of the control range where it carries most of the tail
current and the swing is largest. The rating that holds is the kit's model cards, which bound
VGS, VGD, VGB, VDS, VDB and VSB of the lv devices at 1.6 V (`VGS_MAX` and the rest in
sg13g2_moslv_parm.lib). The 1.65 V quoted here before was the heading of a test table in the
process specification. The direct pair's 1.34 V is 0.26 V inside the model bound, so it is recorded
here and not listed as open. The direct-side tail cascode is near triode at vtune 0.9 V (47 mV of
Vds at slow_cold), which the tune rows include. The bench now also covers trim 7 and ff at -40 C,
and prints each bias device's saturation margin (Bias headroom, below).

## Bias headroom

The device-voltage bench (`make device-voltages`, block bench device_voltages, schematic, code 8)
now prints, for every tail, mirror and V-to-I device that carries bias current, the model's own
saturation margin at vtune 0.4 and 0.9 V. PSP gives it as the operating-point output `vsat` = Vds -
Vdsat (`vdss`), between the internal drain and source, and the deck saves it with `@n...[vsat]`
in the transient. `meas/headroom.tcl` prints its mean over the last 15 ns of the 40 ns run and its
least value there, and the least mean over all devices as `headroom_min_mv`, with the device
named. The devices are the tail source's reference, mirror and cascode units on both sides and
its cascode-bias diode, the V-to-I's bias mirror, replica loop, follower, floors and steering pair,
the sink family, and the buffer's reference, diode and tail. The enable and trim switches are left
out, since they are meant to sit in triode, and so is a trim unit whose bit is clear. The same
run prints the peak |Vgs|, |Vgd| and |Vds| of both pairs and the bank switches against the 1.6 V of
the model cards (`rating_peak_v`). Note that `reset` drops a `save` made in the control block, so
the deck saves the device outputs again after each `reset`.

The target runs at tt, slow_cold and fast_hot at trim 4, at slow_cold and fast_hot at trim 7
(corners slow_cold_trim7 and fast_hot_trim7), and at ff, 1.32 V, -40 C and bcs passives at trims
4 and 7 (fast_cold, fast_cold_trim7). Each corner's tables go to build/device_voltages/.

The circuit of commit f2c33ba (both pairs on the kit's RF model) does not oscillate
in any of the seven cases (the pairs' Vgd peaks at 0.2 nV), so these figures are from its static
operating point, schematic. The architecture asks for 50 mV
at every corner over the whole control range, and every case misses it:

| case | headroom_min_mv | device, vtune | entries under 50 mV | rating_peak_v |
|---|---|---|---|---|
| tt | -149.2 | tail_source/M14 (direct cascode), 0.9 V | 11 | 1.200 (on bank switch, gate to plate) |
| slow_cold | -146.8 | tail_source/M14, 0.9 V | 9 | 1.080 |
| fast_hot | -209.3 | tail_source/M12 (direct reference cascode), 0.4 V | 12 | 1.319 |
| slow_cold_trim7 | -163.8 | tail_source/M14, 0.9 V | 17 | 1.080 |
| fast_hot_trim7 | -209.3 | tail_source/M12, 0.4 V | 16 | 1.319 |
| fast_cold | -73.6 | tail_source/M12, 0.4 V | 4 | 1.320 |
| fast_cold_trim7 | -73.6 | tail_source/M12, 0.4 V | 6 | 1.320 |

An entry is one device at one end of control. The devices under 50 mV fall into five groups:
- The direct-side cascodes (M14, and the trim cascodes M16, M18 and M20 that are on) at vtune
  0.9 V, at every case: -149, -147 and -114 mV at tt, slow_cold and fast_hot, -164 mV at
  slow_cold_trim7 and -6.5 mV at fast_cold. Their mirror units (M13, M19) follow at slow_cold
  (-25 mV). This is E3 of the design review, still open: the direct pair's common source sits too
  close to vdd when it carries most of the tail current.
- The feedback-side cascodes and mirror units (M3, M4, M9, M10) at vtune 0.4 V: -17 and 43 mV at
  slow_cold, -40 and 39 mV at slow_cold_trim7, 2.6 mV (M4) at tt.
- The reference cascodes M2 and M12, on whichever side carries least current: M12 at vtune 0.4 V
  (-83 mV at tt, -209 mV at fast_hot, -74 mV at fast_cold) and M2 at 0.9 V (-44 mV at tt, -187 mV
  at fast_hot). The cascode bias vc is fixed, so at a low reference current the diode's Vsg falls
  below its own Vsd plus the cascode's Vdsat.
- The V-to-I's vtune input device M20 at vtune 0.9 V: 8.8 mV at tt and -72 mV at slow_cold.
- At fast_hot, the replica cascode M9 (-100 mV) and the follower's bias sink M12 (-98 mV) of
  v2i_pair at both ends of control, and M12 at 33 mV at tt.

The sink family has room (M19 at least 79 mV, slow_cold, vtune 0.4 V) and so has the buffer (at
least 128 mV). With no swing, the rating figure here is only the on bank switch's gate at vdd.

To see the margins in oscillation we ran the same bench on a scratch copy of commit f2c33ba with the
pairs back on the plain PSP model (gm_feedback and gm_direct as at commit 73e7743), schematic:

| case | headroom_min_mv (least instantaneous) | device, vtune | entries under 50 mV | rating_peak_v |
|---|---|---|---|---|
| tt | -129.5 (-131.5) | tail_source/M20, 0.9 V | 7 | 1.333, direct pair Vgs, 0.9 V |
| slow_cold | -120.8 (-125.0) | tail_source/M20, 0.9 V | 5 | 1.272, direct pair Vgs, 0.9 V |
| slow_cold_trim7 | -141.3 (-145.2) | tail_source/M20, 0.9 V | 9 | 1.341, direct pair Vgs, 0.9 V |
| fast_hot_trim7 | -209.3 (-214.5) | tail_source/M12, 0.4 V | 12 | 1.451, direct pair Vgs, 0.9 V |
| fast_cold_trim7 | -73.6 (-80.7) | tail_source/M12, 0.4 V | 6 | 1.495, direct pair Vgs, 0.9 V |

In oscillation the direct cascodes gain 3 to 26 mV, since the pair's common source rides lower,
and the least instantaneous margin is within 8 mV of the mean. The same groups fall under
50 mV. The direct pair's peak Vgs at fast_cold_trim7, 1.495 V, is the closest any pair or switch
voltage comes to the 1.6 V bound (105 mV inside it).

On the resized circuit (commit 55b3f5d: feedback pair 140/0.25 um, direct pair 60/0.13 um, about
6 mA of tail with a 76 uA direct floor; schematic, pairs on the RF model and oscillating), the same
target gives:

| case | headroom_min_mv | device, vtune | rating_peak_v |
|---|---|---|---|
| tt | -17.4 | v2i_pair/M20, 0.9 V | 1.208 |
| slow_cold | -87.5 | v2i_pair/M20, 0.9 V | 1.090 |
| fast_hot | -169.2 | tail_source/M2, 0.9 V | 1.327 |
| slow_cold_trim7 | -87.5 | v2i_pair/M20, 0.9 V | 1.144 |
| fast_hot_trim7 | -169.2 | tail_source/M2, 0.9 V | 1.327 |
| fast_cold | -17.2 | tail_source/M2, 0.9 V | 1.327 |
| fast_cold_trim7 | -17.2 | tail_source/M2, 0.9 V | 1.328 |

The direct pair at twice the width sits lower, so the direct-side cascodes at 0.9 V are no longer
the worst. What is left under 50 mV is the V-to-I's vtune input device at the top of control, the
reference cascodes M2 and M12 on whichever side carries least current, and at slow_cold the
feedback-side mirror and cascode units at 0.4 V (29 to 40 mV). The highest device voltage is 1.33 V,
inside the 1.6 V of the model cards. The item stays in `signoff/pending` (bias_headroom).

## A first cut at the tail source and V-to-I for headroom and FM noise

We tried a tail source and V-to-I for the headroom and FM-noise items on scratch copies of the
schematics of commit 0edea3f. They are not adopted: the drawn core still holds the 1:20 tail source,
so the cut needs the layout to follow before any extracted run, and it nearly doubles start-up at
slow_cold. The figures are from the schematic core (`signoff sim ... --schematic`, and the loop of
`make device-voltages`), before and after.
- The mirror runs 1:10 at trim 4 in place of 1:20, with units of 192/0.3 um (ng 32) in place of
  64/0.2 um to cut the reference units' flicker, and cascodes of 96/0.2 um.
- Each side biases its own cascodes from a divider of three rppd resistors on its own mirror gate
  (about 20 uA, switched off with en), with an upper tap for the reference cascode and a lower one
  for the output and trim cascodes. The fixed cascode bias, its diode and its enable inverter go.
- The V-to-I runs at twice its current with about half the degeneration (R1 3.75 times R2), so the
  split against vtune stays within 0.12 mA of the former one at tt. The vtune input M20 is half of
  M21's width, and the replica loop's follower has an rppd load in place of its sink.

| figure | before | after |
|---|---|---|
| headroom_min_mv, tt | -6.6 (v2i_pair/M20, 0.9 V) | 53.1 (tail_source/M12, 0.4 V) |
| headroom_min_mv, slow_cold | -78.9 (v2i_pair/M20, 0.9 V) | -11.5 (v2i_pair/M20, 0.9 V) |
| headroom_min_mv, fast_hot | -156.0 (tail_source/M12, 0.4 V) | -100.9 (tail_source/M12, 0.4 V) |
| headroom_min_mv, fast_cold | 5.3 | 36.1 |
| FM term at tt (v_n at the steepest point) | -91.9 dBc/Hz (55.1 nV/rtHz) | -96.3 dBc/Hz (32.3 nV/rtHz) |
| Kvco ratio and fine range, slow_cold | 1.96, 5.61% | 2.03, 5.97% |
| V-to-I loop phase margin, tt / slow_cold / fast_hot | 56.4 / 60.9 / 60.0 deg | 52.5 / 55.8 / 52.3 deg |
| power at tt | 9.49 mW | 9.63 mW |
| start-up at slow_cold | 24.3 ns | 45.6 ns |

The FM, power and start-up figures of the after column come from one step earlier (M20 a quarter
of M21, R1 at 6.5 um), which gave a Kvco ratio of 2.82 at slow_cold and so was widened.

What is left, from those runs:
- The reference cascodes M2 and M12 on the side with least current at fast_hot. A diode-connected
  reference holds its mirror unit and cascode in one Vsg, which at ff 85 C exceeds the two Vdsat by
  only 20 to 50 mV (static operating point), so no divider ratio helps. It needs an amplifier on the
  mirror gate, a second loop.
- M20 at vtune 0.9 V at slow_cold (-11.5 mV): its drain sits one Vsg of the direct mirror below vdd.
- The replica loop's M8 (34 mV, slow_cold) and M9 (-33 mV, fast_hot) want its top node at opposite
  ends as the thresholds move.
- Start-up: the cascode gates sit at vdd while off and settle through the divider when en rises.
- FM floor: 18 nV/rtHz of the tail-net difference that the noise bench reads is the pairs' own
  flicker noise, which alone gives -101.3 dBc/Hz at 673 MHz/V, so -110 dBc/Hz needs the pairs'
  share lower too, or a measure of the split that leaves them out.

Note also that the schematic core gives a fine range of 5.2 to 5.6% at tt and slow_cold in these
runs (tune bench, code 8), where the extracted core gives 2.19 to 2.55% at the searched codes. The
core configuration's benches on the schematic core of commit 4034539 (`signoff sim
signoff/kaogmtank_core.toml core --schematic`, and the same for loop_gain; searched codes for core,
code 8 for loop_gain) show the same trade as the pair bench, one step further along it:

| corner | core range_pct, schematic | extracted | loop_gain_min, schematic | extracted |
|---|---|---|---|---|
| tt | 5.15% | 2.19% | 1.39 | 1.84 |
| slow_cold | 5.65% | 2.56% | 1.42 | 1.83 |
| fast_hot | 4.44% | 1.97% | 1.38 | 1.87 |

The schematic meets the 4% with a loop gain under the 1.8 floor, and the drawn core keeps the gain
and loses the range. Where the schematic's estimated wiring and the extracted wiring differ enough
to move the pairs along that trade has not been traced yet.

## Headroom of the tail halves and mirror

With the direct tail in two halves (commit 8d7ff9a), `make device-voltages` (schematic, pairs on the
RF model and oscillating, code 8) left 2 to 14 tail-source entries under 50 mV of Vds - Vdsat in
every case but fast_cold, and the reference cascodes far out of saturation at fast_hot. The figures
under "before" are that circuit measured with the device list of commit 094a9b9, less the new bias
devices, so the direct halves' devices (M34 to M41) are included. An entry is one device at
one end of control, and a trim unit whose bit is clear is left out.

There were two causes:
- The cascode gates of both mirrors hung on one line, vc, from a 32/1 diode over a resistor to vss.
  Its current falls with the supply and rises with the fast resistor corner, so vc sat 0.786 V
  below vdd at slow_cold and 0.818 V at fast_hot, against 0.807 V at tt, the opposite of what the
  units need. At slow_cold the units at their highest current (M3 and M9 at vtune 0.4 V, the
  halves' M13, M19, M34 and M40 at 0.9 V) ran at their Vdsat, and at tt and the fast corners the
  reference cascode of the side carrying least current (M12 at 0.4 V, M2 at 0.9 V) left saturation.
  No single line serves both sides either: the halves' cascodes are denser than the feedback ones,
  so at slow_cold the direct side needs its gates lower than the feedback cascodes can take.
- Each reference is a diode over its unit and its cascode, so the two share one Vsg. That Vsg
  exceeds the two Vdsat by 160 to 180 mV at tt and about 310 mV at slow_cold, but only by 3 to 36 mV
  at fast_hot, where the units' Vsg falls to 0.36 to 0.43 V and PSP's Vdsat rises to 165 to 205 mV at
  85 C. No gate bias holds both at 50 mV there.

The fix is in the tail source's generator and its size table. Each mirror now has its own cascode
gate line (vca, vcb) from a short diode, 2.4/0.2 um for the feedback side and 1.8/0.2 um for the
direct side, fed through nmos mirrors with a quarter of its own reference current and a sixteenth
of the other side's. The gate then moves with its own current by 60 to 100 mV over the control
range, and with process and temperature as the units' Vsg does. The reference cascode shares its
side's line, so the reference unit sits at the output units' Vsd and the ratio holds. Each side's
trim cascodes have their own pass gates. The halves' cascodes keep their 16/0.13 um a half unit, so
the split sources see the same output capacitance. The bias draws 200 to 211 uA at tt in place of
the 123 uA of the old diode.

`make device-voltages`, schematic, least mean margin of the tail source, all devices of the macro
in brackets:

| case | before | after |
|---|---|---|
| tt | 6.9 mV, M12 at 0.4 V (-6.6, v2i_pair/M20 at 0.9 V) | 50.3 mV, M12 at 0.9 V (-4.7, v2i_pair/M20) |
| slow_cold | -6.8 mV, M19 at 0.9 V (-78.9, v2i_pair/M20) | 52.4 mV, M51 at 0.9 V (-76.3, v2i_pair/M20) |
| fast_hot | -155.9 mV, M12 at 0.4 V | -84.7 mV, M12 at 0.4 V (-107.7, v2i_pair/M12) |
| slow_cold_trim7 | -7.4 mV, M17 at 0.9 V (-78.9, v2i_pair/M20) | 52.4 mV, M51 at 0.9 V (-76.3, v2i_pair/M20) |
| fast_hot_trim7 | -155.9 mV, M12 at 0.4 V | -84.7 mV, M12 at 0.4 V (-107.7, v2i_pair/M12) |
| fast_cold | 5.2 mV, M12 at 0.4 V | 59.0 mV, M12 at 0.9 V |
| fast_cold_trim7 | 5.2 mV, M12 at 0.4 V | 59.0 mV, M12 at 0.9 V |

Tail-source entries under 50 mV fell from 2, 8, 4, 14, 4, 2 and 2 to 0, 0, 4, 0, 4, 0 and 0. The
halves' cascodes keep at least 139 mV at tt, 74 mV at slow_cold (trim 7, 82 mV at trim 4) and
212 mV at fast_hot, and the half units at least 54 mV. The core currents at trim 4 (transient
means of the same runs) moved by 0.5% or less, except that the direct side at slow_cold and 0.9 V
rose by 3.1% (3.27 to 3.37 mA), since its units left triode, and at fast_hot the direct side at
0.4 V and the feedback side at 0.9 V fell by 1.5% and 1.1%, where the reference cascode of the side
with least current is still below its Vdsat.

What is left under 50 mV, with its reason:
- The reference cascodes at fast_hot: M2 at -34 and -45 mV and M12 at -85 and -82 mV (vtune 0.4
  and 0.9 V), with the reference units M1 and M11 at 76 to 117 mV. The sum of a unit's and its
  cascode's margins is bounded as in the second cause, and the gate lines are set for the outputs. A
  reference whose input is not its mirror gate would lift the bound: the V-to-I's floor sink on a
  pin of its own that pulls on the mirror gate, with the steering pair's drain on the unit's drain.
  Lowering the direct gate line at fast_hot alone would trade M12 against the half units at
  slow_cold, which keep only 54 mV.
- v2i_pair/M20, the vtune input, at vtune 0.9 V: -76.3 mV at slow_cold and -4.7 mV at tt. Its
  drain is the direct mirror gate, 0.49 V above vss at 1.08 V and -40 C, while its source sits one
  Vgs below 0.9 V. On a scratch deck at slow_cold even a 10/0.5 um device stays at -19 mV, so it
  needs the same change of the reference input, not a new size. It is in triode there, so the
  direct current at the top of control is set by the supply.
- The V-to-I's bias devices, unchanged here: the follower's sink M12 (24.9 mV at tt, -107.7 mV at
  fast_hot), the replica cascode M9 (-69.9 mV at fast_hot) and the replica's current source M8
  (19.0 mV at slow_cold). On a scratch copy, M6 and M8 at four times their width took M8 to 92 mV
  and a 4.5/1 um rppd in place of M12 left the loop's phase margin at 66 to 68 degrees, but both
  moved the tail current by 3 to 7%, since the replica's current sets it, so they wait for a trim
  of the replica ratio.

Checks of the same circuit outside the device-voltage target, schematic, run by ngspice directly on
the project's decks (not by signoff): the power deck at tt gave 9.54 mW (9.44 mW before), the
start-up deck at slow_cold 20.8 ns (23.9 ns before), and the V-to-I loop deck, with this tail
source as its load, a phase margin of 56.4, 60.9 and 60.0 degrees at tt, slow_cold and fast_hot,
as before. The power row itself needs the extracted core, which is not built here and whose layout
script still draws the joined direct tail, so it gave no value.

The drawn core now carries the new bias (commit 53186cd). The feedback columns' cascode gates sit on
vca and its trim copies and every direct column's on vcb and its copies, eight lines under the
direct buses, which moved up by 4.8 um and still carry 289 fF each. The bias devices and both trim
switch sets extend the control row at the right end, which widens the core from 598 to 635 um. The
fingers of the two short bias diodes (1.2 and 0.9 um) are too short for a source and a drain strap,
so each strip has its own pad and the source pads meet below the active. With the substrate-tie
fault applied to a copy, our own check finds 15 LU.b violations (the control NMOS), and the kit
deck flags LU.b as well. The core bench on the extracted core gives a fine range of 4.28% at tt
(4.798 and 5.008 GHz at vtune 0.4 and 0.9 V), against 4.33% (4.800 and 5.013 GHz) at commit
f098b0b.

## Tuning-path noise

The noise bench (`benches/noise.sp`, whole circuit, CI configuration) now prints three terms at
1 MHz: `pn_tank_dbc`, the Leeson tank term computed as before; `pn_fm_dbc`, the FM term of the
tuning path; and `pn_1mhz_dbc`, their sum in power, which the phase_noise row judges and from which
`fomt_db` is computed. The FM term is L_FM = 10 log[(Kvco v_n)^2 / (2 df^2)] with df = 1 MHz
(`meas/leeson.tcl`, with known-answer tests in tests/leeson_tests.tcl).

v_n is the noise of the V-to-I, bias and tail source referred to vtune by `.noise` at 1 MHz, with
the vtune source as input and the difference of the two tail sides as output, on the sparse solver.
vtune moves the two tails apart, and each side's mirror noise reaches the difference, where a single
tail net would miss the other side's. Since the direct pair's sources were split by the
degeneration MIM, the direct side is the mean of direct_p and direct_n, formed by a noiseless
probe in the deck (v(direct_mean) - v(tail_feedback)). The mean follows the direct side's current,
which is what sets the split. The difference of the two halves would not do: the halves are
matched, so vtune moves them together and their difference carries almost none of the split. The
bench's pin resistors and the bias source's 10 MOhm are noiseless (`noisy=0`), since they stand for
the synthesizer and the reference: Rtune alone would add 4 nV/rtHz. The tank term did not move with them (noise factor
5.72257 against 5.72247, tt). The kit's poly resistors make noise in `.noise`: driven through a
noiseless 1 kOhm, an rppd of 1 by 4 um (1097.7 Ohm by DC) gave 3.8860 nV/rtHz referred to the
source, which is its 4kTR at 27 C to five digits, with no flicker term. In the bench the two
degeneration resistors give 6.1 nV/rtHz of the 27.7 at tt, summed in power.

Kvco comes from short transients in the same deck. Each starts from a 0.5 V differential swing and
is timed over cycles 25 to 75. Five points span 0.4 to 0.9 V, and the steepest secant between them
is halved four times, keeping the steeper half each time, so the last step is 7.8 mV. The largest
local Kvco is the steepest secant between neighbouring points, and v_n is taken at its centre.
- Attempt 1 placed a 10 mV pair at the vertex of a parabola through the steepest coarse secant and
  its neighbours. At slow_cold it landed at 0.598 V and read 1054 MHz/V, less than the 1068 MHz/V
  secant from 0.525 to 0.65 V, while a 10 mV sweep of the same short runs from 0.48 to 0.64 V
  peaked at 1184 MHz/V between 0.55 and 0.56 V (extracted core, plain-model pairs).
- The halving, kept, finds 1182 MHz/V between 0.548 and 0.556 V at slow_cold.
- Timed over cycles 100 to 150 in place of 25 to 75, a 10 mV slope at tt moved from 787.9 to 786.9
  MHz/V. The 0.9 V point had not quite settled by cycle 75, so the bench's range, which now comes
  from the same short runs, reads 6.04% against 6.08% settled and 6.10% from the former 40 ns runs.
  It only enters fomt_db, by 0.08 dB.

The circuit of commit f2c33ba does not oscillate (tank swing 1.3e-10 Vpp at mid-scale after 40 ns,
tt), so its noise run stops there with that reason and prints no figure. The figures below are
from the scratch copy with the pairs on the plain PSP model, with the extracted core (capacitance
only) and the V-to-I and buffer as schematics, `signoff sim signoff/kaogmtank.toml noise`:

| corner | largest local Kvco | v_n at its centre | FM term | tank term | sum | fomt_db |
|---|---|---|---|---|---|---|
| tt | 799.2 MHz/V, 0.548 to 0.556 V | 27.7 nV/rtHz | -96.11 | -114.53 | -96.05 dBc/Hz | -156.24 |
| slow_cold | 1182 MHz/V, 0.548 to 0.556 V | 26.5 nV/rtHz | -93.11 | -114.29 | -93.07 dBc/Hz | -156.93 |
| fast_hot | 553.3 MHz/V, 0.548 to 0.556 V | 28.2 nV/rtHz | -99.14 | -114.70 | -99.02 dBc/Hz | -155.87 |

The FM term misses the -110 dBc/Hz aim by 11 to 17 dB and dominates the sum, which misses the
stretch row's -105 dBc/Hz at every corner. Meeting -110 at 1182 MHz/V needs v_n under 3.8
nV/rtHz. At tt and 0.564 V the largest contributions, referred to vtune, are the flicker and
channel noise of the two reference mirror units (tail_source M11 and M1: 18.1 and 14.8 nV/rtHz of
27.5), then the direct floor's sink (5.5), the degeneration (4.9 and 3.6) and each device of the
direct pair (4.9, plain model). This is E4 and E15 of the design review, and the fix they name
(a V-to-I at about 1 mA with a mirror ratio of about 4) is circuit work outside these benches.

v_n alone does not need an oscillating tank. On the circuit of commit f2c33ba, from a scratch deck
holding only the bench's `.noise` run at 11 control voltages (extracted core, static operating
point), it is 27.4, 25.9 and 28.0 nV/rtHz at 0.6 V (tt, slow_cold, fast_hot), within 0.01 nV/rtHz
of the plain-model copy, since the pairs' model hardly enters at 1 MHz. It rises towards both ends
of control, where the steering pair's transconductance falls: 77 and 34 nV/rtHz at 0.4 and 0.9 V
at tt, 217 and 73 nV/rtHz at slow_cold.

The noise bench's cost at tt on the plain-model copy, ngspice alone on one thread, the two decks
run one after the other on the shared machine: 187.6 s of CPU time before (three 40 ns transients,
`.ac` and one `.noise`) and 275.8 s after (one 40 ns transient, nine short transients of about
16.7 ns, `.ac` and two `.noise` runs), so 88 s more, or 47%. An earlier run of the same deck before
took 169.6 s, so the machine's load moves these figures by about 10%. Scaled to the 76 s that the
bench took at most in the clean-clone CI run of commit 6257327, the three corners would add up to
about 1.8 CPU-minutes to a run that was inside its 200 CPU-minute bound by half a minute. Two cuts were
not taken: timing the tank term from the 0.65 V short run in place of its own 40 ns run would save
about 55 s a corner but raises the amplitude it reads by 1.5% (tank term 0.13 dB lower, tt), and
three coarse points with five halvings would save one short run but choose the first half from two
250 mV secants. On the circuit of commit f2c33ba the run stopped after its first transient, in 63 s.

On the resized circuit, whose tank oscillates (commit 55b3f5d, extracted core, pairs on the RF
model), the bench at tt gave pn_1mhz_dbc = -98.8 dBc/Hz and fomt_db = -151.0 dBc/Hz (`signoff sim
signoff/kaogmtank.toml noise --corner tt`); slow_cold and fast_hot were not run there.

## CI cost

A clean-clone run of `.ci/run` took 248 CPU-minutes before this round, past what a 2-core machine
ends in 120 minutes. Each cut below was measured against the figures it moves:

- KLU and trtol 8 in the tune bench: 12% fewer CPU seconds at tt, every point within 0.0105% of the
  others' common shift (-0.007%), Kvco ratio -0.006. trtol 9 and 10 moved the ratio by 0.030 and
  0.046, and a maximum step of 3 to 5 ps moved the low points by up to 0.62% and cost more, since it
  raised the rejected steps (tune bench at tt, first V-to-I).
- KLU and xtrtol 8 in the band search: 5% fewer, the same code, freq_error +0.004 points at tt.
- Tune steps of 36 ns in place of 50 ns, once the V-to-I's loop settled the points: re-timing the
  same extracted-core waveforms 30, 26 and 22 ns after each step moved the Kvco ratio by at most
  0.0045 and the range by at most 0.002 points (tt, fast_hot and one mismatch sample), so each point
  is timed over 12 ns after 24 ns.
- The band search ends at 1.77 us, 88 cycles after its final window opens; that window now opens
  70 ns after cal_done, once the bank has taken its final code and settled. It opened 5 ns after
  cal_done before, which read the last trial code and made slow_cold's error look 0.04 points
  smaller than it was (0.50% against 0.54% settled, first V-to-I).
- The extracted core is simulated with its fingers merged (above), without which every bench on
  the extracted core would cost about six times as much.

Once the model, the logic bench, the flow and two more faults came in (about 30 CPU-minutes), the
following were measured:
- Tune steps of 32 ns, each point timed over 12 ns after 20 ns: re-timing 36 ns runs of the
  extracted core moved the Kvco ratio by -0.0012, -0.0031 and -0.0037 and the range by at most
  0.0024 points (tt, slow_cold, fast_hot), and a real 32 ns run at tt gave 1.7449 against 1.7490.
  The deck costs 11% less. Kept.
- reltol 2e-4 in place of 1e-4 (tune bench at tt): 18% less CPU time, but the Kvco ratio moved
  from 1.745 to 1.715 and the range by 0.019 points. Not kept.
- A staircase of 12 points, without the 50 mV points between the 10 mV pairs: re-reading six runs
  of 16 points gave the same figures, but a real 12-point run, whose steps before the pairs are
  90 mV, gave 1.854 against 1.863 at slow_cold, with the steepest slope 2% higher, since the point
  after a larger step has not settled as far. Not kept.
- The model's transients start from a 0.5 V differential swing in place of a 1 mV seed and are
  timed over 6 to 18 ns in place of 12 to 24 ns: model bench at slow_cold, worst code 0.261%
  against 0.260% and band search 0.869% against 0.858%, 164 s against 206 s for 24 ns. The 1 mV seed
  left the run at code 8 and 0.4 V still growing at 12 ns (0.05% low). Kept.
- The band search raises mid_ready at 70 ns in place of 110 ns, with the synthesizer model's
  filter at 5 kOhm and 1 pF (eight time constants from cal_start, as before), so the run ends at
  1.73 us. Kept; the clean-clone run below judges it.

A clean-clone rehearsal of commit 957ab36 (42 ns tune steps, 1.8 us band search), with four other
simulations sharing the 8 cores, took 12,932 s of user time (215.5 CPU-minutes) and 47 minutes.
The final clean-clone run of commit 4bb831c (36 ns tune steps, 1.77 us band search), with nothing
else running, took 11,726 s of user time (195.4 CPU-minutes) and 34 minutes on 8 cores.

With the model, the logic bench, the flow and the two faults in, a clean-clone run of commit 57d0d12
took 10,994 s of user time (183.2 CPU-minutes) and 33 minutes; its core configuration stopped at the
substrate-tie faults' build (the plate dividers' ground legs hung on the tie strips, mended with a
vss rail). The clean-clone run of commit 7c8c41a, green on both configurations, took 12,324 s
(205.4 CPU-minutes) and 37 minutes, over the bound: every simulation ran about 10% longer than an
hour before (tune at tt 440 s against 420 s, band search at tt 1466 s against 1314 s), and a band
search at slow_cold right after it took 1558 s against 1318 s. Two more cuts were tried after it and
dropped: a shorter settle after the 10 mV steps of the staircase (14 ns in place of 20 ns) moved the
Kvco ratio by +0.010 to +0.025 on re-timed runs, and reltol 2e-4 in the band search took its time
points at slow_cold from 875,755 only to 867,844. The next cut to measure is the band search's
rejected time points (17% at fast_hot, 0.6% at slow_cold).

A third clean-clone run, of commit 3555e07 (two behaviour-preserving script changes after 7c8c41a),
took 14,628 s (243.8 CPU-minutes) and 44 minutes with the same benches, the machine slower again.
Its whole-macro configuration passed; the core configuration failed one fault entry, because the
two substrate-tie fault builds ran KLayout side by side and the kit's PCell library writes its
preprocessed modules to the temporary folder under fixed names (FileNotFoundError on
/tmp/via_stack_code_pre.py). Each KLayout build now has its own temporary folder (commit 852e730);
`signoff run signoff/kaogmtank_core.toml` on a fresh clone of that commit then passed, all three
faults caught. The whole of `.ci/run` was not run again on it.

The band search first ran its reference at 200 MHz in place of 125 MHz, with window 0, so that each
trial code settled for 8 cycles (40 ns) and the run ended at 1.14 us in place of 1.73 us. Run at
tt, slow_cold and fast_hot on the extracted core (scratch copy of the deck, commit e3eeafa), it
chose the same code at every corner and gave the same final frequency to 10 kHz, with a third fewer
time points (598,029 accepted at tt against 905,822). The clean-clone run of commit b25577a with it
was green on both configurations and took 10,834 s of user time (180.6 CPU-minutes) and 30 minutes
on 8 cores. But a 16-cycle window then holds only 392 counts and the final window 784, under the
600 and 1200 that the plan asks of the transistor bench so that the search's error budget holds
(0.26% a count). Not kept.

The band search now runs its reference at 250 MHz with window 1 (32 cycles), so a trial window
holds about 627 counts and the final comparison's 1254, as at 125 MHz with window 0, while each
trial code settles for 8 cycles (32 ns) and the drain waits are shorter. cal_done rises at
1370 ns in place of 1642 ns and the run ends at 1.46 us. Run at tt, slow_cold and fast_hot on the
extracted core (scratch copy of the deck, commit 63fcf19), it chose the same code at every corner
and gave the same final frequency to 100 kHz as the 200 MHz runs (freq_error 0.013, 0.244 and
0.489%), with count_known_answer at 0.28, 0.27 and 0.13 counts. The frequency over every trial
window was within 0.0002% of that code's settled frequency, timed from the waveforms, so the 32 ns
settle reads nothing early; the MSB plate's own settling to five time constants (52 ns at
slow_cold) is longer, but what the count sees is the frequency. The run took 766,350 accepted time
points at tt against 905,822 at 125 MHz.

The tune bench now starts from a 0.5 V differential swing in place of a 1 mV seed, so its first
point no longer holds the start-up and the staircase ends at 512 ns in place of 532 ns (3.4% fewer
accepted time points). Against the runs of commit b25577a (extracted core), the 0.4 V point moved
by +0.0002%, +0.007% and -0.001% at tt, slow_cold and fast_hot, the range by at most 0.007 points
and the Kvco ratio by -0.0019, +0.0024 and +0.0005. The first point's drift over its window is
0.004% at slow_cold against 0.0015% before, inside the 0.05% of tune_settled. Kept.

The clean-clone run of commit 6257327, with both cuts, was green on both configurations and took
11,503 s of user time (191.7 CPU-minutes) and 32 minutes on 8 cores, inside the bound. Its band
searches took 1104 to 1375 s each and its tune runs 411 to 478 s. The margin of 8 CPU-minutes is
smaller than the spread we have seen between runs of the same benches on this machine, so a slow
hour could still pass the bound.
A second clean-clone run, of commit e433fbe (netlist-script refactor, same netlists, GDS and
figures), took 11,967 s (199.5 CPU-minutes) and 32 minutes, inside the bound by half a minute.

### Loop-gain crossings and the degeneration-cap fault

The clean-clone run of commit a95e1ac took 11,983 s of user time (199.7 CPU-minutes) and 36 minutes
on eight cores, against 146 CPU-minutes on eight cores for commit 0159acd. The loop-gain rows at
every crossing, the degeneration-cap fault (a second layout build and three core runs) and the
model's wider small-signal sweep came in with it. A first clean-clone run of commit 6cb5bd8 took
11,202 s but stopped the msb_units fault early at fast_hot: the fit's sweep of 4.2 to 5.5 GHz found
no resonance at code 0 once the bank had lost the MSB's capacitance, so the fault gave no value
and was not caught. The sweep now runs from 3.9 to 6.5 GHz in the same 2.5 MHz steps, and the fault
reads 7.25% at fast_hot on a copy against 0.50% for the design. No cost cut was measured in this
round, and the margin to the bound is 0.3 CPU-minutes on eight cores.

### The crossing row and the core bench's start

The crossing row adds four core-bench runs. To pay for part of it, the core bench now starts each
run from a 0.5 V differential swing, as the tune bench does, and times cycles 70 to 120 of a 26 ns
run in place of cycles 100 to 150 of 34 ns from a 1 mV seed. On the extracted core with R1 at 6 um
(scratch copies of the deck at tt, slow_cold, fast_hot and at ff and tt with wcs passives, 1.32 V,
-40 C):

| start, cycles timed, length | range tt / slow_cold / fast_hot / ff wcs / tt wcs | accepted time points at the three corners |
|---|---|---|
| 1 mV, 100 to 150, 34 ns (before) | 4.8224 / 5.0985 / 5.1166 / 4.0389 / 4.0651% | 86,775 |
| 0.5 V, 150 to 200, 44 ns (reference) | 4.8198 / 5.0943 / 5.1148 / 4.0387 / 4.0646% | 114,354 |
| 0.5 V, 70 to 120, 26 ns (kept) | 4.8276 / 5.1041 / 5.1208 / 4.0412 / 4.0688% | 68,355 |
| 0.5 V, 60 to 110, 24 ns | 4.8328 / 5.1099 / 5.1250 / 4.0447 / 4.0729% | 63,249 |

The kept start reads 0.002 to 0.010 points above the settled reference, where the former read
0.000 to 0.004 above it, for 21% fewer time points. The four crossings of the row took 334 s of
user time in all with it (`signoff run signoff/kaogmtank_crossings.toml`, four runs side by side).

### The RF pairs

The pairs on the RF model cost more time points: the core bench at tt took 24,993 accepted points
on the RF model against 18,054 with the same sizes on the plain model (34 ns, KLU, trtol 8), and
about 1.9 to 2.0 ms a point either way with the machine otherwise idle. The tune staircase took
426,996 accepted points at fast_hot (512 ns, 1316 s with other runs sharing the machine), where
the first core's tune runs took 411 to 478 s each in CI. These cuts were measured:
- Tune steps of 28 ns, each point timed over 12 ns after 16 ns: re-timing the 32 ns runs of
  commit d5ff962 moved the Kvco ratio by -0.004 to -0.005 and the range by at most 0.0002 points
  (tt, slow_cold, fast_hot), and the largest drift within a window from 0.0002% to 0.0006%. Kept:
  12.5% fewer time points.
- trtol 12 in place of 8 (core bench at tt): 10.6% fewer accepted points, the 0.4 V frequency
  0.013% lower and the range 0.004 points higher. Not kept, since trtol 10 had moved the first
  core's Kvco ratio by 0.046 (above).
- chgtol of 1e-13 or 1e-12 in place of the default changed nothing.

### Trapezoidal rule at a fixed step

The oscillating transients (tune, band search, start-up, power, noise and the core bench) now use
the trapezoidal rule with reltol 1e-3 and a largest step of 2.5 ps,
which then sets nearly every step. Under gear with reltol 1e-4 and 2 ps, the truncation test chose
steps near 1 ps. Gear's numerical frequency error, about -(w h)^2 / 3, followed that step, and the
step followed the amplitude along the staircase, so the error bent the tuning curve. The
trapezoidal rule's error is -(w h)^2 / 12, -0.05% at 2.5 ps, and the same at every point.

First 84 ns of the tune staircase (0.40, 0.45 and 0.46 V), extracted core at tt, scratch copies of
the tune deck of commit 0edea3f, several runs sharing the machine:

| integration | transient iterations | f at 0.40 V | step 0.40 to 0.45 V | step 0.45 to 0.46 V |
|---|---|---|---|---|
| gear, reltol 1e-4, 0.5 ps (reference) | 505,833 | 4.840817 GHz | 10.730 MHz | 2.541 MHz |
| gear, reltol 1e-4, 2 ps (before) | 218,925 | 4.837517 GHz | 10.893 MHz | 2.586 MHz |
| gear, reltol 1e-3, 2 ps | 130,148 | 4.834562 GHz | 10.800 MHz | 2.559 MHz |
| gear, reltol 1e-3, 1.5 ps | 168,760 | 4.837482 GHz | 10.731 MHz | 2.541 MHz |
| trapezoidal, reltol 1e-4, 2 ps | 176,710 | 4.839910 GHz | 10.776 MHz | 2.554 MHz |
| trapezoidal, reltol 1e-3, 2 ps | 128,525 | 4.839582 GHz | 10.728 MHz | 2.542 MHz |
| trapezoidal, reltol 1e-3, 2.5 ps (kept) | 106,594 | 4.838657 GHz | 10.724 MHz | 2.542 MHz |
| trapezoidal, reltol 1e-3, 3 ps | 96,177 | 4.837585 GHz | 10.786 MHz | 2.548 MHz |

The trapezoidal runs fall by -(w h)^2 / 12 from the reference as the step grows (0.92 MHz from 2 to
2.5 ps against 0.86 predicted), and at 2.5 ps their steps match the reference to 0.06%, where the
former setting read 1.5% and 1.8% steep. At 3 ps a step reads 0.5% steep. Gear at reltol 1e-3 and
4 ps read 6.5% steep. abstol, vntol and chgtol changed the iterations by under 1%.

The whole tune bench with this change alone (code 8 at every corner, before the bank-code table
below), `signoff sim signoff/kaogmtank.toml tune --samples 0`, against the runs of commit f5b8f81
(gear) in brackets, with six to nine simulations sharing the 8 cores:

| corner | range_pct | kvco_ratio | f_mid_ghz | swing_min_mvpp | transient iterations | ngspice time |
|---|---|---|---|---|---|---|
| tt | 2.186 (2.216) | 1.948 (2.025) | 4.9020 (4.9019) | 1190 (1189) | 631,567 (1,445,598) | 491 s (1146 s) |
| slow_cold | 2.571 (2.595) | 2.164 (2.187) | 4.8565 (4.8572) | 1075 (1074) | 720,343 (1,782,628) | 541 s (1448 s) |
| fast_hot | 2.004 (2.043) | 1.778 (1.786) | 4.9411 (4.9401) | 1231 (1229) | 569,767 (1,177,841) | 458 s (914 s) |

The same deck at tt with a 1.5 ps limit gave a range of 2.177% and a Kvco ratio of 1.945 (scratch
copy, 896,293 iterations), so the 2.5 ps figures are within 0.01 points and 0.004 of a finer step.
The Kvco ratio at tt fell by 0.077 from the gear runs, which is the former setting's own error. The
band search with the same change (`signoff sim signoff/kaogmtank.toml bandsel`) took 1.83 to 2.36
million iterations (1374 to 1765 s with the machine loaded), and chose code 8 at tt (freq_error
0.041%), 7 at slow_cold (0.785%) and 9 at fast_hot (0.026%). Start-up at slow_cold read 17.5 ns,
power at tt 9.51 mW (9.63 mW before), the noise estimate at tt -98.83 dBc/Hz, and the model at
slow_cold 0.077% and 0.775% (search), as before.

The clean-clone rehearsal of `.ci/run` on commit 1245afc (trapezoidal benches, searched codes) took
12,842 s of user time (214.0 CPU-minutes) and 40 minutes on 8 cores, with a resistance-extracted
tune run and two other simulations sharing the machine. Its tune runs took 570,523 to 741,808
transient iterations each and its band searches 1.83 to 2.36 million, 13.25 million together. A 10 ns
scratch run of the tune deck took 0.65 ms an iteration with the machine half loaded, and at about
that rate those fourteen runs are about three quarters of the whole (an estimate). It failed one fault entry: in the
msb_units fault's model runs at slow_cold the trapezoidal rule stopped on a too-small step 0.2 ns
after the start (node bank0). Copies of those nine runs (scratch decks) passed with the trapezoidal
rule at a 2 ps step, and, cut to their first nanosecond, at reltol 1e-4, with trtol 1, and with gear
at reltol 1e-3 and 1.5 ps. They failed again with xmu 0.45, and in eight of nine runs at reltol 2e-3
and 3 ps. The 2.5 ps step failed where 2 ps passed, which leaves little room, so the model now runs
gear at reltol 1e-3 and 1.5 ps, which passed all nine runs of the fault at slow_cold (432,867
iterations). Its fit and checks moved little: model_agreement 0.079% at slow_cold against 0.077%,
and search_band_model 0.80% against 0.78% (`signoff sim signoff/kaogmtank.toml model`, commit
d429872).

The clean-clone rehearsal of commit 507316d, with the model on gear, was green on both
configurations (both faults of the whole macro caught) and took 14,970 s of user time (249.5
CPU-minutes) and 46 minutes, with two other simulations sharing the machine. Every figure but the
model's was the same as in the rehearsal of commit 1245afc. A rehearsal of commit 93bdcec (the same
circuit and benches) with nothing else running took 14,805 s (246.7 CPU-minutes) and 39 minutes, so
the sharing cost little. The bound of 200 CPU-minutes is missed and stays on `signoff/pending`.

Two more cuts were measured on copies of the rehearsal's tune decks and not kept:
- Tune steps of 25 ns, each point timed over 11 ns after 14 ns: 10.7% fewer iterations and the same
  figures at tt (range 2.1858%, Kvco ratio 1.9483), but the Kvco ratio at slow_cold rose from 2.300
  to 2.352 with the points less settled.
- A 3 ps step limit at reltol 1e-3 with those steps: the truncation test then sets some of the steps,
  and the Kvco ratio at tt read 1.892 against 1.948. At reltol 2e-3 the step stays at the limit
  (84 ns scratch run: every Kvco step within 0.05% of the 0.5 ps reference, 16% fewer iterations),
  but the model's runs then stopped on a too-small step in eight of nine runs.

### User time, the model's step and the tune steps

**User time and how many runs share the machine.** The same 20 ns copy of the tune deck
(extracted core, tt, 26,444 iterations) took 16.6 s of ngspice time with two other runs on the
8 cores, and 19.8 to 27.9 s for each of five copies started together with three other runs
(eight at once). The tt tune run of the rehearsal of commit 93bdcec took 585.7 s for 631,630
iterations; a run of the same deck (`signoff sim ... tune --corner tt`, build/runs/t_base) took
448.5 s for the same iterations with up to seven other runs on the machine. What a 2-core machine
charges was then measured with the whole of `.ci/run` held to two cores (Rehearsals held to two
cores, below).

**Solver settings.** On the first 84 ns of the tune deck (extracted core, tt, trapezoidal rule at
2.5 ps; scratch copies), reltol 2e-3 took 104,254 iterations against 106,930 and trtol 20 took
106,061: about three Newton iterations a time point whatever the tolerance, so neither was kept.
The frequency at 0.40 V and the first two steps moved by under 0.0005%.

**The model on the trapezoidal rule at 2 ps.** The nine runs of the msb_units fault at slow_cold,
where the trapezoidal rule at 2.5 ps had stopped, took 339,721 iterations at 2 ps against 432,867
under gear at 1.5 ps (scratch copies of the fault's model deck from the rehearsal of commit
1245afc; the circuit has not changed since), and every run completed. Their frequencies read 0.030 to 0.053% higher than gear's, as the two rules'
step errors predict (-(w h)^2/12 = -0.032% at 2 ps against about -(w h)^2/3 = -0.071% at 1.5 ps).
Kept: the model runs on the trapezoidal rule at 2 ps. The 2.5 ps step stopped in one run of that fault in a
rehearsal, and 2 ps passed it, so the margin is one step size; a run that stops shows as a failed
model check, never as a pass.

**The tuning port and the tune steps.** After a vtune step the frequency settles in two parts
(scratch decks of the tune bench, extracted core, build/explore/port):
- The tail mirror's gate lines: 0.40 to 0.45 V at tt, the frequency within 11 ppm of its final
  value 16 ns after the step, with a time constant of about 2.7 ns, set by the direct-side
  reference's small current on about 2.5 pF of mirror gates and the V-to-I's 1.4 pF start-up kick
  on each line.
- A slower part at the top of control at slow_cold: after 0.80 to 0.84 V the frequency overshoots
  by about 25 ppm (0.12 MHz, 2% of the step) 10 ns after the step, and comes within the 5 ppm
  scatter of 2 ns windows some 15 ns later. The off MSB plates (code 7) shift by 20 to 40 mV with
  the step, and their 1 ns means still move by a few mV 20 ns later, so the plate bias (about
  12 kOhm on each plate) is the likely cause. It was not changed, since a stiffer bias loads the
  tank, and the start-up loop gain at slow_cold has under 2% to spare (1.83 against 1.8).

Two changes to the first part were measured:
- Without the start-up kicks (CKA and CKB of v2i_pair removed): the first part's time constant
  fell to about 1.7 ns, with the same frequencies (4.838565 against 4.838572 GHz at 0.40 V), and
  start-up at slow_cold rose from 17.5 ns to 23.7 ns (23.0 ns with kicks of 15 um).
- The V-to-I's current doubled (every device but the bias input diode and the enable switches twice
  as wide, its resistors half, the kicks kept) with two reference units a side in the tail mirror
  (1:10): about 1.4 ns, but 0.61 mA more supply current at the operating point, which would take
  the power at tt over 10 mW.

The tune bench without the kicks, at step lengths T (each point timed over its last 12 ns), against
T = 40 ns as the settled reference (scratch decks from build/runs/nk28):

| T | Kvco ratio tt | slow_cold | fast_hot | range slow_cold |
|---|---|---|---|---|
| 40 ns | 1.9491 | 2.3026 | 1.7544 | 2.5520% |
| 28 ns | 1.9473 | 2.3010 | 1.7571 | 2.5520% |
| 26 ns | | 2.3222 | | 2.5516% |
| 24 ns | 1.9497 | 2.3275 | 1.7545 | 2.5517% |
| 22 ns | 1.9509 | 2.3339 | 1.7526 | 2.5516% |
| 20 ns | 1.9472 | 2.3442 | 1.7446 | 2.5516% |

The slower part sets the step at slow_cold: below 28 ns the ratio there reads 0.9 to 1.8% high,
with or without the kicks. So the tune steps stay at 28 ns, and the kicks stay, since without them
the tune bench gains nothing and start-up is slower.

**Rehearsals held to two cores.** The clean-clone rehearsal of commit 2f37805 ran the whole of
`.ci/run` held to two cores with taskset (an empty HOME, nothing else running, the two
configurations still side by side). It was green on both configurations, with every figure as in
the rehearsal of commit 507316d but the model's (model_agreement 0.077% and search_band_model
0.76% at slow_cold), and took 12,110 s of user time (201.8 CPU-minutes) and 1 h 47 min. Its tune
runs took 371 to 505 s against 456 to 665 s in the 8-core rehearsal of commit 93bdcec, for the same
iterations. The band searches at tt and slow_cold, which started while the core configuration was
running too (four simulations on two cores), took 1686 and 1968 s against 1772 and 1930 s, and the
one at fast_hot, started later, 1315 s against 1639 s. So the configurations now run one after the
other (commit d25ed6a). The rehearsal of commit d25ed6a, held to two cores the same way, was green on both configurations
with the same figures and took 10,647 s of user time (177.4 CPU-minutes) and 1 h 36 min; its band
searches took 1265, 1418 and 1069 s at tt, slow_cold and fast_hot, and its tune runs 365 s at tt.

## Margins on the extracted core

We aimed for 20% of margin at the worst corner (start-up 40 ns, Kvco ratio 2.0, frequency error
0.8%). The clean-clone CI run of commit 6257327, on the extracted core (capacitance only) with the
widened tank wiring, gives start-up 23.0 ns at slow_cold, a Kvco ratio of at most 1.89 (slow_cold;
1.84 over the 8 mismatch samples) and a frequency error of at most 0.489% (fast_hot; 0.411% before
the wiring changed, since the centring was set at tt). The fine range, which has no margin aim, is
4.62% at fast_hot against 4%, and 5.38% at worst over the 8 mismatch samples. The model's band
search, which covers every channel rather than 4.9 GHz alone, has less room: 0.856% at slow_cold
against 1%, set by the step between codes 7 and 8. None of this holds with wire resistance
(Resistance-extracted core).

## Mismatch beyond CI

`make mismatch` ran the tune bench over 30 fixed-seed mismatch samples at tt (signoff sim with
--samples 30, extracted core, commit a4f1d8e with 32 ns steps and 16 points, 206 CPU-minutes on 4
cores):

| figure | mean | standard deviation | worst | limit |
|---|---|---|---|---|
| fine tuning range | 6.03% | 0.39 points | 5.20% (sample 27) | at least 4% |
| Kvco ratio | 1.759 | 0.055 | 1.851 (sample 28) | at most 2.5 |
| least swing | | 44 mVpp | 1023 mVpp | at least 400 mVpp |

No sample had a slope of the wrong sign, and the nominal run gave 6.07% and 1.745. The worst range
is 3.3 standard deviations above 4%, and the worst ratio 12 below 2.5.

## Resistance-extracted core

Magic's netlist with wire resistance (`layout/extract_rc.toml`, 14,349 resistors) keeps every
finger of every device apart, 1,866 devices against the 52 that the merged capacitance-only netlist
simulates, and two earlier runs on it did not end in an hour. `layout/reduce_rc.py` now ties the
fingers of each merged device together at each terminal (drain and source by net, gate and well
apart), keeps every other resistor and capacitor, folds plain series pairs and merges the fingers:
52 devices, 4,170 resistors and 1,706 capacitors. What it drops is the resistance inside a device
from one finger's contact to the next. Small-signal runs of the unreduced netlist show that this
is optimistic by about 0.2 mS of tank conductance (below), so the reduced figures are a best case.

The first run on it (make rc-run, slow_cold, layout of commit e3eeafa) showed that the core does not
oscillate once wire resistance is in:
- tune: no output cycles in the first point's window (the post stops on "fewer than 50 cycles");
- startup: the tank held 1.3 mV 5 ns after the 1 mV kick, under the 10 mV that shows growth;
- core: 0.24 and 6.2 mVpp at vtune 0.4 and 0.9 V. The bench printed a range of 1.24% all the same,
  because a ringing tank still crosses zero, so `benches/core.sp` now prints range_pct only when
  both runs swing at least 0.4 Vpp.

An `.ac` run with a current source across the tank, at the operating point, gives the tank's net
conductance where its reactance crosses zero (negative means the pairs win). At slow_cold it was
-1.11 and -1.30 mS at vtune 0.4 and 0.9 V with capacitance only, +0.40 and +0.10 mS on the reduced
RC netlist and +0.59 and +0.30 mS on the unreduced one, so the wiring takes about 1.4 mS, more
than the whole margin. Shorting groups of resistors (x0.01) and summing the dissipation of every
resistor from a single-frequency `.ac` run placed the loss on the tank nets (61%: the pairs' gate
lines, mostly the contacts, via stacks and 1.3 um climbs to the TopMetal1 buses, then the centring
MIM's 7.5 Ohm return to tank_n), the source buses (25%: 2 um of Metal4 across the whole pair row,
2.3 to 2.6 Ohm from the port, in series with the secondary's 7.5 Ohm of reactance) and the MSB
switch's plate straps (13%). The tail and supply routes take almost none. Adding the same series
resistance to the secondary in the capacitance-only core moved the range up, not down, so the
source buses cost start-up margin and not range.

Attempts, each measured by the same `.ac` check at slow_cold (vtune 0.4 / 0.9 V, reduced RC
netlist; capacitance-only frequency shift at the same point in brackets):
- Attempt 1: two rows of gate contacts and vias on both pairs, with contacts between the feedback
  fingers too: +0.31 / +0.02 mS (-0.08%). Not enough alone.
- Attempt 2: as 1, with the feedback gate and drain climbs widened from 1.3 and 2.0 um to 2.2 and
  2.6 um and a gate strap tall enough for two rows of via2: +0.13 / -0.15 mS (-0.25%).
- Attempt 3: as 2, with the source buses 4.4 um wide on Metal5 (Metal4 and Metal5 together gave
  -0.05 / -0.27 mS but -0.67%, since the tank climbs pass under them), Metal3 and Metal4 along the
  straps of the two widest bank switches, and the centring MIM's return strip three times as tall:
  -0.09 / -0.32 mS (-0.49%). The centring MIM then went from 7.9 to 7.5 um, which put the
  capacitance-only tank back within 0.02% of where it was (core at tt, vtune 0.65 V: 4.9021 GHz
  before, 4.8741 at 7.9 um, 4.9079 at 7.4 um). Kept.

With attempt 3 and the 7.5 um centring MIM the reduced RC netlist gives -0.12 / -0.35 mS at
slow_cold, -0.18 / -0.52 mS at tt and -0.34 / -0.73 mS at fast_hot, against -1.12 / -1.31,
-1.15 / -1.44 and -1.29 / -1.63 mS with capacitance only.

The same runs on that layout (make rc-run at slow_cold, commit 6ee3d22) now oscillate, but far from
the specification:
- tune: 4.559 GHz at vtune 0.4 V, 4.702 GHz at 0.65 V and 4.831 GHz at 0.9 V (capacitance only:
  4.691, 4.912 and 5.087 GHz), range 6.17% and Kvco ratio 8.07. The swing is 231 mVpp at 0.4 V,
  794 mVpp at 0.7 V and 545 mVpp at 0.9 V, and above 0.84 V the frequency falls again (two slopes
  of the wrong sign). The tank runs near its small-signal resonance wherever the pairs barely win;
- startup: 4.6 mV 5 ns after the 1 mV kick, still under the 10 mV that shows growth;
- core: 0.12 and 0.53 Vpp at vtune 0.4 and 0.9 V, so no range is printed.

Three drawing slips in these attempts were caught by the kit's DRC deck and mended before any run:
- The two-row gate bar's Metal1 started 0.15 um above the active, under the 0.18 um Metal1 space to
  the PCell's own strips (M1.b). It now starts at 0.19 um.
- The source port's via stack overlapped the new source bus's own via4 array (V4.a, V4.b). The
  port now stacks from Metal5 up only.
- The strap bands' via2 and via3 arrays overlapped those of the plate lines at the switch ends
  (V2.b, V3.b). The band vias now stop 0.3 um short of each line.

The resistance-extracted configuration (benches/blocks/extracted_rc.toml) kept timing its tune run
from 20 ns after the staircase moved to start at 0 ns. It now times from 0 ns like the CI
configuration. The runs recorded above were made with the 532 ns staircase of their commit.

The pairs now start on the resistance-extracted core only with about a tenth of the margin they
have on the capacitance-only one at the low end of the control range. The remaining loss is in the
same places, and what is left to try is larger: the tank and source buses on TopMetal2, gate
contacts on both ends of each finger, and more tail current (power is 8.4 mW against 10 mW), each
followed by a new centring. The item stays open in `signoff/pending`.

## The pairs on the kit's RF model

At 4.9 GHz the pairs are RF devices, so they now use the kit's `sg13_lv_rf_pmos` symbol
(`rfmode=1`: the channel's non-quasi-static response, and gate and well resistance) in every bench,
and the layout's `rfpmos` (above). The buffer's input pair, whose gates sit on the tank, is an RF
device too. With the RF model on the first core's four pair devices (110/0.4 and 30/0.2 um) the
tank does not start at all: the `loop_gain` bench gave 0.10 / 0.05 at tt, 0.16 / 0.09 at slow_cold
and 0.06 / 0.04 at fast_hot at vtune 0.4 / 0.9 V (extracted core of commit f2c33ba). A feedback pair
at L 0.4 um lags by more than 90 degrees at 4.9 GHz, so even its floor current adds loss.

The `loop_gain` bench puts 1 A of AC current across the tank at the operating point, reads the
tank's admittance, and takes the pairs' negative conductance at the resonance (susceptance rising
through zero, pairs on) over the tank's loss at the same frequency (en low). It takes seconds, so
every sizing step below was judged by it first and by the core bench's two transients second.

### Sizing

The sizing runs ("exploration") put new pair sizes into the extracted core of commit f2c33ba,
scaled the bias currents through the bench's ibias, and centred the tank with an ideal capacitor
so that each candidate was compared at the same frequency. The loss grows as the tank's frequency
falls (the primary's series resistance over (w L)^2), so a comparison at different frequencies
flatters the faster candidate.

| candidate (feedback pair, direct pair, currents) | loop gain, worst, centred | fine range at fast_hot |
|---|---|---|
| 110/0.25, 30/0.13, as drawn (not centred) | 1.24 | not run |
| 110/0.25, 60/0.13, currents x1.2 (not centred) | 1.48 | 4.24% (tt 5.09, slow_cold 6.13) |
| 140/0.25, 60/0.13, x1.3 | 1.41 | not run |
| 150/0.21, 60/0.13, x1.4 | 1.80 | 2.10% (tt 2.50, slow_cold 3.35) |
| 140/0.25, 60/0.13, x1.3, direct floor x2.5 | 1.96 | 2.41% (tt 2.32) |
| 140/0.25, 60/0.13, x1.22, direct floor x2.5, buffer 1 mA | 1.94 | 2.29% (tt 2.19) |
| 140/0.28, 60/0.13, x1.22, direct floor x3.5 | 1.91 | 2.78% |
| 120/0.25, 60/0.13, x1.1, direct floor x3 | 2.03 | 1.78% (tt 1.65) |

Two levers raise the gain at the low end of control, where the slow feedback pair holds most of
the current: a shorter feedback pair, and a larger floor of current in the fast direct pair. Both
cost fine range, the floor about half as much for the same gain. Current raises both, but the
power row (10 mW at tt, buffer included) caps it. The same 140/0.25 um design on the plain model
gave 0.10% of range at tt against 2.19% on the RF model (exploration), so nearly all of the range
is the feedback pair's channel delay.

The design kept, on the extracted core of commit d5ff962 (capacitance only):

| block | size | why |
|---|---|---|
| feedback pair | 140/0.25 um, 28 fingers of 5 um | y21 lags 29 to 34 degrees at 4.9 GHz (omega tau 0.55 to 0.67, tt): the lag tunes the tank |
| direct pair | 60/0.13 um, 12 fingers | omega tau about 0.15: carries the gain at both ends of control |
| V-to-I | every mirror on ibias at 1.22 times the pin current, direct floor 76 uA | about 6 mA of tail at trim 4, 1.5 mA of it in the direct pair at vtune 0.4 V |
| buffer | 0.8 mA, 30/0.13 um RF input pair | pays for the tail current |
| centring MIM | 9 um | code 8 at 4.90 GHz at tt |

| figure | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|
| loop gain, vtune 0.4 / 0.9 V | 1.84 / 2.09 | 1.83 / 2.05 | 1.88 / 2.16 | loop_gain, extracted core, capacitance only |
| loop gain with wire resistance | 1.56 / 1.77 | 1.54 / 1.72 | 1.60 / 1.86 | loop_gain, core extracted with RC and reduced |
| fine range | 2.57% | 3.04% | 2.39% | core |
| fine range with R1 at 8 um (commit f5b8f81) | 2.22% | 2.60% | 2.04% | core |
| Kvco ratio with R1 at 8 um (commit f5b8f81) | 2.02 | 2.19 | 1.79 | tune |
| frequency at vtune 0.4 / 0.9 V | 4.839 / 4.965 GHz | 4.784 / 4.931 | 4.884 / 5.002 | core |
| power | 9.63 mW | | | power |
| start-up | | 17.3 ns | | startup |
| V-to-I loop phase margin | 56.8 deg | 61.4 deg | 60.4 deg | loop |

The tank's loss at tt and vtune 0.4 V is 3.58 mS, of which the primary's series resistance takes
2.74 mS, the MSB switch (on at code 8) 0.12 mS and the buffer's input 0.08 mS (the same `.ac` check
with each of them made ideal in turn). The rest, about 0.6 mS, is spread over the off pairs, the
other bank switches and the wiring.

### Fine range out of reach

The fine range (tuning_range, tuning_range_mismatch and core_fine_range, at least 4%) is not met on
the RF model at a start-up loop gain of 1.8 within 10 mW. In steady state a current lag phi of the
slow pair moves the frequency by about tan(phi)/(2 Q_L) and keeps only cos^2(phi) of its
conductance, and the start-up gain at the low end of control has to come either from the slow pair
(less lag, less range) or from current in the fast pair (more power, or less range). Three
attempts, each recorded above:
- Attempt 1: a shorter feedback pair (150/0.21 um) with 1.4 times the currents: gain 1.80 centred,
  range 2.10% at fast_hot, and power over 10 mW (exploration).
- Attempt 2: the feedback pair at 0.25 um with 1.2 times the currents: range 4.24% at fast_hot,
  but gain 1.48 before centring and about 1.3 after (exploration).
- Attempt 3: the feedback pair at 0.25 um with the gain carried by a floor of current in the direct
  pair, drawn and extracted: gain 1.72 and range 3.20% at fast_hot with a 60 uA floor and 1.15
  times the currents (8.89 mW), then gain 1.83 and range 2.39% with a 76 uA floor and 1.22 times
  the currents (9.63 mW). The latter is kept.
The best figure at a loop gain of at least 1.8 is 2.39% at fast_hot. The Kvco ratio then needed the
V-to-I's balance moved up (Kvco ratio on the RF pairs), which left 2.04% at fast_hot, 2.22% at tt
and 2.60% at slow_cold (tune bench, commit f5b8f81) with the loop gain at 1.83 to 1.87. The rows
stayed in `signoff/pending` until the direct pair was given a phase lead of its own, which tunes at
the other end of control and met them (The direct pair's lead on the drawn core).

## Kvco ratio on the RF pairs

With the direct floor in place the tune bench gave a Kvco ratio of 3.31 at tt, 4.50 at slow_cold
and 2.75 at fast_hot (commit d5ff962, 32 ns steps, extracted core). Kvco peaked near vtune 0.5 V
(476 MHz/V at slow_cold) and fell to 106 MHz/V at 0.85 V: once the direct pair carries most of the
tail, the frequency moves little against the split, and the V-to-I's split was steering fastest
too low. Moving the V-to-I's balance further above vref with a larger R1 (vtune side) fixed it,
at some cost in range (tune bench on scratch copies of the same runs with only R1 changed):

| R1 (R2 = 2 um of rppd) | tt | slow_cold | fast_hot |
|---|---|---|---|
| 4 um (as before) | 3.31, range 2.57% | 4.50, 3.04% | 2.75, 2.39% |
| 5 um | | | 2.32, 2.30% |
| 6 um | 2.39, 2.39% | 2.81, 2.82% | 2.08, 2.21% |
| 8 um | | 2.18, 2.60% | |

R1 was then set to 8 um, four times R2: Kvco ratio 2.02 at tt, 2.19 at slow_cold and 1.79 at
fast_hot, range 2.22%, 2.60% and 2.04% (tune bench, commit f5b8f81, 28 ns steps). The loop gain
moved by less than 0.01 (1.83 to 1.87, loop_gain bench, same commit). R1 is 6 um now (The fine
range at the crossings).

## Benches that timed out on the RF pairs

With the pairs on the RF model and eight or more simulations sharing the 8 cores, three runs
stopped at signoff's time-out before they ended:
- tune at tt (commit d5ff962, 32 ns steps): not finished after 20 minutes;
- bandsel at tt, slow_cold and fast_hot (same commit): not finished after 40 minutes;
- bandsel at tt and slow_cold (commit f5b8f81, and the clean-clone rehearsal of commit e918fa9):
  not finished after 60 minutes, while fast_hot ended in 3330 s and 3477 s of ngspice time.
The cause is the cost of the RF pairs (README, Simulation cost), not a hung run. The fix is time:
tune has 60 minutes, bandsel 110, and startup, noise, model and logic 40 each, and CI runs the two
configurations side by side. Neither change has been through a whole `.ci/run` yet.

## The pairs as rfpmos

Both pairs are drawn with the kit's rfpmos PCell. They were first drawn at 110/0.25 um (22
fingers of 5 um) for the feedback pair and 60/0.13 um (12 fingers) for the direct pair, and the
feedback pair then went to 140/0.25 um (28 fingers) with a one-line change. Each device is two units, one on each side of the axis, and the sizes sit in one table,
`PAIRS` in `layout/vco_core.py`. The row keeps the old places: direct pair in the middle, feedback
units outside it, tank buses above on TopMetal1 and source buses on Metal5.

What the PCell needed:
- `Met2Cont = No`. With it set, the PCell covers every source and drain strip with Metal2 along the
  whole finger, which leaves no room to join the sources and the drains on Metal2. The strips stay
  on Metal1, and the script puts Via1 only under each strip's own strap, sources in the lower half
  and drains in the upper half, as the plain devices had.
- A turn about the diagonal (M45), so that the fingers run along y like those of the old devices and
  every line climbs straight to its bus.
- Its geometry read back from its own shapes (channel, strips, gate ring, guard ring) rather than
  from constants of its code, so that the straps and lines follow a new W, L or finger count. A
  finger count that does not split evenly, or an odd number of units, stops the script.
- The gate ring doubled on Metal2 with Via1 all round, and a Metal2 strap 1.5 um tall over its top
  side where the gate lines land. Every finger is contacted at both ends through the ring.
- The guard ring as the well tie. Neighbouring units overlap by 0.94 um so that they share one side
  of their rings, and since the units are identical the shared contacts coincide. A Metal1 to Metal4
  strip along the foot of each row of rings joins them to the tail bus below.

The new row is 1 um narrower on each side than the old one, so the script now places
the ports and bus ends from the row's width, and they moved in by 1 um. The PCell prints
"Box.destroy: already destroyed!" for each instance, which is harmless.

One DRC slip was met. The first build had 88 violations of the 5 nm grid on Metal3 to Metal5 (kit
deck, metal3_drw_Offgrid to metal5_drw_Offgrid), because the line widths were scaled to the span of
the strips. Each width is now rounded down to even hundredths of a micron, so that a line drawn
about its centre stays on the grid. With the schematics at the new sizes, the next run was clean
and matched (`signoff run signoff/kaogmtank_core.toml --only drc,lvs,pex`), and `make rule-check`
printed no violation.

The units cost tank capacitance. Magic on one unit cut out of the GDS, with the sign-off extraction
settings, gives in fF (the rfpmos units from commit de3554e, the old halves from commit f2c33ba):

| unit | drain to gate | drain to source | gate to source | gate to well tie |
|---|---|---|---|---|
| feedback rfpmos, 55/0.25 um, 11 fingers | 3.6 | 6.7 | 3.6 | 6.5 |
| direct rfpmos, 30/0.13 um, 6 fingers | 1.6 | 5.3 | 3.2 | 3.9 |
| old feedback half, pmos, 55/0.4 um | 2.2 | 4.6 | 1.4 | 2.5 |
| old direct half, pmos, 15/0.2 um | 0.4 | 1.7 | 0.2 | 0.4 |

The PCell's source and drain strips are 0.28 um wide and 0.35 um apart at L 0.25 um (0.24 um at
0.13 um), and its gate ring runs 0.36 um inside the guard ring all round, so most of this is the
cell's own. Two changes in the script took the tank-to-tank coupling of the whole core from 53 to
37 fF (intermediate builds, `make layout` and the extracted netlist):
- The straps stand 0.6 um off the gate ring instead of the 0.24 um that Mn.e asks: 4.6 to 3.6 fF
  of drain to gate in a feedback unit, 53 to 47 fF in the core.
- The feedback pair's source line runs between its gate and drain lines, and the direct pair's
  drain and gate lines are 1 um apart instead of 0.4 um: 47 to 37 fF. Narrowing every line to open
  the same gaps gave 38 fF, but with fewer vias in each climb's stack, which the resistance-extracted
  runs found to be a large part of the gate path, so the widths were kept.

The Metal2 sides and foot of the gate ring add about 0.8 fF of drain-to-gate coupling to a feedback
unit (measured with the straps at 0.24 um). They were kept so that the far end of every finger is
fed through Metal2 as well as through the kit's Metal1 ring.

At 110/0.25 um each tank node carried 161 and 179 fF of wiring (110 and 127 fF with the plain
pairs). Code 8 was centred again at the final sizes from the extracted core bench, with the
centring MIM at 9 um (The pairs on the kit's RF model).

`make rc-run` on these pairs (slow_cold, commit 1245afc, trapezoidal benches, code 7 from the bank
code table) gave, on the reduced resistance-extracted core, against the capacitance-only core of
the same commit:

| figure | wire resistance too | capacitance only |
|---|---|---|
| loop_gain at vtune 0.4 / 0.9 V (code 8) | 1.538 / 1.740 | 1.833 / 2.06 |
| tune range_pct | 3.639% | 2.552% |
| tune kvco_ratio | 1.881 | 2.299 |
| tune swing_min_mvpp | 889 | 1093 |
| tune f_mid_ghz | 4.9136 | 4.9386 |
| startup settle_ns | 18.6 | 17.5 |

With the wiring's resistance in, the fine range is wider and the Kvco ratio lower, the swing falls
by a fifth and code 7 sits 0.5% lower. Which path's resistance widens the range has not been
separated. tt and fast_hot were not run on the
resistance-extracted core, and neither was its core bench.

## Where the fine range comes from

`make pair-budget` budgets the fine range of the RF pairs by mechanism (command bench `pair_budget`
in benches/blocks/extracted.toml, with meas/pair_budget.tcl and the deck benches/blocks/pair_budget.sp).
The figures below are from that run on commit f6b0a92, whose circuit is the one of d5ff962: feedback
pair 140/0.25 um in 28 fingers, direct pair 60/0.13 um in 12, both on the kit's RF model, in the
extracted core (capacitance only), at code 8 and trim 4. At each corner the bench writes its
variants of the circuit into the run folder and names each one in its printout:
- design: the core as extracted, pairs on the RF model (rfmode=1);
- no_secondary: each secondary coil and its series loss replaced by a short from the source to
  tail_feedback, and both couplings removed;
- plain: rfmode=0 on the four pair devices;
- plain_no_secondary: both changes;
- no_coupling: both couplings removed with the coils kept in the sources (k = 0), as a check only.

Each variant gets the core bench's two transients (vtune 0.4 and 0.9 V, each from its own operating
point with a 1 mV seed, timed over cycles 100 to 150 at full swing) and the loop_gain bench's
small-signal runs. The pairs' capacitance per side is twice the susceptance across the tank at the
resonance with the pairs on, less the same with them off, over omega. For the pairs-off run the deck
holds both tail mirror inputs at vdd through 1 Ohm. The core's own en is not enough, since the
V-to-I, which must stay on to bias the buffer, then keeps a few hundred mV on the tails, and the
macro's en turns the buffer off too. The loop gain is the loop_gain bench's own. The design's figures agree to
four digits with the core bench at tt (2.570%) and with the loop_gain bench at all three corners,
both run again on the same commit.

We take the secondary out rather than set its coupling to zero. With k = 0 the coil stays in each
source, and Ld Ls - M² of Eq. (8) doubles instead of vanishing. The shares are signed, positive
when frequency rises with vtune, and are taken in one order so that they sum to the design's range.

| mechanism or figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| bias-dependent capacitances (plain_no_secondary) | -0.04% | -0.02% | -0.03% |
| delayed pairs' susceptance (no_secondary less plain_no_secondary) | 0.87% | 1.00% | 0.80% |
| transformer path (design less no_secondary) | 1.74% | 2.06% | 1.62% |
| fine range of the design, the sum | 2.57% | 3.04% | 2.39% |
| transformer path without the delay (plain less plain_no_secondary) | 0.20% | 0.11% | 0.28% |
| delay with the transformer in place (design less plain) | 2.42% | 2.95% | 2.14% |
| check: coupling removed, coils kept (no_coupling) | 1.20% | 1.41% | 1.14% |
| pairs' capacitance per side, vtune 0.4 / 0.9 V (design) | 455 / 374 fF | 451 / 374 fF | 463 / 380 fF |
| loop gain, vtune 0.4 / 0.9 V (design) | 1.84 / 2.09 | 1.83 / 2.05 | 1.88 / 2.16 |

The same figures for each variant show what the delay costs:

| variant | range, tt / slow_cold / fast_hot | pairs' capacitance per side at tt, 0.4 / 0.9 V | loop gain, 0.4 / 0.9 V, worst corner | swing at tt, 0.4 / 0.9 V |
|---|---|---|---|---|
| design | 2.57 / 3.04 / 2.39% | 455 / 374 fF | 1.83 / 2.05 (slow_cold) | 1.19 / 1.76 Vpp |
| no_secondary | 0.83 / 0.98 / 0.77% | 271 / 218 fF | 2.48 / 2.50 (slow_cold) | 1.75 / 1.92 Vpp |
| plain | 0.15 / 0.09 / 0.25% | 425 / 362 fF | 2.71 / 2.97 (slow_cold) | 2.00 / 2.65 Vpp |
| plain_no_secondary | -0.04 / -0.02 / -0.03% | 204 / 182 fF | 3.36 / 3.36 (slow_cold) | 2.58 / 2.79 Vpp |
| no_coupling | 1.20 / 1.41 / 1.14% | 310 / 232 fF | 2.28 / 2.42 (slow_cold) | 1.62 / 1.88 Vpp |

What the run shows:
- The bias-dependent capacitances tune nothing at full swing, although the plain pairs' small-signal
  capacitance moves by 63 fF per side at tt, enough for 1.7% of small-signal resonance. At 2 to
  2.8 Vpp the plain pairs spend most of each cycle cut off or in triode, and the capacitance averaged
  over a cycle hardly follows the split. The delay keeps its effect at full swing (2.57% against
  2.14% between the small-signal resonances of the design).
- The delay and the transformer path do not add. Without the delay the transformer path gives 0.11
  to 0.28%, the 0.2 to 0.3% that Eq. (8) predicts, and without the secondary the delay gives 0.80 to
  1.00%, but together they give 2.39 to 3.04%. We read this as the secondary driving each feedback
  source in phase with its own drain node by about M/Ld (0.46) of the tank swing, so that the
  feedback pair's gate-source swing, and the lagging current it carries, are about half as large
  again. The no_coupling check points the same way: the coil alone in the source adds 0.37 to 0.44%
  over no_secondary, and the coupling the rest.
- The RF model less the plain model is more than the channel's delay. The RF card also adds gate
  resistance, which lags the gate on its own, the well network and a 0.48 um wider charge width
  (dwq). Splitting them would take an edited copy of the model card, which we have not made.

In steady state the pairs' net conductance equals the tank's loss, so a current lag φ in a pair
moves the frequency by about tan(φ)/(2 Q_L) and keeps cos²(φ) of that pair's conductance. With a
loaded Q of about 8.6 the design's 2.57% at tt is a change of about 0.44 in tan(φ) between the ends
of control, against the 0.69 that 4% needs. So the range and the start-up gain trade through the
feedback pair's delay within the 10 mW budget: the same pairs tune 0.09 to 0.25% on the plain model
with a loop gain of 2.71 to 3.30, and 2.39 to 3.04% on the RF model with 1.83 to 2.16.

The run took 1257 s of ngspice CPU time at tt, 1476 s at slow_cold and 1074 s at fast_hot (each
variant two transients of 95 to 160 s and a small-signal deck of about 5 s), 3829 s of user time
in all and 25 minutes with the three corners side by side.

### The direct pair's lead

The direct pair's sources are now split by the degeneration MIM pair, which gives that pair a
phase lead against the feedback pair's lag. The bench has a sixth variant for it:
- no_lead: the design with a 0 V source from direct_p to direct_n inside the core netlist, which
  shorts the MIM pair and takes the lead away while the rest stays as extracted.

It prints share_lead_pct (design less no_lead), the lead's share with everything else in place,
which stands outside the sum above. Every variant now also prints the pairs' conductance at the
tank's resonance (g_pairs, the loss less the net conductance) and its mode count (Modes of the split
direct pair). The variant costs about as much as the design. It has not been run on the extracted
core yet, because `make layout` stops at LVS until the drawn core has the split sources.

## Fine Kvco sweep

`make fine-sweep` ran the whole circuit at every 10 mV of vtune from 0.40 to 0.90 V, each point from
its own operating point and timed over cycles 100 to 150 (block bench fine_sweep, extracted core,
plates at vdd, code 8, trim 4; commit 139fe46 with the deck's run length and swing window mended).
The ratio is of the 10 mV slopes whose both ends lie in the central 80% (0.45 to 0.85 V):

| corner | range | worst local Kvco ratio | steepest 10 mV step | flattest | CI staircase ratio |
|---|---|---|---|---|---|
| tt | 6.07% | 1.78 | 815 MHz/V, 0.54 to 0.55 V | 457 MHz/V, 0.84 to 0.85 V | 1.77 |
| slow_cold | 8.13% | 1.89 | 1205 MHz/V, 0.54 to 0.55 V | 639 MHz/V, 0.84 to 0.85 V | 1.87 |
| fast_hot | 4.62% | 1.52 | 567 MHz/V, 0.54 to 0.55 V | 373 MHz/V, 0.84 to 0.85 V | 1.48 |

No 10 mV step has the wrong sign, and the least swing is 923 mVpp (slow_cold). The staircase's
pairs at 0.55/0.56 and 0.84/0.85 V sit on the fine sweep's extremes, so it reads the ratio within
0.04. The first attempt at this sweep used 32 ns runs, too short for cycle 150 at slow_cold below
0.46 V, and a swing window that ngspice read as empty; signoff voided those runs.

## Modes of the split direct pair

A degenerated pair can hold a second resonance with its source capacitance, so the loop_gain bench
also counts the modes that can grow with the pairs on: the resonances (susceptance rising through
zero) from 3.5 to 7.5 GHz where the net conductance is negative. It prints the count at each
control voltage (mode_count_0p4, mode_count_0p9) and mode_count, the one furthest from 1 (the larger
on a tie), which the project row loop_gain_modes holds to exactly 1. The deck sweeps 3.5 to 7.5 GHz
in 2.5 MHz steps, and meas/loop_gain.tcl fails on a table that stops short of either end rather
than count fewer. The loop gain is read at the tank's own resonance, the crossing nearest to that
of the tank with the pairs off, so a second crossing on either side is never taken for it.

Both loop-gain rows run at each corner and at every crossing of -40 and 85 C with 1.08 and 1.32 V
(`at` in signoff/kaogmtank_core.toml), since the pairs' gain is least when hot and the worst case
need not fall at a corner's own temperature and supply. One crossing is run with `signoff sim
signoff/kaogmtank_core.toml loop_gain --corner tt --samples 0 --at temp=85 --at vdd=1.08`, one
`--at` for each name, since commas inside one make a sweep of that name.

On the drawn core as sized below (extracted, capacitance only, commit f098b0b; `signoff sim
signoff/kaogmtank_core.toml loop_gain --corner C`) the count is 1 at every corner and crossing.

## The direct pair's lead on the drawn core

The direct pair's lead was sized on the drawn core itself. Each point of the sweep is a copy of the
tree at commit 75f41a8 with its sizes edited (the two size tables, the feedback pair in
`gm_feedback.sch` and the layout script's copy of it), drawn by `make layout` (LVS clean at every
point) and extracted with capacitance only. Each point then ran the core bench at the three corners,
at each corner's searched code and trim 4, and the loop_gain bench at every corner and crossing
(`signoff sim signoff/kaogmtank_core.toml core|loop_gain --corner C --samples 0`). The half
cascodes were 16/0.13 um in 4 fingers a unit unless the table says otherwise.

| feedback L | direct W | degeneration cap side | half cascode W | centring cap side | fine range slow_cold / tt / fast_hot | loop gain slow_cold / fast_hot | least over the crossings | code 8 mid-range at tt |
|---|---|---|---|---|---|---|---|---|
| 0.2 um | 180 um | 4 um | 16 um | 9 um | 2.38 / 2.62 / 3.01% | 2.24 / 2.26 | 1.98 | 4.704 GHz |
| 0.22 um | 180 um | 5 um | 16 um | 9 um | 2.76 / 2.91 / 3.27% | 2.12 / 2.12 | 1.84 | 4.645 GHz |
| 0.23 um | 180 um | 5 um | 16 um | 9 um | 3.08 / 3.19 / 3.55% | 2.03 / 2.02 | 1.77 | 4.620 GHz |
| 0.24 um | 180 um | 6 um | 16 um | 9 um | 3.31 / 3.34 / 3.65% | 1.98 / 1.96 | 1.72 | 4.587 GHz |
| 0.25 um | 80 um | 5 um | 16 um | 9 um | 3.94 / 3.92 / 4.13% | 1.79 / 1.79 | 1.55 | 4.911 GHz |
| 0.25 um | 80 um | 4 um | 16 um | 9 um | 4.10 / 4.13 / 4.35% | 1.72 / 1.72 | 1.53 | 4.921 GHz |
| 0.25 um | 100 um | 8 um | 16 um | 9 um | 3.47 / 3.33 / 3.49% | 1.90 / 1.91 | 1.64 | 4.819 GHz |
| 0.25 um | 100 um | 6 um | 16 um | 9 um | 3.74 / 3.70 / 3.93% | 1.86 / 1.86 | 1.61 | 4.839 GHz |
| 0.25 um | 100 um | 5 um | 16 um | 9 um | 3.89 / 3.90 / 4.16% | 1.83 / 1.83 | 1.59 | 4.848 GHz |
| 0.25 um | 100 um | 4 um | 16 um | 9 um | 4.06 / 4.11 / 4.39% | 1.76 / 1.75 | 1.57 | 4.859 GHz |
| 0.25 um | 100 um | 3 um | 16 um | 9 um | 4.21 / 4.31 / 4.59% | 1.70 / 1.68 | 1.55 | 4.868 GHz |
| 0.25 um | 120 um | 5 um | 16 um | 9 um | 3.84 / 3.87 / 4.16% | 1.86 / 1.85 | 1.61 | 4.769 GHz |
| 0.25 um | 140 um | 8 um | 16 um | 9 um | 3.41 / 3.31 / 3.50% | 1.94 / 1.93 | 1.67 | 4.649 GHz |
| 0.25 um | 140 um | 7 um | 16 um | 9 um | 3.54 / 3.48 / 3.71% | 1.92 / 1.90 | 1.65 | 4.657 GHz |
| 0.25 um | 140 um | 6 um | 16 um | 9 um | 3.69 / 3.67 / 3.94% | 1.89 / 1.87 | 1.63 | 4.667 GHz |
| 0.25 um | 140 um | 5 um | 16 um | 9 um | 3.83 / 3.87 / 4.17% | 1.86 / 1.84 | 1.61 | 4.677 GHz |
| 0.25 um | 140 um | 4 um | 16 um | 9 um | 3.99 / 4.08 / 4.39% | 1.79 / 1.76 | 1.59 | 4.687 GHz |
| 0.25 um | 180 um | 8 um | 16 um | 9 um | 3.45 / 3.35 / 3.56% | 1.96 / 1.92 | 1.68 | 4.542 GHz |
| 0.25 um | 180 um | 8 um | 8 um | 9 um | 3.57 / 3.51 / 3.69% | 1.91 / 1.88 | 1.65 | 4.555 GHz |
| 0.25 um | 180 um | 6 um | 16 um | 9 um | 3.72 / 3.72 / 4.01% | 1.90 / 1.86 | 1.64 | 4.561 GHz |
| 0.25 um | 180 um | 4 um | 16 um | 9 um | 4.02 / 4.12 / 4.46% | 1.79 / 1.76 | 1.59 | 4.580 GHz |
| 0.255 um | 140 um | 6 um | 16 um | 9 um | 3.93 / 3.90 / 4.15% | 1.85 / 1.82 | 1.59 | 4.653 GHz |
| 0.26 um | 120 um | 7 um | 16 um | 9 um | 4.07 / 3.96 / 4.15% | 1.82 / 1.81 | 1.57 | 4.720 GHz |
| 0.26 um | 140 um | 8 um | 16 um | 9 um | 3.90 / 3.76 / 3.91% | 1.86 / 1.83 | 1.59 | 4.620 GHz |
| 0.26 um | 140 um | 7 um | 16 um | 9 um | 4.04 / 3.94 / 4.14% | 1.83 / 1.81 | 1.58 | 4.630 GHz |
| 0.26 um | 140 um | 6 um | 16 um | 9 um | 4.18 / 4.14 / 4.38% | 1.80 / 1.78 | 1.56 | 4.640 GHz |
| 0.27 um | 100 um | 8 um | 16 um | 9 um | 4.63 / 4.43 / 4.50% | 1.73 / 1.71 | 1.48 | 4.757 GHz |
| 0.27 um | 100 um | 6 um | 16 um | 9 um | 4.93 / 4.84 / 4.98% | 1.68 / 1.66 | 1.45 | 4.777 GHz |
| 0.3 um | 100 um | 11 um | 16 um | 9 um | 6.46 / 6.05 / 5.68% | 1.52 / 1.48 | 1.28 | 4.630 GHz |
| 0.3 um | 100 um | 8 um | 16 um | 9 um | 6.80 / 6.53 / 6.26% | 1.48 / 1.43 | 1.25 | 4.657 GHz |
| 0.26 um | 120 um | 7 um | 16 um | 6 um | 4.38 / 4.13 / 4.25% | 1.88 / 1.84 | 1.61 | 4.896 GHz |
| 0.26 um | 120 um | 6 um | 16 um | 6 um | 4.53 / 4.33 / 4.49% | 1.85 / 1.81 | 1.59 | 4.907 GHz |
| 0.27 um | 120 um | 8 um | 16 um | 6 um | 4.25 / 3.95 / 4.02% | 1.90 / 1.87 | 1.62 | 4.886 GHz |

The loop gain columns are the slow_cold and fast_hot corners, each at its own temperature and
supply. The least over the crossings is at 85 C and 1.08 V on the slow_cold models at every point.

What the sweep shows:
- A smaller degeneration cap buys range with diminishing returns. At 100 um and L 0.25 um, 8 to
  6 um a side adds 0.37% of worst range for 0.05 of loop gain, and 5 to 4 um only 0.17% for 0.08.
- The feedback pair's length trades at about 0.5% of range for 0.1 of loop gain (0.25 to 0.26 um
  at 140 um and 6 um caps: 0.47% for 0.09), so near 1.8 a slightly longer feedback pair with a
  larger cap beats a smaller cap alone (3.94% at 1.81 against 3.99% at 1.76). Past 0.27 um the
  range grows fast (6.3% at 0.3 um) but the loop gain falls to 1.43.
- A wider direct pair adds loop gain at almost the same range, but its capacitance moves code 8
  down by about 3.5% for every 40 um. The centring cap (0.24 pF a side at 9 um) can take back
  only about 0.25 pF a side, so the direct pair stays at 120 um.
- The halves' cascodes at 8 um in place of 16 um gain 0.15% of range for 0.05 of loop gain. They
  stay at 16 um for their headroom.
- Centring raises both figures. With the centring cap at 6 um code 8 returns to 4.9 GHz, the tank's
  capacitance falls and its loss with it, and the same pairs gain about 0.3% of range and 0.05 of
  loop gain (the last three rows against the ones at 9 um).

The design keeps the feedback pair at 140/0.26 um (28 fingers), the direct pair at 120/0.13 um
(24 fingers), degeneration caps of 6 um a side and the centring cap at 6 um. It has the largest
range whose loop gain stays above 1.8 at the three corners. Its figures on the drawn core with
the tail's per-side cascode bias (commit ea2388d, extracted, capacitance only):

| figure | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|
| fine range at the searched code (8, 8, 9) | 4.28% | 4.55% | 4.48% | core |
| frequency at vtune 0.4 / 0.9 V | 4.798 / 5.008 GHz | 4.753 / 4.975 | 4.789 / 5.008 | core |
| least swing | 1104 mVpp | 981 | 1127 | core |
| loop gain, least of vtune 0.4 and 0.9 V | 1.84 | 1.85 | 1.81 | loop_gain at the corner's own temperature and supply |
| modes from 3.5 to 7.5 GHz | 1 | 1 | 1 | loop_gain |

Before the per-side bias (commit f098b0b) the same core read 4.33, 4.52 and 4.49% and a loop gain
of 1.83, 1.85 and 1.81. The bias's new devices moved the direct buses, whose wiring rose from 271
to 289 fF a source.

With the tank centred again the band search picks code 8 at slow_cold as well (bandsel bench at
slow_cold, 4.8723 GHz, freq_error 0.564%, circuit of commit f098b0b), where code 7 lies 1.1% high, so
`benches/bank_code.sp` gave 8 at slow_cold and tt and 9 at fast_hot, and the slow_cold column
above is at code 8 (4.53% at code 7). The sweep's table ran at the former codes (7, 8, 9). With
R1 of the V-to-I at 6 um the search picks code 9 at tt (The fine range at the crossings), and the
table now gives 8 at slow_cold and 9 at tt and fast_hot.

Both planted faults of the core now catch on core_fine_range, on copies of the same commit: with
the transformer's dot reversed the range falls to 1.25% at tt, 1.34% at slow_cold and 1.54% at
fast_hot, and with ten times the degeneration cap's area (19 um a side) to 2.99% at tt and 2.77% at
fast_hot.

## The fine range at the crossings

The three sign-off corners put fast devices only with bcs passives and high supply only with
heat. At the other crossings of the specification's ranges the fine range fell under 4%. We ran
every crossing of 1.08 and 1.32 V with -40 and 85 C on tt devices (typical, wcs and bcs passives)
and on ss and ff devices (wcs and bcs passives), 28 in all, each at the code whose mid-control
frequency lies nearest 4.9 GHz there, which is the code that the band search ends on. Where a
code's mid-control frequency lay more than 0.6% from 4.9 GHz, the neighbouring code was run as well
and the nearer one kept. At tt, wcs, 1.08 V, -40 C the two neighbours lie within 0.9 MHz of the
same distance, so either can be picked (4.54% at code 7, 4.58% at code 8).

With R1 of the V-to-I at 8 um (circuit of commit 7d5c6f1, extracted core, scratch decks of the core
bench with a third run at 0.65 V) nine crossings read under 4%, the least 3.51% at ff, wcs, 1.32 V,
-40 C. The range falls as the supply rises and the temperature falls, and again with wcs passives:
- The V-to-I's steering pair is degenerated by rppd (R1 and R2), so wcs resistors (+10%) steer less
  of the sink's current over 0.4 to 0.9 V. At ff, 1.32 V, 85 C, code 6, wcs resistors alone took
  the range from 4.65% to 4.17%, and wcs MIM alone to 4.47% (larger degeneration caps, less lead).
- At 1.32 V and -40 C the V-to-I is far from its ends, but the core moves only 1.05 to 1.8 MHz per
  uA of split at ff with wcs passives, against 1.1 to 2.8 MHz/uA at slow_cold (the tune points
  against a DC sweep of the V-to-I's outputs, R1 6 um).

The fix steers more of the tail over the control range: R1 is 6 um in place of 8 um, three times
R2, so the V-to-I's balance sits nearer vref and the split moves about 20% more current between
0.4 and 0.9 V. The drawn core is unchanged. With it (tune bench, `signoff sim` on a scratch
configuration of these crossings with the searched code as a parameter, extracted core,
capacitance only) every crossing holds 4%:

| devices, passives | supply, temperature | R1 8 um: code, range | R1 6 um: code | range | Kvco ratio | least swing | mid-control frequency |
|---|---|---|---|---|---|---|---|
| tt, typical | 1.08 V, -40 C | 9, 4.27% | 9 | 4.78% | 1.76 | 1070 mVpp | 4.899 GHz |
| tt, typical | 1.08 V, 85 C | 8, 4.27% | 8 | 4.79% | 2.00 | 1004 mVpp | 4.906 GHz |
| tt, typical | 1.32 V, -40 C | 9, 3.83% | 9 | 4.35% | 1.43 | 1216 mVpp | 4.897 GHz |
| tt, typical | 1.32 V, 85 C | 8, 4.19% | 8 | 4.76% | 1.33 | 1117 mVpp | 4.908 GHz |
| tt, wcs | 1.08 V, -40 C | 7, 4.04% | 7 | 4.54% | 1.81 | 1072 mVpp | 4.939 GHz |
| tt, wcs | 1.08 V, 85 C | 7, 3.98% | 7 | 4.49% | 1.98 | 1011 mVpp | 4.898 GHz |
| tt, wcs | 1.32 V, -40 C | 7, 3.58% | 7 | 4.07% | 1.50 | 1217 mVpp | 4.937 GHz |
| tt, wcs | 1.32 V, 85 C | 7, 3.88% | 7 | 4.41% | 1.34 | 1125 mVpp | 4.900 GHz |
| tt, bcs | 1.08 V, -40 C | 10, 4.50% | 11 | 4.95% | 1.80 | 1084 mVpp | 4.902 GHz |
| tt, bcs | 1.08 V, 85 C | 10, 4.49% | 10 | 5.01% | 2.06 | 1011 mVpp | 4.903 GHz |
| tt, bcs | 1.32 V, -40 C | 10, 4.07% | 11 | 4.57% | 1.43 | 1230 mVpp | 4.899 GHz |
| tt, bcs | 1.32 V, 85 C | 10, 4.44% | 10 | 5.03% | 1.32 | 1125 mVpp | 4.905 GHz |
| ss, wcs (slow_cold) | 1.08 V, -40 C | 8, 4.55% | 8 | 5.10% | 1.82 | 982 mVpp | 4.890 GHz |
| ss, wcs | 1.08 V, 85 C | 7, 4.22% | 7 | 4.74% | 2.21 | 966 mVpp | 4.930 GHz |
| ss, wcs | 1.32 V, -40 C | 8, 3.82% | 8 | 4.32% | 1.56 | 1174 mVpp | 4.893 GHz |
| ss, wcs | 1.32 V, 85 C | 7, 4.02% | 7 | 4.53% | 1.45 | 1106 mVpp | 4.934 GHz |
| ss, bcs | 1.08 V, -40 C | 11, 4.91% | 12 | 5.43% | 1.94 | 1003 mVpp | 4.879 GHz |
| ss, bcs | 1.08 V, 85 C | 10, 4.69% | 11 | 5.16% | 2.31 | 969 mVpp | 4.895 GHz |
| ss, bcs | 1.32 V, -40 C | 11, 4.18% | 12 | 4.71% | 1.53 | 1196 mVpp | 4.879 GHz |
| ss, bcs | 1.32 V, 85 C | 10, 4.54% | 11 | 5.05% | 1.42 | 1111 mVpp | 4.898 GHz |
| ff, wcs | 1.08 V, -40 C | 7, 3.79% | 7 | 4.30% | 1.56 | 1111 mVpp | 4.901 GHz |
| ff, wcs | 1.08 V, 85 C | 6, 3.90% | 6 | 4.43% | 1.71 | 1037 mVpp | 4.915 GHz |
| ff, wcs | 1.32 V, -40 C | 7, 3.51% | 7 | 4.04% | 1.33 | 1228 mVpp | 4.898 GHz |
| ff, wcs | 1.32 V, 85 C | 6, 3.87% | 6 | 4.44% | 1.25 | 1130 mVpp | 4.917 GHz |
| ff, bcs | 1.08 V, -40 C | 10, 4.29% | 10 | 4.84% | 1.56 | 1118 mVpp | 4.904 GHz |
| ff, bcs | 1.08 V, 85 C | 9, 4.45% | 9 | 5.01% | 1.74 | 1037 mVpp | 4.918 GHz |
| ff, bcs | 1.32 V, -40 C | 10, 4.06% | 10 | 4.66% | 1.32 | 1234 mVpp | 4.901 GHz |
| ff, bcs (fast_hot) | 1.32 V, 85 C | 9, 4.48% | 9 | 5.12% | 1.21 | 1130 mVpp | 4.919 GHz |

The R1 8 um column is the core bench's two-point range (1 mV start, cycles 100 to 150), except at
slow_cold and fast_hot, which are the clean-clone CI run of commit a95e1ac. The R1 6 um columns are
the tune bench's staircase. At the four crossings of the row below both benches agree within
0.003 points on R1 6 um.

The Kvco ratio rose with the wider split, most at 1.08 V and 85 C (2.31 at ss with bcs resistors,
1.87 before at ss with wcs). At 1.08 V the vtune input M20 runs out of drain-source voltage near
the top of the range, since its drain is the direct mirror's gate, one PMOS gate-source voltage
under the supply (its saturation margin is -79 mV at slow_cold and vtune 0.9 V, `make
device-voltages`, schematic). So the top of the split flattens (from 309 to 165 uA/V of the vtune
side's current between 0.70 and 0.90 V, DC sweep of the V-to-I at ss, bcs, 1.08 V, 85 C), just
where the core's frequency moves least against the split.
The three sign-off corners read 1.42 at tt (code 9), 1.82 at slow_cold and 1.21 at fast_hot (tune
bench).
What else was run, each on the extracted core:
- R1 and R2 both at 0.7 of their length (5.6 and 1.4 um): the least range 4.22% (ff, wcs, 1.32 V,
  -40 C, core bench with a third run), but a Kvco ratio of 2.08 at slow_cold, where R2's smaller
  drop lets the vtune side cut off below 0.45 V. At 0.6 of their length (4.8 and 1.2 um) the ratio
  at slow_cold was 2.66.
- R1 at 5 um and 5.5 um (R2 2 um): the least range 4.20% at 5.5 um, but a Kvco ratio of 2.44 at ss,
  bcs, 1.08 V, 85 C, and 2.46 at 5 um at ss, wcs, 1.08 V, 85 C.
- Part of each resistor in rsil (3100 ppm/K), to steer more when cold. Mapped through the
  frequency-against-split of the R1 6 um runs at each crossing (a scratch prediction from DC sweeps
  of the V-to-I, not a transistor run), no mix of rppd and rsil gave a better pair of least range
  and largest Kvco ratio than rppd alone, since the range at 1.32 V is short hot as well as cold
  and rsil spreads by 14% over its corners against rppd's 10%. It was not run on transistors.

R1 at 6 um keeps both figures inside the specification at every crossing, with 1% of margin on the
range (4.04%) and 8% on the Kvco ratio (2.31). The rest moved little (R1 6 um against 8 um, same
benches on the extracted core): the start-up loop gain by -0.06 to +0.01 at every corner and
crossing (loop_gain bench), power at tt 9.61 mW against 9.56 mW, start-up at slow_cold 17.3 ns, the
V-to-I loop's phase margin 56.5, 61.1 and 60.2 degrees. The mid-control frequency at code 8 rose
0.4% at tt (4.927 GHz), so the band search now picks code 9 there (4.880 GHz, freq_error 0.40%,
bandsel bench in a clean-clone run of `.ci/run`), and `benches/bank_code.sp` gives code 9 at tt,
where the tune bench reads 4.78% with a Kvco ratio of 1.42.

The project row crossing_fine_range in `signoff/kaogmtank_crossings.toml` holds the core bench's
range to 4% at the four crossings nearest the limit (ff, wcs, 1.32 V at -40 and 85 C; tt, 1.32 V,
-40 C with typical and with wcs passives), each at the code found above, which the configuration
gives as a corner parameter in place of the supply table of `benches/bank_code.sp`. The bandsel
bench, run once at those four crossings (scratch configuration, R1 6 um, extracted core), picked
the same codes: 7 at ff, wcs, 1.32 V, -40 C (freq_error 0.037%), 6 at ff, wcs, 1.32 V, 85 C
(0.339%), 9 at tt, 1.32 V, -40 C (0.063%) and 7 at tt, wcs, 1.32 V, -40 C (0.755%). Each took
40 to 45 CPU-minutes with six to eight other runs on the machine, so the search does not run at
the crossings in CI.

## Start-up when hot

The pairs' conductance falls with temperature at a fixed tail current, while the tank's loss hardly
moves (at slow_cold corner models, 7.14 mS of pairs against 3.80 mS of loss at -40 C and 6.21
against 3.83 mS at 85 C, 1.08 V, the extracted core of commit 0159acd with the split sources edited
into its netlist). So the loop gain is least hot, and the design misses 1.8 at five of the twelve
crossings (commit ea2388d, extracted, capacitance only):

| corner | -40 C, 1.08 V | -40 C, 1.32 V | 85 C, 1.08 V | 85 C, 1.32 V |
|---|---|---|---|---|
| slow_cold models (ss) | 1.85 | 2.02 | 1.59 | 1.70 |
| tt | 1.93 | 2.06 | 1.66 | 1.75 |
| fast_hot models (ff) | 2.00 | 2.11 | 1.73 | 1.81 |

Three attempts at the hot crossings:
- Attempt 1, more tail current. At ss, 85 C and 1.08 V, trim 5 and 6 in place of 4 (5% and 10%
  more current) raised the loop gain from 1.62 to 1.67 and 1.72 (the edited core of commit 0159acd,
  direct pair 100 um, 8 um caps). Reaching 1.8 would take about 20% more tail current, about
  1.5 mW, and the power at tt is 9.56 mW against 10 (power bench, commit ea2388d).
- Attempt 2, a shorter feedback pair. At 0.22 um the least crossing is 1.84, but the worst range
  falls to 2.76%, and at 0.2 um 1.98 with 2.38% (table above).
- Attempt 3, more degeneration cap and a wider direct pair. The best hot figure at L 0.25 um is
  1.68 (180 um, 8 um caps), at a range of 3.35% and with code 8 at 4.54 GHz.

A loop gain of 1.8 at every crossing therefore costs the 4% range within 10 mW on this topology.
The crossings stay listed in `signoff/pending` with their figures, and the loop gain with wire
resistance is the check that start-up survives them (`make rc-run`, Resistance-extracted core).

## Failures while the lead was built

- The loop_gain bench on the resistance-extracted core stopped at its pairs-off operating point
  (`make rc-run` at slow_cold, circuit of commit f098b0b): gmin and source stepping both failed and
  every node read nan. With en low the split direct sources and the tail's inner nodes have no DC
  path but through off devices, which the many resistor nodes of that netlist leave singular. The
  resistance-extracted configuration now puts a 1 TOhm shunt on every node (`rshunt=1e12`), a
  conductance of 1e-12 S against the tank's 3.8 mS, and the run gives 1.54 / 1.59.
- The degeneration-cap fault (19 um caps) stopped `make layout` with "the direct tail riser misses
  the source bar": the wider caps push the source rails out past the fixed Metal5 riser. The riser
  now starts at the rail's outer edge when the rail lies beyond it, and the script still stops if
  the riser would reach the bank's caps. The design's own layout did not change (same extraction).
- The band search at slow_cold picked code 8, not the table's 7, once the tank was centred again
  (The direct pair's lead on the drawn core), and the code table follows it.
- The model's fit found no resonance at code 0 at fast_hot with the msb_units fault, so the fault
  gave no value and was not caught (CI cost, Loop-gain crossings and the degeneration-cap fault).
  The fit's sweep now reaches 6.5 GHz.

## The real-number model

`model/vco_model.sv` takes f = 1 / (2 pi sqrt(Ld C)) per side, with C the fixed capacitance, the
capacitance of each bank bit that is on, and a fine term against vtune (piecewise linear over five
points at code 8), and the swing against vtune over the same points. Ld is read from the
transformer model. The model bench (`meas/model.tcl`, with `model/fit.tcl`) fits it at each corner
from runs of the whole circuit with the extracted core:
- small-signal runs (the tank's resonance from a differential test current) at codes 0, 1, 2, 4
  and 8 give how the bank's capacitance divides among the bits;
- transients from each run's own operating point with a 0.5 V differential start, timed over 6 to
  18 ns, at codes 0, 8 and 15
  (mid-control) set the fixed capacitance and one scale on the bits by least squares, and at code
  8 with vtune at 0.40, 0.525, 0.65, 0.775 and 0.90 V give the fine curve and the swing;
- transients at codes 3 and 12, which the fit does not use, and again 0, 8 and 15 are compared
  with the model.

Two attempts came first:
- Attempt 1: the fine curve from the small-signal runs, scaled on each half to the transients at
  0.4 and 0.9 V. The small-signal resonance at code 8 is 4.629 GHz against 4.902 GHz oscillating
  (tt), since the pairs' capacitance at their operating point differs from its average over a
  full swing, and its fine curve spans 1.9% against 6.1%, steepest at the top end instead of at
  0.54 V. The scale needed was 8.3 on the low half and 1.5 on the high half, so the shape was
  wrong. The fine curve is now the transients' own.
- Attempt 2: the bits straight from the small-signal runs, with the fixed capacitance moved onto
  the transient at code 8. Code 15 was then 0.56% off at tt, code 12 0.29%, code 0 0.24%: the
  pairs' capacitance under a full swing follows the swing, which falls as the code rises. A scale
  on the bits, fitted with the fixed part on codes 0, 8 and 15, took the worst code to 0.18%.

Model bench at each corner (signoff sim, extracted core, commit 2ce6f21 and later):

| corner | worst code | codes 3 and 12 (not fitted) | bank scale | band search, worst channel | CPU time |
|---|---|---|---|---|---|
| tt | 0.176% (code 8) | 0.063%, 0.078% | 1.050 | 0.694% | 200 s |
| slow_cold | 0.260% (code 8) | 0.154%, 0.121% | 1.117 | 0.858% | |
| fast_hot | 0.101% (code 8) | 0.036%, 0.036% | 1.022 | 0.671% | |

The band search runs band_select around the model with the product's settings (clk_ref 40 MHz,
count_clk f/16, window 128 cycles) at 18 channels from 4.800 to 4.967 GHz. Its worst channel sits
halfway across the step between codes 7 and 8, the largest of the band (92 MHz at slow_cold, 1.9%,
against 60 MHz between codes 8 and 9): each bit's switch and plate wiring add a fixed off-state
capacitance, so the small bits step less than their share and the MSB more than the seven below
it plus one LSB (fitted bits 37, 81, 168 and 341 fF per side at tt). With the MSB given the LSB's
unit count in the size table (planted fault msb_units, model bench at tt on a patched copy), the
seven missing units take their off-state capacitance with them too, so code 15 oscillates at
5.117 GHz (transistor run), every channel ends on code 15, and the search misses the lowest channel
by 6.6%.

## Band-select logic

- The 14-bit saturating counter closed at -0.40 ns in a check synthesis (Yosys, then OpenSTA on the
  slow 1.08 V, 125 C library with a 5% late derate, `flow/check_synthesis.tcl`, outside CI). It is
  now a 4-bit low part and an 8-bit high part stepped by a flag registered one edge ahead of the low
  part's wrap, with a sticky overflow that reads as the old saturated value; 12 bits hold the
  longest window (256 clk_ref cycles) up to 640 MHz. The same check gives +1.23 ns.
- The self-checking bench found that a count_clk stopped with the gate open left the logic waiting
  in DRAIN for ever. DRAIN now gives up after 16 clk_ref cycles and reads that window as zero.
- Logic bench (`meas/logic.tcl`, signoff sim at tt on the model fitted there): failures 0 over 33
  searches, unknown outputs after reset 0 (21 output bits), 167 s of CPU time, most of it the fit.
  With the final comparison reversed (planted fault final_comparison) the bench counts 29 failures.
  Its near-tie tolerance is two counts of the final window, since each of the two final counts may
  be one count off the model's.
- Stock flow (`flow/run.tcl`, signoff sim): no routing violations, setup slack 1.058 ns (slow
  corner, count_clk) and hold slack 0.117 ns (fast corner, clk_ref), 202 s of CPU time. With the old
  counter the same flow closed at 0.254 ns once routed.
