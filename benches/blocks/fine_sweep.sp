* kaogmtank fine Kvco sweep: vtune 0.40 to 0.90 V in 10 mV steps at bank code 8
.include spice/transformer.spice
.include spice/vco_core.spice
.include spice/v2i.spice
.include spice/kaogmtank_vco.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Rbias_source vdd ibias 10meg

* PINS: en high, trim 4, bank 8, vtune moved between runs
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
Rbank3 high bank3 1k
Rbank2 0 bank2 1k
Rbank1 0 bank1 1k
Rbank0 0 bank0 1k

Xdut vdd 0 ibias en vtune vref trim0 trim1 trim2 bank0 bank1 bank2 bank3 out_p out_n kaogmtank_vco
XCload_p out_p 0 cap_cmim w=8.165u l=8.165u
XCload_n out_n 0 cap_cmim w=8.165u l=8.165u

* Every point starts from its own operating point with a 1 mV seed, so no
* point inherits the settling of another; cycles 100 to 150 are timed.
.ic v(xdut.tank_p)=0.5m v(xdut.tank_n)=-0.5m
.tran 1p 40n 0 2p
.save v(xdut.tank_p) v(xdut.tank_n)

.control
echo "vtune frequency swing" > fine_sweep.dat
let step = 0
while step <= 50
  let level = 0.40 + 0.01 * step
  alterparam vtune_level = $&level
  reset
  run
  let vtank = v(xdut.tank_p) - v(xdut.tank_n)
  meas tran first when vtank=0 rise=100
  meas tran last when vtank=0 rise=150
  meas tran high max vtank from=$&first to=$&last
  meas tran low min vtank from=$&first to=$&last
  let frequency = 50 / (last - first)
  let swing = high - low
  echo "$&level $&frequency $&swing" >> fine_sweep.dat
  let step = step + 1
end
.endc
.end
