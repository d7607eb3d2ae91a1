# kaogmtank datasheet

kaogmtank is a 4.9 GHz LC VCO hard macro on IHP SG13G2 for the synthesizer of a 2.4 GHz Wi-Fi and
Bluetooth transceiver, whose divide-by-two makes the quadrature LO. It covers the LO channels of
4.800 to 4.967 GHz at every corner of process, supply and temperature. The tank holds no varactor:
fine tuning moves tail current between two cross-coupled PMOS pairs, one of which returns through
the tank transformer's secondary, and a 4-bit MIM bank sets the band. The band-select logic counts
the divided VCO against a reference with the control held at mid-scale and picks the bank code.

Figures below name the run that made them and say whether it ran on the extracted core (both pairs,
the tail source and the coarse bank drawn and extracted, capacitance only; the V-to-I and the buffer
as schematics with estimated wire loads), on the schematic, or on the real-number model. The
transformer is a lumped model in every run. The pairs and the buffer's input pair use the kit's RF
model (rfmode=1) in every run on the present design.

Trim code 4 is the only code for use: at code 3 the start-up loop gain falls to 1.76 to 1.80 at
the three corners, under the 1.8 that the design keeps, and code 5 leaves little margin under the
10 mW of supply power (README, Pins). The start-up loop gain is under 1.8 at 85 C (1.59 at ss and
1.08 V), and there the first start after enable does not settle at once (below).

## Pins

| pin | direction | meaning |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ibias | in | 50 uA into the pin |
| en | in | high to run; low stops the oscillator, but the plate-bias dividers of the clear bank bits and the V-to-I's follower still draw current from vdd |
| vtune | in | control, 0.4 to 0.9 V; frequency rises with vtune |
| vref | in | the synthesizer's mid-scale, 0.65 V |
| trim[2:0] | in | tail mirror ratio 16 (code 0) to 23 (code 7), 20 at code 4 (about 6.2 mA of tail); use code 4 |
| out_p, out_n | out | buffered differential output, for 100 fF a side |
| clk_ref | in | reference clock, 40 MHz |
| rst_n | in | asynchronous reset of the band-select logic, active low |
| cal_start | in | a rising edge starts a band search |
| mid_ready | in | the synthesizer asserts it once vtune has settled at vref |
| count_clk | in | the synthesizer's divided output, f/16, at most 340 MHz |
| target[11:0] | in | expected count over the long window, rounded to nearest |
| window[1:0] | in | search window of 16 << window clk_ref cycles; 3 (128 cycles) in the product |
| bank_manual[3:0], manual | in | bank override for test |
| cal_busy, cal_done, hold_mid | out | search state; vtune must be held at vref while hold_mid is high |

## Operating conditions

