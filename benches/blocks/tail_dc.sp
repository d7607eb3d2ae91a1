tail_source DC ratio, output resistance and input step

Vdd vdd 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vhigh high 0 {vdd}
Rhigh high trim_high 1k
Rlow 0 trim_low 1k

* one copy per trim code, 100 uA out of each input
Ia0 in_a0 0 100u
Ra0 in_a0 0 1meg
Ib0 in_b0 0 100u
Rb0 in_b0 0 1meg
Vfb0 fb0 0 0.7
Vdi0 di0 0 0.7
Xcode0 in_a0 in_b0 fb0 di0 trim_low trim_low trim_low en vdd 0 tail_source

Ia4 in_a4 0 100u
Ra4 in_a4 0 1meg
Ib4 in_b4 0 100u
Rb4 in_b4 0 1meg
Vfb4 fb4 0 0.7
Vdi4 di4 0 0.7
Xcode4 in_a4 in_b4 fb4 di4 trim_low trim_low trim_high en vdd 0 tail_source

Ia7 in_a7 0 100u
Ra7 in_a7 0 1meg
Ib7 in_b7 0 100u
Rb7 in_b7 0 1meg
Vfb7 fb7 0 0.7
Vdi7 di7 0 0.7
Xcode7 in_a7 in_b7 fb7 di7 trim_high trim_high trim_high en vdd 0 tail_source

* step of in_a from 10 uA to 100 uA at 20 ns, code 4
Ias in_as 0 pwl(0 10u 20n 10u 21n 100u)
Ras in_as 0 1meg
Ibs in_bs 0 100u
Rbs in_bs 0 1meg
Vfbs fbs 0 0.7
Vdis dis 0 0.7
Xstep in_as in_bs fbs dis trim_low trim_low trim_high en vdd 0 tail_source

.control
op
let fb0 = i(vfb0)*1e3
let di0 = i(vdi0)*1e3
let fb4 = i(vfb4)*1e3
let di4 = i(vdi4)*1e3
let fb7 = i(vfb7)*1e3
let di7 = i(vdi7)*1e3
let itail_code0_ma = fb0 + di0
let itail_code4_ma = fb4 + di4
let itail_code7_ma = fb7 + di7
let vin_a = v(in_a4)
echo "ifb_code0_ma = $&fb0"
echo "idir_code0_ma = $&di0"
echo "itail_code0_ma = $&itail_code0_ma"
echo "ifb_code4_ma = $&fb4"
echo "idir_code4_ma = $&di4"
echo "itail_code4_ma = $&itail_code4_ma"
echo "ifb_code7_ma = $&fb7"
echo "idir_code7_ma = $&di7"
echo "itail_code7_ma = $&itail_code7_ma"
echo "vin_a = $&vin_a"

* output resistance, each output of the code 4 copy in turn
dc vfb4 0.5 0.75 0.01
meas dc fb_low find i(vfb4) at=0.5
meas dc fb_high find i(vfb4) at=0.75
let fb_change = abs(fb_low/fb_high - 1)*100
set fb_change = $&fb_change
dc vdi4 0.5 0.75 0.01
meas dc di_low find i(vdi4) at=0.5
meas dc di_high find i(vdi4) at=0.75
let di_change = abs(di_low/di_high - 1)*100
let rout_dev_pct = di_change
if $fb_change > di_change
  let rout_dev_pct = $fb_change
end
echo "rout_dev_pct = $&rout_dev_pct"

* settling of the nearly-off mirror
tran 0.05n 120n
let ifbs = i(vfbs)
meas tran ifbs_start find ifbs at=19n
meas tran ifbs_end find ifbs at=119n
let band = abs(ifbs - ifbs_end)/abs(ifbs_end - ifbs_start)
meas tran settle_at when band=0.1 cross=last
let settle_ns = (settle_at - 20e-9)*1e9
echo "settle_ns = $&settle_ns"
.endc

.end
