* kaogmtank V-to-I replica loop: return ratio by double injection
.include spice/v2i.spice
* The tail source is drawn inside vco_core, so its schematic netlist stands in
* here as the V-to-I's load.
.include build/xschem/tail_source.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Rbias_source vdd ibias 10meg

* PINS: en high, vtune at mid-scale, trim 4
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

* V-TO-I, WIRED AS spice/v2i.spice WIRES IT, LOOP BROKEN AT wb
* The follower's output (wb_drive) and the sink gates (wb_gate) meet through
* a 0 V source and a 0 A shunt source, so the operating point is that of the
* closed loop.
Xpair vtune vref in_a in_b ibias en vdd 0 wb_drive rt fa fb tail v2i_pair
Xsink wb_gate rt fa fb tail en 0 v2i_sink
Cwire_wb wb_gate 0 30f
Cwire_tail tail 0 20f
.param inject_v=1 inject_i=0
Vinject wb_drive wb_gate dc 0 ac {inject_v}
Iinject 0 wb_gate dc 0 ac {inject_i}

* NEXT STAGE: the tail source, its outputs near the pairs' source voltage
Xtail in_a in_b tail_feedback direct_p direct_n trim0 trim1 trim2 en vdd 0 tail_source
XRload_feedback tail_feedback 0 0 rppd w=4e-6 l=5e-6 b=0 m=1
XRload_direct_p direct_p 0 0 rppd w=2e-6 l=5e-6 b=0 m=1
XRload_direct_n direct_n 0 0 rppd w=2e-6 l=5e-6 b=0 m=1

.control
* Voltage injection, then current injection. With v1 the gate-side voltage
* of the first run and i2 the current through Vinject in the second, the
* return ratio is (i2 - v1) / (v1 - i2 - 1), exact for a bilateral break.
ac dec 20 1e3 1e10
let v1 = v(wb_gate)
alterparam inject_v=0
alterparam inject_i=1
reset
ac dec 20 1e3 1e10
let i2 = i(vinject)
let t = (i2 - ac1.v1) / (ac1.v1 - i2 - 1)
let t_re = real(t)
let t_im = imag(t)
set wr_singlescale
set wr_vecnames
wrdata loop.dat t_re t_im
op
print v(wb_gate) v(xpair.top) v(rt) v(tail)
.endc
.end