| condition | range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| bias current | 50 uA into ibias |
| control voltage | 0.4 to 0.9 V |
| output load | 100 fF a side (the divider's input) |
| corners judged | tt (1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C, resistors, MIM and HBT at wcs), fast_hot (ff, 1.32 V, 85 C, bcs) |

## Band search

With cal_start the logic raises hold_mid and cal_busy, and waits for mid_ready. Each trial code then
settles for 8 clk_ref cycles (200 ns at 40 MHz, more than five time constants of the slowest bank
plate) and count_clk is counted over 16 << window cycles. A count above the target keeps the trial
bit, since frequency falls as the code rises. After four steps the codes c and c+1 are counted again
over twice the window, and the nearer one is kept. A search with the product window takes 25.6 us of
windows and about 27 us in all. target is the count expected over the long window, for example
round(f / 16 x 256 / 40 MHz) = 1960 for 4.9 GHz. Windows shorter than 128 cycles are for test only.
If count_clk stops, each window reads zero and the search ends on code 0.

## Results

The rows of the specification from the clean-clone run of `.ci/run` on commit 4335e0a. The tune,
band-search, start-up, power and noise rows ran on the extracted core with the pairs and the
buffer's input pair on the kit's RF model; the loop row on the V-to-I and the tail source as
schematics; the model rows on the model fitted at that corner from runs of the extracted core. The
tune bench runs at the code that the band search picks at each corner.

| figure | limit | tt | slow_cold | fast_hot | from |
|---|---|---|---|---|---|
| bank code that the search picks for 4.9 GHz | | 9 | 8 | 9 | extracted core |
| frequency error at mid-control after the band search | at most 1% | 0.401% | 0.204% | 0.395% | extracted core |
| fine tuning range at that code | at least 4% | 4.78% | 5.10% | 5.12% | extracted core |
| Kvco ratio over the central 80% | at most 2.5 | 1.42 | 1.82 | 1.21 | extracted core |
| least and largest Kvco over the central 80% | | 382 to 542 MHz/V | 350 to 638 MHz/V | 458 to 556 MHz/V | extracted core |
| least differential tank swing | at least 400 mVpp | 1108 mVpp | 982 mVpp | 1130 mVpp | extracted core |
| mid-control frequency at that code | | 4.880 GHz | 4.890 GHz | 4.919 GHz | extracted core |
| fine range and Kvco ratio over 8 mismatch samples | at least 4%, at most 2.5 | 4.62% to 5.01%, 1.39 to 1.46 | | | extracted core |
| start-up loop gain, least of vtune 0.4 and 0.9 V | at least 1.8 | 1.84 | 1.85 | 1.81 | extracted core, at code 8 |
| start-up loop gain at 85 C, 1.08 / 1.32 V | at least 1.8 | 1.66 / 1.75 | 1.59 / 1.71 | 1.73 / 1.81 | extracted core, at code 8 |
| enable to 90% of final amplitude | at most 50 ns | | 17.3 ns | | extracted core |
| supply power, buffer included | at most 10 mW | 9.61 mW | | | extracted core |
| V-to-I replica loop, phase margin | at least 45 deg | 56.5 deg | 61.1 deg | 60.2 deg | schematic |
| phase noise at 1 MHz, tank and FM terms (stretch) | -105 dBc/Hz | -93.97 dBc/Hz | -93.28 dBc/Hz | -93.95 dBc/Hz | extracted core, estimate |
| model against transistors, worst of codes 0, 3, 8, 12, 15 | at most 1% | 0.107% | 0.172% | 0.056% | model |
| band search over 4.800 to 4.967 GHz, worst channel | at most 1% | 0.69% | 0.78% | 0.50% | model |

The loop gain at slow_cold and fast_hot is the run's figure at those corners' own temperature and
supply, which are crossings of the loop_gain row. CI does not run that bench at 27 C and 1.20 V, so
the figure at tt is from the loop_gain bench run once there on the same commit (`signoff sim` with
`--at`).

The start-up loop gain is under 1.8 at 85 C, where the pairs have lost about 13% of their
conductance, and it stays open in the design. At 85 C, and at the typical and fast corners, the
first start after enable overshoots, dies out and starts again once the bias has settled, so the
amplitude settles later than its first rise through 90% of the final value, which is what the
start-up bench times. No run that times the last rise through 90% has been made there, so no
start-up time is given for those conditions.

The device voltages that the design notes give (Device voltages) are the peaks of steady
oscillation, all inside the 1.6 V that the kit's model cards allow. At fast_hot and at ff, 1.32 V,
-40 C the first start after enable takes the pairs' terminal voltages past that 1.6 V bound for
several nanoseconds.

The logic bench and the reset test passed with no failure and no unknown output, and the flow gave
no violation, 1.058 ns of setup slack and 0.117 ns of hold slack (same run). The phase noise
is an estimate: ngspice has no periodic noise analysis and its devices are silent in transient, so
the noise factor comes from `.noise` at the operating point, the loaded tank Q from an `.ac` run,
and the signal power from a transient, put into Leeson's formula, and the tuning path's FM term is
added in power. The FM term (-93.37 dBc/Hz at slow_cold) dominates: the tuning path's noise
reaches the frequency through a Kvco of up to 645 MHz/V (the noise bench's steepest local slope at
slow_cold; 565 MHz/V at tt and 569 MHz/V at fast_hot). The plots below are from the same run.

![frequency against vtune](datasheet_frequency.png)

![Kvco against vtune](datasheet_kvco.png)

The band at every code, from the model of each corner, with the transistor runs that check it:

![band at every code](datasheet_band.png)

On the core before the direct pair's lead, the largest step within the channel range lay between
codes 7 and 8 (80 MHz at slow_cold, against 54 MHz between codes 8 and 9, model of the rehearsal of
commit 2f37805), which set the worst channel of the model's band search. The steps of the present
core have not been tabulated.

![start-up at slow_cold](datasheet_startup.png)

## For the synthesizer

These come from recorded runs outside CI, with the model bench's transistor runs of the whole
circuit on the extracted core (signoff sim with --at, commit a1ec07a, on the layout before the tank
wiring was widened and the centring MIM resized, which put code 8 back within 0.02%), at code 8
and tt process. They predate the direct pair's lead, which widened the fine range, and have not
been run again on the present core.

| figure | value | run |
|---|---|---|
| supply pushing at mid-control | -40 MHz/V (4.9044 GHz at 1.14 V, 4.8997 GHz at 1.26 V) | model bench at tt, vdd 1.14 and 1.26 V, transistor runs |
| drift from -40 to 85 C at mid-control | -96 MHz, -0.77 MHz/K (4.9501 to 4.8538 GHz, 1.96%) | model bench at tt, temp -40 and 85 C, transistor runs |
| fine range at -40 C | 4.788 to 5.044 GHz | same |
| fine range at 85 C | 4.692 to 4.996 GHz | same |

A band chosen at one end of the temperature range should still reach its channel at the other. On
the models fitted at -40 and 85 C
(`tclsh meas/band_lock.tcl CHOSEN OTHER`), every one of the 18 channels from 4.800 to 4.967 GHz
stays inside the fine range of its code at the other end: chosen at -40 C and heated to 85 C, the
least margin is 0.11% (channel 4809.8 MHz on code 11, whose reach at 85 C ends at 4.8149 GHz);
chosen at 85 C and cooled to -40 C, it is 0.72%. The first of these is thin: a band chosen cold
near the top of its code's reach leaves little room once the die has warmed.

## Layout

![vco_core layout](vco_core_layout.png)

The drawn core is 635 by 200 um: both pairs on the symmetry axis under the tank ports, with the
direct pair's degeneration caps on the axis between its two wells, the coarse bank below them with
each bit split about the axis, and the tail source with its two direct halves at the bottom. It has
zero DRC errors in the kit's deck and matches its schematic in LVS.

Every figure above is from the core extracted with capacitance only. Extracted with wire
resistance too (`make rc-run`, slow_cold, commit f0dc4ad, code 7), the loop gain falls from 1.85 to
1.54 at vtune 0.4 V (1.59 at 0.9 V) and the least swing to 807 mVpp, while the fine range reads
5.72% with a Kvco ratio of 1.48, and start-up takes 18.7 ns. tt and fast_hot have not been run with
wire resistance (README, Drawn core).
