* kaogmtank fine tuning: one staircase of vtune at the searched bank code
.include spice/transformer.spice
.include spice/vco_core.spice
.include spice/v2i.spice
.include spice/kaogmtank_vco.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Rbias_source vdd ibias 10meg

* CONTROL
* Staircase 0.40 to 0.90 V, 28 ns a step from 0 ns, 1 ns edges. Each point is
* timed over its last 12 ns, after 16 ns: re-timing 32 ns steps of the RF-model
* core after 16 ns instead of 20 ns moved the Kvco ratio by -0.004 to -0.005 and
* the range by 0.0001 points (extracted core at tt, slow_cold and fast_hot). Points
* 10 mV apart sit at 0.45, 0.55, 0.65, 0.75 and 0.85 V so that Kvco is also seen
* locally, where a 50 mV average would hide a sharp bend.
Vtune_source vtune_drive 0 pwl(0 0.40 28n 0.40 29n 0.45 56n 0.45 57n 0.46 84n 0.46 85n 0.50 112n
+ 0.50 113n 0.55 140n 0.55 141n 0.56 168n 0.56 169n 0.60 196n 0.60 197n 0.65 224n 0.65 225n 0.66
+ 252n 0.66 253n 0.70 280n 0.70 281n 0.75 308n 0.75 309n 0.76 336n 0.76 337n 0.80 364n 0.80 365n
+ 0.84 392n 0.84 393n 0.85 420n 0.85 421n 0.90 448n 0.90)
Rtune vtune_drive vtune 1k
Vref_source vref_drive 0 0.65
Rref vref_drive vref 1k

* STATIC PINS: en high, trim code 4
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vhigh high 0 {vdd}
Rtrim2 high trim2 1k
Rtrim1 0 trim1 1k
Rtrim0 0 trim0 1k
.include benches/bank_code.sp

Xdut vdd 0 ibias en vtune vref trim0 trim1 trim2 bank0 bank1 bank2 bank3 out_p out_n kaogmtank_vco

* NEXT STAGE: the divider's input, 100 fF a side
XCload_p out_p 0 cap_cmim w=8.165u l=8.165u
XCload_n out_n 0 cap_cmim w=8.165u l=8.165u

* A 0.5 V differential start at t = 0, so that the first point needs no
* separate start-up time. Against a 1 mV seed and a first step 20 ns longer, the
* 0.4 V point moved by at most 0.007% (slow_cold), the range by 0.007 points
* and the Kvco ratio by 0.0024 (extracted core, tt, slow_cold and fast_hot).
.ic v(xdut.tank_p)=0.25 v(xdut.tank_n)=-0.25

* The trapezoidal rule at a fixed 2.5 ps step puts every point under the same
* numerical frequency error, -(w h)^2 / 12 or -0.05%. Gear's error (about
* -(w h)^2 / 3) moved with the step that the truncation test chose, so it
* followed the amplitude and bent the Kvco curve by 1.5%. reltol 1e-3 keeps
* the truncation test from cutting the step below the limit.
.options klu method=trap reltol=1e-3
.tran 1p 448n 0 2.5p
.save v(out_p) v(out_n) v(xdut.tank_p) v(xdut.tank_n) v(vtune)

.control
run
rusage trantime tranpoints traniter accept rejected
let bank_code = (8 * @vbank3[dc] + 4 * @vbank2[dc] + 2 * @vbank1[dc] + @vbank0[dc]) / @vdd[dc]
echo "bank_code = $&bank_code"
let vout = v(out_p) - v(out_n)
let vtank = v(xdut.tank_p) - v(xdut.tank_n)
let vtune = v(vtune)
set wr_singlescale
set wr_vecnames
wrdata tune.dat vout vtank vtune
.endc
.end
