* kaogmtank pair budget: the whole circuit at bank code 8, trim 4, with the pair and transformer variant that meas/pair_budget.tcl includes

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Rbias_source vdd ibias 10meg

* PINS: trim 4, bank 8; vtune and en set by each run
.param vtune_level=0.4 en_on=1 pairs_on=1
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

* PAIRS OFF WITH THE REST ON
* Holding both tail mirror inputs at vdd turns the pairs off while the V-to-I
* and the buffer stay biased. The core's own en can't do it: its pull-ups lose
* to the V-to-I, and the tails keep a few hundred mV.
Rhold_feedback xdut.i_feedback vdd {1 + 1e12 * pairs_on}
Rhold_direct xdut.i_direct vdd {1 + 1e12 * pairs_on}

* TEST CURRENT ACROSS THE TANK
* 1 A of AC current for the small-signal runs, none in the transients.
Itest xdut.tank_n xdut.tank_p dc 0 ac 1

* Transients start from their own operating point with a 1 mV differential
* seed, as in the core bench.
.ic v(xdut.tank_p)=0.5m v(xdut.tank_n)=-0.5m
.save v(xdut.tank_p) v(xdut.tank_n)
.end
