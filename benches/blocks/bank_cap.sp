coarse_bank capacitance, Q and plate settling

vsup vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}

* DIFFERENTIAL TANK DRIVE, 1 OHM PER SIDE
vsp0 sp0 0 dc 0 ac 1
vsn0 sn0 0 dc 0 ac 1 180
rp0 sp0 tp0 1
rn0 sn0 tn0 1
vsp1 sp1 0 dc 0 ac 1
vsn1 sn1 0 dc 0 ac 1 180
rp1 sp1 tp1 1
rn1 sn1 tn1 1
vsp2 sp2 0 dc 0 ac 1
vsn2 sn2 0 dc 0 ac 1 180
rp2 sp2 tp2 1
rn2 sn2 tn2 1
vsp4 sp4 0 dc 0 ac 1
vsn4 sn4 0 dc 0 ac 1 180
rp4 sp4 tp4 1
rn4 sn4 tn4 1
vsp8 sp8 0 dc 0 ac 1
vsn8 sn8 0 dc 0 ac 1 180
rp8 sp8 tp8 1
rn8 sn8 tn8 1
vsp15 sp15 0 dc 0 ac 1
vsn15 sn15 0 dc 0 ac 1 180
rp15 sp15 tp15 1
rn15 sn15 tn15 1
vspf spf 0 dc 0 ac 1
vsnf snf 0 dc 0 ac 1 180
rpf spf tpf 1
rnf snf tnf 1

* CODE PINS, 1 KOHM FROM THE LOGIC LEVELS
rc0b0 lo c0b0 1k
rc0b1 lo c0b1 1k
rc0b2 lo c0b2 1k
rc0b3 lo c0b3 1k
rc1b0 hi c1b0 1k
rc1b1 lo c1b1 1k
rc1b2 lo c1b2 1k
rc1b3 lo c1b3 1k
rc2b0 lo c2b0 1k
rc2b1 hi c2b1 1k
rc2b2 lo c2b2 1k
rc2b3 lo c2b3 1k
rc4b0 lo c4b0 1k
rc4b1 lo c4b1 1k
rc4b2 hi c4b2 1k
rc4b3 lo c4b3 1k
rc8b0 lo c8b0 1k
rc8b1 lo c8b1 1k
rc8b2 lo c8b2 1k
rc8b3 hi c8b3 1k
rc15b0 hi c15b0 1k
rc15b1 hi c15b1 1k
rc15b2 hi c15b2 1k
rc15b3 hi c15b3 1k

xcode0 tp0 tn0 c0b0 c0b1 c0b2 c0b3 vdd 0 coarse_bank
xcode1 tp1 tn1 c1b0 c1b1 c1b2 c1b3 vdd 0 coarse_bank
xcode2 tp2 tn2 c2b0 c2b1 c2b2 c2b3 vdd 0 coarse_bank
xcode4 tp4 tn4 c4b0 c4b1 c4b2 c4b3 vdd 0 coarse_bank
xcode8 tp8 tn8 c8b0 c8b1 c8b2 c8b3 vdd 0 coarse_bank
xcode15 tp15 tn15 c15b0 c15b1 c15b2 c15b3 vdd 0 coarse_bank

* CFIX ALONE, FOR REFERENCE
xfix tpf tnf cap_cmim w=6.2e-6 l=6.2e-6 m=1

* MSB STEP, 100 PS EDGES, TANK AT 0 V THROUGH 1 OHM
vstep step 0 pulse(0 {vdd} 2n 100p 100p 60n 200n)
rstep step sb3 1k
rsp stp 0 1
rsn stn 0 1
xstep stp stn lo lo lo sb3 vdd 0 coarse_bank

.control
set wr_singlescale
let f0 = 4.9e9
ac lin 1 4.9e9 4.9e9
let w0 = 2*pi*f0

* per-side admittance in differential drive
let y0 = (v(sp0)-v(tp0))/v(tp0)
let y1 = (v(sp1)-v(tp1))/v(tp1)
let y2 = (v(sp2)-v(tp2))/v(tp2)
let y4 = (v(sp4)-v(tp4))/v(tp4)
let y8 = (v(sp8)-v(tp8))/v(tp8)
let y15 = (v(sp15)-v(tp15))/v(tp15)
let yf = (v(spf)-v(tpf))/v(tpf)

