* kaogmtank supply power while oscillating, buffer loaded
.include spice/transformer.spice
.include spice/vco_core.spice
.include spice/v2i.spice
.include spice/kaogmtank_vco.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Rbias_source vdd ibias 10meg

* PINS: en high, vtune at mid-scale, trim 4, bank 8
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vtune_source vtune_drive 0 0.65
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

.ic v(xdut.tank_p)=0.5m v(xdut.tank_n)=-0.5m
* trapezoidal rule at a fixed step, as in the tune bench
.options klu method=trap reltol=1e-3
.tran 1p 60n 0 2.5p
.save v(xdut.tank_p) v(xdut.tank_n) i(vdd) i(ibias)

.control
run
let supply = -i(vdd)
let vtank = v(xdut.tank_p) - v(xdut.tank_n)
meas tran supply_avg avg supply from=30n to=60n
meas tran tank_high max vtank from=30n to=60n
meas tran tank_low min vtank from=30n to=60n
* Ibias is drawn from vdd, so i(vdd) already carries it
let power_mw = @vdd[dc] * supply_avg * 1e3
let swing_mvpp = (tank_high - tank_low) * 1e3
echo "power_mw = $&power_mw"
echo "swing_mvpp = $&swing_mvpp"
.endc
.end
