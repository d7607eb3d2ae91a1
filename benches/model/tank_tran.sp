* kaogmtank model fit: the whole circuit oscillating from its own operating point

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Rbias_source vdd ibias 10meg

* PINS: en high, trim 4; vtune and the bank code set by each run
.param vtune_level=0.65 bit0=0 bit1=0 bit2=0 bit3=1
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
Vbank3 bank_drive3 0 {vdd*bit3}
Vbank2 bank_drive2 0 {vdd*bit2}
Vbank1 bank_drive1 0 {vdd*bit1}
Vbank0 bank_drive0 0 {vdd*bit0}
Rbank3 bank_drive3 bank3 1k
Rbank2 bank_drive2 bank2 1k
Rbank1 bank_drive1 bank1 1k
Rbank0 bank_drive0 bank0 1k

Xdut vdd 0 ibias en vtune vref trim0 trim1 trim2 bank0 bank1 bank2 bank3 out_p out_n
+ tank_p tank_n kaogmtank_vco_probe
XCload_p out_p 0 cap_cmim w=8.165u l=8.165u
XCload_n out_n 0 cap_cmim w=8.165u l=8.165u

* A 0.5 V differential start near the final swing, so that the window can open early.
.ic v(tank_p)=0.25 v(tank_n)=-0.25
* The trapezoidal rule at a fixed 2 ps step. At the 2.5 ps of the other benches
* it stopped on a too-small step 0.2 ns after the start at a code of the
* msb_units fault at slow_cold; at 2 ps that fault's nine runs complete, with 22%
* fewer iterations than gear at 1.5 ps and frequencies 0.03 to 0.05% higher, as
* the two rules' step errors predict (scratch copies, extracted core).
.options klu method=trap reltol=1e-3
.tran 1p 18n 0 2p
.save v(tank_p) v(tank_n)
.end
