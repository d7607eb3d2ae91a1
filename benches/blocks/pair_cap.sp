* Capacitance per side that each cross-coupled pair puts on the tank, against its current
Vdd vdd 0 {vdd}
.param tail_current=2m

* FEEDBACK PAIR: sources tied to the tail, which is an AC ground
Itail_feedback vdd tail_feedback {tail_current}
Cdecouple_feedback tail_feedback 0 100p
Xfeedback fb_p fb_n tail_feedback tail_feedback tail_feedback gm_feedback
Lhold_fb_p fb_p 0 1u
Lhold_fb_n fb_n 0 1u
Iprobe_fb fb_n fb_p dc 0 ac 1

* DIRECT PAIR: each split source fed half of the current
Itail_direct_p vdd direct_p {tail_current / 2}
Itail_direct_n vdd direct_n {tail_current / 2}
Xdirect di_p di_n direct_p direct_n gm_direct
Lhold_di_p di_p 0 1u
Lhold_di_n di_n 0 1u
Iprobe_di di_n di_p dc 0 ac 1

.control
* Per side: C = 2 (Im(Y)/w + 1/(w^2 2 uH)); the 1 uH holding coils are removed.
let f0 = 4.9e9
let w0 = 2 * pi * f0
foreach current 0.2m 1m 2m 3m 3.8m
  alterparam tail_current = $current
  reset
  ac lin 1 4.9e9 4.9e9
  let cfb = 2 * (imag(1 / (v(fb_p) - v(fb_n))) / w0 + 1 / (w0^2 * 2e-6)) * 1e15
  let cdi = 2 * (imag(1 / (v(di_p) - v(di_n))) / w0 + 1 / (w0^2 * 2e-6)) * 1e15
  echo "current $current: feedback pair $&cfb fF a side, direct pair $&cdi fF a side"
  if $current eq 0.2m
    set feedback_low = "$&cfb"
    set direct_low = "$&cdi"
  end
  if $current eq 3.8m
    set feedback_high = "$&cfb"
    set direct_high = "$&cdi"
  end
end
echo "c_feedback_low_ff = $feedback_low"
echo "c_feedback_high_ff = $feedback_high"
echo "c_direct_low_ff = $direct_low"
echo "c_direct_high_ff = $direct_high"
.endc
.end
