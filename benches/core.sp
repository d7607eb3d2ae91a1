* kaogmtank fine range at the searched bank code with the drawn core: vtune 0.4 and 0.9 V
.include spice/transformer.spice
.include spice/vco_core.spice
.include build/xschem/v2i_pair.spice
.include build/xschem/v2i_sink.spice
.include build/xschem/out_buffer.spice
.include spice/v2i.spice
.include spice/kaogmtank_vco.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Rbias_source vdd ibias 10meg

* PINS: en high, trim 4; vtune moved between the two runs
.param vtune_level=0.4
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vtune_source vtune_drive 0 {vtune_level}
Rtune vtune_drive vtune 1k
Vref_source vref_drive 0 0.65
Rref vref_drive vref 1k
Vhigh high 0 {vdd}
Rtrim2 high trim2 1k
Rtrim1 0 trim1 1k
Rtrim0 0 trim0 1k
.include benches/bank_code.sp

Xdut vdd 0 ibias en vtune vref trim0 trim1 trim2 bank0 bank1 bank2 bank3 out_p out_n kaogmtank_vco
XCload_p out_p 0 cap_cmim w=8.165u l=8.165u
XCload_n out_n 0 cap_cmim w=8.165u l=8.165u

* Each run starts from its own operating point with a 0.5 V differential swing,
* as the tune bench does, and is timed over cycles 70 to 120. Against a 1 mV
* seed timed over cycles 100 to 150 in 34 ns, this takes 21% fewer time points
* and reads the range 0.002 to 0.006 points higher, and against the same start
* timed over cycles 150 to 200 0.002 to 0.010 points higher (extracted core, tt,
* slow_cold, fast_hot and two 1.32 V, -40 C crossings with wcs passives).
.ic v(xdut.tank_p)=0.25 v(xdut.tank_n)=-0.25
* trapezoidal rule at a fixed step, as in the tune bench
.options klu method=trap reltol=1e-3
.tran 1p 26n 0 2.5p
.save v(xdut.tank_p) v(xdut.tank_n)

.control
run
let vtank = v(xdut.tank_p) - v(xdut.tank_n)
meas tran first_low when vtank=0 rise=70
meas tran last_low when vtank=0 rise=120
meas tran swing_low pp vtank from=$&first_low to=$&last_low
let f_low = 50 / (last_low - first_low)
set f_low_value = "$&f_low"
set swing_low_value = "$&swing_low"

alterparam vtune_level = 0.9
reset
run
let vtank = v(xdut.tank_p) - v(xdut.tank_n)
meas tran first_high when vtank=0 rise=70
meas tran last_high when vtank=0 rise=120
meas tran swing_high pp vtank from=$&first_high to=$&last_high
let f_high = 50 / (last_high - first_high)

let range_pct = 200 * abs(f_high - $f_low_value) / (f_high + $f_low_value)
let f_low_ghz = $f_low_value / 1e9
let f_high_ghz = f_high / 1e9
let bank_code = (8 * @vbank3[dc] + 4 * @vbank2[dc] + 2 * @vbank1[dc] + @vbank0[dc]) / @vdd[dc]
echo "bank_code = $&bank_code"
echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
echo "swing_low_vpp = $swing_low_value"
echo "swing_high_vpp = $&swing_high"

* A tank that rings down still crosses zero at its resonance, so the range is
* printed only when both runs oscillate at the specification's least swing.
let least = $swing_low_value
if swing_high < least
  let least = swing_high
end
if least >= 0.4
  echo "range_pct = $&range_pct"
else
  echo "core: the tank swings $&least Vpp at most, under 0.4 Vpp, so it is not oscillating"
end
.endc
.end
