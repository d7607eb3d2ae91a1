* kaogmtank phase-noise estimate: Leeson from .noise and the loaded tank Q
.include spice/transformer.spice
.include spice/vco_core.spice
.include spice/v2i.spice
.include spice/kaogmtank_vco.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Rbias_source vdd ibias 10meg

* PINS: trim 4, bank 8; vtune moved between runs
* vtune and en move between runs through alterparam and reset, so that each
* run starts from its own operating point.
.param vtune_level=0.65 en_on=1
Ven en_drive 0 {vdd * en_on}
Ren en_drive en 1k
Vtune_source vtune_drive 0 {vtune_level}
Rtune vtune_drive vtune 1k
Vref_source vref_drive 0 0.65
Rref vref_drive vref 1k
Vhigh high 0 {vdd}
Rtrim2 high trim2 1k
Rtrim1 0 trim1 1k
Rtrim0 0 trim0 1k
Rbank3 high bank3 1k
Rbank2 0 bank2 1k
Rbank1 0 bank1 1k
Rbank0 0 bank0 1k

Xdut vdd 0 ibias en vtune vref trim0 trim1 trim2 bank0 bank1 bank2 bank3 out_p out_n kaogmtank_vco
XCload_p out_p 0 cap_cmim w=8.165u l=8.165u
XCload_n out_n 0 cap_cmim w=8.165u l=8.165u

* TANK PROBE
* AC-only differential current into the tank for the impedance and the noise
* transfer; it carries no DC and no transient signal.
Iprobe xdut.tank_n xdut.tank_p dc 0 ac 1

.ic v(xdut.tank_p)=0.5m v(xdut.tank_n)=-0.5m
.tran 1p 40n 0 2p

.control
* OSCILLATION AT MID-SCALE: frequency, amplitude, power
run
let vtank = v(xdut.tank_p) - v(xdut.tank_n)
let supply = -i(vdd)
meas tran first when vtank=0 rise=100
meas tran last when vtank=0 rise=150
let f0_hz = 50 / (last - first)
meas tran tank_high max vtank from=25n to=40n
meas tran tank_low min vtank from=25n to=40n
let amplitude = (tank_high - tank_low) / 2
meas tran supply_avg avg supply from=25n to=40n
* Ibias is drawn from vdd, so i(vdd) already carries it
let power_mw = @vdd[dc] * supply_avg * 1e3
set f0_value = "$&f0_hz"
set amplitude_value = "$&amplitude"
set power_value = "$&power_mw"

* FINE RANGE FROM TWO SHORT RUNS AT THE ENDS OF THE CONTROL RANGE
alterparam vtune_level = 0.4
reset
run
let vtank = v(xdut.tank_p) - v(xdut.tank_n)
meas tran first_low when vtank=0 rise=100
meas tran last_low when vtank=0 rise=150
let f_low = 50 / (last_low - first_low)
set f_low_value = "$&f_low"
alterparam vtune_level = 0.9
reset
run
let vtank = v(xdut.tank_p) - v(xdut.tank_n)
meas tran first_high when vtank=0 rise=100
meas tran last_high when vtank=0 rise=150
let f_high = 50 / (last_high - first_high)
let range_pct = 200 * abs(f_high - $f_low_value) / (f_high + $f_low_value)
set range_value = "$&range_pct"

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

echo "noise_factor = $&noise_factor" > noise_values.txt
echo "signal_w = $&signal_w" >> noise_values.txt
echo "f0_hz = $f0_value" >> noise_values.txt
echo "q = $q_value" >> noise_values.txt
echo "power_mw = $power_value" >> noise_values.txt
echo "range_pct = $range_value" >> noise_values.txt
echo "q_loaded = $q_value"
echo "noise_factor = $&noise_factor"
echo "amplitude_v = $amplitude_value"
.endc
.end
