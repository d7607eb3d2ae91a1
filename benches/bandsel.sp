* kaogmtank band search on transistors, band_select in Icarus through d_cosim
.include spice/transformer.spice
.include spice/vco_core.spice
.include spice/v2i.spice
.include spice/kaogmtank_vco.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Rbias_source vdd ibias 10meg

* ANALOG PINS: en high, trim code 4
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vhigh high 0 {vdd}
Rtrim2 high trim2 1k
Rtrim1 0 trim1 1k
Rtrim0 0 trim0 1k
Vref_source vref_drive 0 0.65
Rref vref_drive vref 1k

* SYNTHESIZER MODEL
* The loop holds vtune at 0.9 V until cal_start at 30 ns, then its filter
* (5 kOhm, 1 pF) returns it to vref. mid_ready follows at 70 ns, eight time
* constants later, once vtune is within 0.1 mV of vref.
Vtune_source vtune_drive 0 pwl(0 0.9 30n 0.9 31n 0.65)
Rtune vtune_drive vtune 5k
Ctune vtune 0 1p
Vrst rst_drive 0 pwl(0 0 10n 0 10.2n {vdd})
Vstart start_drive 0 pwl(0 0 30n 0 30.2n {vdd})
Vready ready_drive 0 pwl(0 0 70n 0 70.2n {vdd})
Rrst rst_drive rst_pin 100
Rstart start_drive start_pin 100
Rready ready_drive ready_pin 100

* REFERENCE CLOCK: 250 MHz, 100 ps edges, through 50 Ohm
* Each trial code settles for 8 cycles (32 ns) before its window opens; the
* frequency over every trial window was within 0.0002% of that code's settled
* frequency at tt, slow_cold and fast_hot.
Vclk clk_drive 0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n)
Rclk clk_drive clk_pin 50

* DUT
Xdut vdd 0 ibias en vtune vref trim0 trim1 trim2 bank0 bank1 bank2 bank3 out_p out_n kaogmtank_vco
XCload_p out_p 0 cap_cmim w=8.165u l=8.165u
XCload_n out_n 0 cap_cmim w=8.165u l=8.165u

* COMPARATOR ON THE BUFFERED OUTPUT
* in_low equals in_high so that it never outputs an unknown state, which
* Icarus would count as a second rising edge.
acount [%vd(out_p out_n)] [count_clk] comparator
.model comparator adc_bridge in_low=0 in_high=0 rise_delay=3p fall_delay=3p

* LOGIC INPUTS
* Window 1 (32 cycles of clk_ref, 128 ns), so that a trial window holds about
* 627 counts and the final comparison's window 1254. Target: the long
* window's count at 4.9 GHz, 4.9e9 x 64 x 4 ns = 1254.4, rounded to 1254
* (0100 1110 0110).
alogic [clk_pin rst_pin start_pin ready_pin] [clk_ref rst_n cal_start mid_ready] logic_input
atarget [0 high 0 0 high high high 0 0 high high 0] [t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0] logic_input
astatic [0 high 0 0 0 0 0] [w1 w0 bm3 bm2 bm1 bm0 manual] logic_input
.model logic_input adc_bridge in_low=0.6 in_high=0.6 rise_delay=5p fall_delay=5p

* BAND SELECT
aselect [clk_ref rst_n cal_start mid_ready count_clk
+ t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 w1 w0 bm3 bm2 bm1 bm0 manual]
+ [b3 b2 b1 b0 hold_mid cal_busy cal_done
+ c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] band_select
.model band_select d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/band_select.vvp"] delay=5p

* BANK DRIVE: logic outputs with 20 ps edges through 1 kOhm
abank [b3 b2 b1 b0] [bank_logic3 bank_logic2 bank_logic1 bank_logic0] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=20p t_fall=20p
Rbank3 bank_logic3 bank3 1k
Rbank2 bank_logic2 bank2 1k
Rbank1 bank_logic1 bank1 1k
Rbank0 bank_logic0 bank0 1k

* OBSERVATION ONLY
astatus [cal_done c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+ [done_v n13 n12 n11 n10 n9 n8 n7 n6 n5 n4 n3 n2 n1 n0] observe
.model observe dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=5p t_fall=5p

.ic v(xdut.tank_p)=0.5m v(xdut.tank_n)=-0.5m

* cal_done rises at 1370 ns at tt, slow_cold and fast_hot, since the search
* takes a fixed number of clk_ref cycles. The final frequency is timed from
* 70 ns after cal_done, once the bank has taken the final code and settled,
* so the run ends 88 cycles after that.
* trapezoidal rule at a fixed step, as in the tune bench
.options klu method=trap reltol=1e-3
.tran 1p 1.46u 0 2.5p
.save v(out_p) v(out_n) v(bank3) v(bank2) v(bank1) v(bank0) v(done_v) v(n13) v(n12) v(n11) v(n10)
+ v(n9) v(n8) v(n7) v(n6) v(n5) v(n4) v(n3) v(n2) v(n1) v(n0)

.control
* With any XSPICE device ngspice drops trtol from 7 to 1 for the whole deck,
* which trebles the time points. xtrtol sets it back, to 8.
set xtrtol=8
run
rusage trantime tranpoints traniter accept rejected
let vout = v(out_p) - v(out_n)
let code = (8 * v(bank3) + 4 * v(bank2) + 2 * v(bank1) + v(bank0)) / @vdd[dc]
let count = 8192 * v(n13) + 4096 * v(n12) + 2048 * v(n11) + 1024 * v(n10) + 512 * v(n9) + 256 * v(n8) + 128 * v(n7) + 64 * v(n6) + 32 * v(n5) + 16 * v(n4) + 8 * v(n3) + 4 * v(n2) + 2 * v(n1) + v(n0)
let done = v(done_v)
set wr_singlescale
set wr_vecnames
wrdata bandsel.dat vout code count done
.endc
.end
