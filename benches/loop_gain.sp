* kaogmtank start-up loop gain: tank admittance at the operating point, pairs on and off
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

* PINS: bank 8; trim 4 unless trim_code is set; en and vtune set for each run
.param vtune_level=0.4 en_on=1 trim_code=4
Ven en_drive 0 {vdd * en_on}
Ren en_drive en 1k
Vtune_source vtune_drive 0 {vtune_level}
Rtune vtune_drive vtune 1k
Vref_source vref_drive 0 0.65
Rref vref_drive vref 1k
Vhigh high 0 {vdd}
Vtrim2 trim2_drive 0 {vdd * floor(trim_code / 4)}
Rtrim2 trim2_drive trim2 1k
Vtrim1 trim1_drive 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
Rtrim1 trim1_drive trim1 1k
Vtrim0 trim0_drive 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
Rtrim0 trim0_drive trim0 1k
Rbank3 high bank3 1k
Rbank2 0 bank2 1k
Rbank1 0 bank1 1k
Rbank0 0 bank0 1k

Xdut vdd 0 ibias en vtune vref trim0 trim1 trim2 bank0 bank1 bank2 bank3 out_p out_n kaogmtank_vco
XCload_p out_p 0 cap_cmim w=8.165u l=8.165u
XCload_n out_n 0 cap_cmim w=8.165u l=8.165u

* TEST CURRENT ACROSS THE TANK
* 1 A of AC current, so the differential tank voltage is the impedance.
Itest xdut.tank_n xdut.tank_p dc 0 ac 1

.ac lin 1601 3.5g 7.5g

.control
set wr_singlescale
set wr_vecnames
foreach vtune 0.4 0.9
  foreach state 1 0
    alterparam vtune_level = $vtune
    alterparam en_on = $state
    reset
    run
    let y = 1 / (v(xdut.tank_p) - v(xdut.tank_n))
    let g = real(y)
    let b = imag(y)
    wrdata loop_gain_{$vtune}_{$state}.dat g b
  end
end
.endc
.end
