* kaogmtank phase-noise estimate: Leeson tank term and the tuning path's FM term
.include spice/transformer.spice
.include spice/vco_core.spice
.include spice/v2i.spice
.include spice/kaogmtank_vco.spice

* SUPPLY AND BIAS
* The pin resistors and the bias source's resistance stand for the synthesizer
* and the reference, whose noise is not the macro's, so they are noiseless.
* Rtune alone would add 4 nV/rtHz at vtune, near the whole FM budget.
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Rbias_source vdd ibias 10meg noisy=0

* PINS: trim 4, bank 8
* vtune, en and the start swing move between runs through alterparam and reset,
* so that each run starts from its own operating point. vtune carries an AC
* value only in the tuning-path noise run, which needs one for its input.
.param vtune_level=0.65 en_on=1 start_swing=1m tune_ac=0
Ven en_drive 0 {vdd * en_on}
Ren en_drive en 1k noisy=0
Vtune_source vtune_drive 0 dc {vtune_level} ac {tune_ac}
Rtune vtune_drive vtune 1k noisy=0
Vref_source vref_drive 0 0.65
Rref vref_drive vref 1k noisy=0
Vhigh high 0 {vdd}
Rtrim2 high trim2 1k noisy=0
Rtrim1 0 trim1 1k noisy=0
Rtrim0 0 trim0 1k noisy=0
Rbank3 high bank3 1k noisy=0
Rbank2 0 bank2 1k noisy=0
Rbank1 0 bank1 1k noisy=0
Rbank0 0 bank0 1k noisy=0

Xdut vdd 0 ibias en vtune vref trim0 trim1 trim2 bank0 bank1 bank2 bank3 out_p out_n kaogmtank_vco
XCload_p out_p 0 cap_cmim w=8.165u l=8.165u
XCload_n out_n 0 cap_cmim w=8.165u l=8.165u

* TANK PROBE
* AC-only differential current into the tank for the impedance and the noise
* transfer; it carries no DC and no transient signal.
Iprobe xdut.tank_n xdut.tank_p dc 0 ac 1

* DIRECT SOURCE MEAN
* The direct pair's sources are split by the degeneration MIM, each fed by its
* own tail half. Their mean follows the direct side's current, which sets the
* split, so the tuning-path noise run takes its output there. The probe is
* noiseless and draws no current.
Emean_p direct_half 0 xdut.xcore.direct_p 0 0.5
Emean_n direct_mean direct_half xdut.xcore.direct_n 0 0.5

.ic v(xdut.tank_p)={start_swing / 2} v(xdut.tank_n)={-start_swing / 2}
* trapezoidal rule at a fixed step, as in the tune bench (no KLU, which breaks .noise)
.options method=trap reltol=1e-3
.tran 1p 40n 0 2.5p

.control
* OSCILLATION AT MID-SCALE: frequency, amplitude, power
run
let vtank = v(xdut.tank_p) - v(xdut.tank_n)
let supply = -i(vdd)
meas tran mid_pp pp vtank from=25n to=40n
echo "mid_swing_vpp = $&mid_pp" > noise_values.txt
if mid_pp < 0.4
  echo "noise: the tank swings $&mid_pp Vpp at mid-scale, under 0.4 Vpp, so it is not oscillating"
  quit
end
meas tran first when vtank=0 rise=100
meas tran last when vtank=0 rise=150
let f0_hz = 50 / (last - first)
meas tran tank_high max vtank from=25n to=40n
meas tran tank_low min vtank from=25n to=40n
let amplitude = (tank_high - tank_low) / 2
meas tran supply_avg avg supply from=25n to=40n
* Ibias is drawn from vdd, so i(vdd) already carries it
let power_mw = @vdd[dc] * supply_avg * 1e3
let short_stop = 82 / f0_hz
set f0_value = "$&f0_hz"
set amplitude_value = "$&amplitude"
set power_value = "$&power_mw"
set short_stop_value = "$&short_stop"

* TUNING CURVE FROM SHORT RUNS
* Each point starts from a 0.5 V differential swing and is timed over cycles 25
* to 75. Five points span the control range, then four halvings of the steepest
* secant close on the largest local Kvco over a 7.8 mV step. Timed over cycles
* 100 to 150 instead, a 10 mV slope moved by 0.1%, but the 0.9 V point had not
* settled and the range read 0.04 points low (extracted core, tt). Figures are
* kept in a plot of their own, since each run makes a new one.
setplot new
set curve = $curplot
let point = vector(9)
let vtune = 0 * point
let frequency = 0 * point
let swing = 0 * point
let index = 0
alterparam start_swing = 0.5