let cap_code0_ff = imag(y0)/w0*1e15
let cap_code1_ff = imag(y1)/w0*1e15
let cap_code2_ff = imag(y2)/w0*1e15
let cap_code4_ff = imag(y4)/w0*1e15
let cap_code8_ff = imag(y8)/w0*1e15
let cap_code15_ff = imag(y15)/w0*1e15
let cfix_ff = imag(yf)/w0*1e15
let bank_off_ff = cap_code0_ff - cfix_ff
let step_lsb_ff = cap_code1_ff - cap_code0_ff
let step_bit1_ff = cap_code2_ff - cap_code0_ff
let step_bit2_ff = cap_code4_ff - cap_code0_ff
let step_msb_ff = cap_code8_ff - cap_code0_ff
let range_ff = cap_code15_ff - cap_code0_ff
let q_code0 = imag(y0)/real(y0)
let q_code1 = imag(y1)/real(y1)
let q_code2 = imag(y2)/real(y2)
let q_code4 = imag(y4)/real(y4)
let q_code8 = imag(y8)/real(y8)
let q_code15 = imag(y15)/real(y15)

* all loss at code 15 charged to the switched part, so CFIX does not flatter it
let q_bits_on = imag(y15-yf)/real(y15)

echo "cap_code0_ff = $&cap_code0_ff"
echo "cap_code1_ff = $&cap_code1_ff"
echo "cap_code2_ff = $&cap_code2_ff"
echo "cap_code4_ff = $&cap_code4_ff"
echo "cap_code8_ff = $&cap_code8_ff"
echo "cap_code15_ff = $&cap_code15_ff"
echo "cfix_ff = $&cfix_ff"
echo "bank_off_ff = $&bank_off_ff"
echo "step_lsb_ff = $&step_lsb_ff"
echo "step_bit1_ff = $&step_bit1_ff"
echo "step_bit2_ff = $&step_bit2_ff"
echo "step_msb_ff = $&step_msb_ff"
echo "range_ff = $&range_ff"
echo "q_code0 = $&q_code0"
echo "q_code1 = $&q_code1"
echo "q_code2 = $&q_code2"
echo "q_code4 = $&q_code4"
echo "q_code8 = $&q_code8"
echo "q_code15 = $&q_code15"
echo "q_bits_on = $&q_bits_on"

* MSB plate falls at the 0-to-1 edge and rises back at 62 ns
tran 20p 125n 0 50p
meas tran supply find v(vdd) at=1n
* the off plate sits on its divider, about half of vdd; the on plate at 0 V
meas tran plate_off find v(xstep.plate_a3) at=1.9n
let fall_tau = plate_off*exp(-1)
let fall_done = plate_off*exp(-5)
let rise_tau = plate_off*(1-exp(-1))
let rise_done = plate_off*(1-exp(-5))
meas tran edge_on when v(sb3)=supply/2 rise=1
meas tran edge_off when v(sb3)=supply/2 fall=1
meas tran fall_1 when v(xstep.plate_a3)=$&fall_tau fall=1
meas tran fall_5 when v(xstep.plate_a3)=$&fall_done fall=1
meas tran rise_1 when v(xstep.plate_a3)=$&rise_tau rise=1
meas tran rise_5 when v(xstep.plate_a3)=$&rise_done rise=1
let tau_fall_ns = (fall_1-edge_on)*1e9
let tau_rise_ns = (rise_1-edge_off)*1e9
let settle_fall_ns = (fall_5-edge_on)*1e9
let settle_rise_ns = (rise_5-edge_off)*1e9
let tau_msb_ns = max(tau_fall_ns, tau_rise_ns)
let settle_msb_ns = max(settle_fall_ns, settle_rise_ns)
echo "plate_off_v = $&plate_off"
echo "tau_msb_ns = $&tau_msb_ns"
echo "settle_msb_ns = $&settle_msb_ns"
echo "settle_msb_fall_ns = $&settle_fall_ns"
echo "settle_msb_rise_ns = $&settle_rise_ns"
.endc
.end
