* Oscillation frequency against the split of the tail current, core with its buffer load
.include spice/transformer.spice
.include spice/vco_core.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Rbias_source vdd ibias 10meg
Xbias_diode ibias ibias 0 0 sg13_lv_nmos w=5u l=1u ng=1

* TAIL INPUTS
* Bench currents stand for the V-to-I outputs: 200 uA in all, at trim 4 and
* bank 8, each through 1 MOhm of source resistance.
.param feedback_share=100u
Ifeedback i_feedback 0 {feedback_share}
Rfeedback_source i_feedback 0 1meg
Idirect i_direct 0 {200u - feedback_share}
Rdirect_source i_direct 0 1meg
Ven en 0 {vdd}
Vhigh high 0 {vdd}

Xcore tank_p tank_n src_p src_n tail_feedback i_feedback i_direct 0 0 high 0 0 0 high en vdd 0 vco_core
Xtransformer tank_p tank_n src_p src_n tail_feedback transformer
Xbuffer tank_p tank_n out_p out_n ibias en vdd 0 out_buffer
XCload_p out_p 0 cap_cmim w=8.165u l=8.165u
XCload_n out_n 0 cap_cmim w=8.165u l=8.165u

.ic v(tank_p)=0.5m v(tank_n)=-0.5m
.tran 1p 40n 0 2p
.save v(tank_p) v(tank_n)

.control
* Effective capacitance per side from the frequency and the 0.59 nH primary.
foreach share 10e-6 50e-6 100e-6 150e-6 190e-6
  alterparam feedback_share = $share
  reset
  run
  let vtank = v(tank_p) - v(tank_n)
  meas tran first when vtank=0 rise=80
  meas tran last when vtank=0 rise=130
  meas tran high max vtank from=30n to=40n
  meas tran low min vtank from=30n to=40n
  let frequency = 50 / (last - first)
  let c_eff = 1 / ((2 * pi * frequency)^2 * 0.59e-9) * 1e15
  let swing = (high - low) * 1e3
  echo "feedback input $share: f $&frequency Hz, effective C $&c_eff fF a side, swing $&swing mVpp"
  destroy all
end
.endc
.end
