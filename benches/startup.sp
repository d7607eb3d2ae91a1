* kaogmtank start-up: enable edge, then a 1 mV differential kick
.include spice/transformer.spice
.include spice/vco_core.spice
.include spice/v2i.spice
.include spice/kaogmtank_vco.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Rbias_source vdd ibias 10meg

* ENABLE AT 5 NS
Ven en_drive 0 pulse(0 {vdd} 5n 100p 100p 1u 2u)
Ren en_drive en 1k

* CONTROL AT MID-SCALE, TRIM 4, BANK 8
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

* KICK
* A 10 ps, 100 uA current pulse into each tank node, opposite in sign, through
* 10 kOhm: about 1 mV differential. The first run holds it off (delay 1 us) to
* find when the supply current reaches 90% of its final value; the second
* releases it then, since a kick at the enable edge would decay in the
* unbiased tank long before the pairs have gain.
* alterparam and reset carry the new time into the second run, which starts
* from a fresh operating point.
.param kick_at=1u
Vkick_p kick_p 0 pulse(0 1 {kick_at} 2p 2p 10p 2u)
Rkick_p kick_p xdut.tank_p 10k
Vkick_n kick_n 0 pulse(0 -1 {kick_at} 2p 2p 10p 2u)
Rkick_n kick_n xdut.tank_n 10k

* trapezoidal rule at a fixed step, as in the tune bench
.options klu method=trap reltol=1e-3
.tran 1p 100n 0 2.5p
.save v(xdut.tank_p) v(xdut.tank_n) v(en) i(vdd)

.control
run
let supply = -i(vdd)
meas tran supply_final avg supply from=90n to=100n
let supply_90 = 0.9 * supply_final
meas tran bias_90 when supply=$&supply_90 cross=1
echo "kick_s = $&bias_90" > kick.txt
alterparam kick_at = $&bias_90
reset
run
rusage trantime tranpoints
let vtank = v(xdut.tank_p) - v(xdut.tank_n)
let en = v(en)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vtank en
.endc
.end