foreach pass 1 2 3 4 5 6 7 8 9
  setplot $curve
  if index eq 5
    let slope = (frequency[1,4] - frequency[0,3]) / (vtune[1,4] - vtune[0,3])
    let steepest = 0
    let step = 1
    while step < 4
      if slope[step] > slope[steepest]
        let steepest = step
      end
      let step = step + 1
    end
    let low_v = vtune[steepest]
    let low_hz = frequency[steepest]
    let high_v = vtune[steepest + 1]
    let high_hz = frequency[steepest + 1]
  end
  if index < 5
    let level_v = 0.4 + 0.125 * index
  else
    let level_v = (low_v + high_v) / 2
  end
  set level = "$&level_v"

  alterparam vtune_level = $level
  reset
  tran 1p $short_stop_value 0 2.5p
  let vtank = v(xdut.tank_p) - v(xdut.tank_n)
  meas tran cycle_first when vtank=0 rise=25
  meas tran cycle_last when vtank=0 rise=75
  meas tran window_pp pp vtank from=$&cycle_first to=$&cycle_last
  let {$curve}.vtune[{$curve}.index] = $level
  let {$curve}.frequency[{$curve}.index] = 50 / (cycle_last - cycle_first)
  let {$curve}.swing[{$curve}.index] = window_pp
  let {$curve}.index = {$curve}.index + 1

  * keep the steeper half
  setplot $curve
  if index > 5
    let level_v = vtune[index - 1]
    let middle_hz = frequency[index - 1]
    if (middle_hz - low_hz) / (level_v - low_v) >= (high_hz - middle_hz) / (high_v - level_v)
      let high_v = level_v
      let high_hz = middle_hz
    else
      let low_v = level_v
      let low_hz = middle_hz
    end
  end
end

setplot $curve
set wr_singlescale
set wr_vecnames
wrdata kvco_points.dat vtune frequency swing
let range_pct = 200 * abs(frequency[4] - frequency[0]) / (frequency[4] + frequency[0])
let centre = (low_v + high_v) / 2
set range_value = "$&range_pct"
set centre_value = "$&centre"

* LOADED TANK Q, PAIRS OFF
alterparam vtune_level = 0.65
alterparam en_on = 0
reset
ac lin 801 3.5e9 6.5e9
let zdiff = mag(v(xdut.tank_p) - v(xdut.tank_n))
meas ac z_peak max zdiff
meas ac f_peak max_at zdiff
let z_half = z_peak / sqrt(2)
meas ac f_lower when zdiff=$&z_half rise=1
meas ac f_upper when zdiff=$&z_half fall=1
let q = f_peak / (f_upper - f_lower)
set q_value = "$&q"

* NOISE FACTOR AT THE OPERATING POINT
* F is the whole output noise over that of the tank's own loss resistors, at
* the oscillation frequency. Both see the same transfer to the tank.
alterparam en_on = 1
reset
noise v(xdut.tank_p, xdut.tank_n) iprobe lin 1 $f0_value $f0_value 1
let tank_noise = onoise_r.xdut.xtransformer.rdp^2 + onoise_r.xdut.xtransformer.rdn^2 + onoise_r.xdut.xtransformer.rsp^2 + onoise_r.xdut.xtransformer.rsn^2
let noise_factor = onoise_spectrum^2 / tank_noise

* SIGNAL POWER IN THE LOADED TANK: Rp = Q w L across the whole primary
let rp = $q_value * 2 * pi * $f0_value * 1.18e-9
let signal_w = $amplitude_value^2 / 2 / rp
set noise_factor_value = "$&noise_factor"
set signal_value = "$&signal_w"

* TUNING-PATH NOISE REFERRED TO VTUNE, AT THE STEEPEST STEP
* The output is the direct sources' mean less tail_feedback, which carries the
* split: each tail half's mirror noise reaches it, and vtune moves both sides
* apart. Noise that differs between the two direct halves leaves the mean and
* does not move the split. The kit's poly resistors make thermal noise here
* (rppd gives 4kTR, no flicker).
alterparam vtune_level = $centre_value
alterparam tune_ac = 1
reset
noise v(direct_mean, xdut.tail_feedback) vtune_source lin 1 1e6 1e6 1
let vn_vtune = inoise_spectrum
let gain = onoise_spectrum / inoise_spectrum
let vn_degeneration = sqrt(onoise_n.xdut.xv2i.xpair.xr1.nr1^2 + onoise_n.xdut.xv2i.xpair.xr2.nr1^2) / gain

echo "noise_factor = $noise_factor_value" >> noise_values.txt
echo "signal_w = $signal_value" >> noise_values.txt
echo "f0_hz = $f0_value" >> noise_values.txt
echo "q = $q_value" >> noise_values.txt
echo "power_mw = $power_value" >> noise_values.txt
echo "range_pct = $range_value" >> noise_values.txt
echo "vn_vtune = $&vn_vtune" >> noise_values.txt
echo "vn_vtune_at = $centre_value" >> noise_values.txt
echo "vn_degeneration = $&vn_degeneration" >> noise_values.txt
echo "q_loaded = $q_value"
echo "noise_factor = $noise_factor_value"
echo "amplitude_v = $amplitude_value"
.endc
.end
