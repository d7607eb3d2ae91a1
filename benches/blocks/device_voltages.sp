* kaogmtank device voltages: peaks on the tank, plate and tail nets, and bias-device saturation margins, vtune at both ends
.include spice/transformer.spice
.include spice/vco_core.spice
.include spice/v2i.spice
.include spice/kaogmtank_vco.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 50u
Rbias_source vdd ibias 10meg

* PINS: en high, bank 8, trim code 4 unless the corner sets trim_code, vtune
* moved between runs
.param vtune_level=0.4 trim_code=4
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vtune_source vtune_drive 0 {vtune_level}
Rtune vtune_drive vtune 1k
Vref_source vref_drive 0 0.65
Rref vref_drive vref 1k
Vhigh high 0 {vdd}
Vtrim2 trim2_drive 0 {vdd * floor(trim_code / 4)}
Rtrim2 trim2_drive trim2 1k
Vtrim1 trim1_drive 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
Rtrim1 trim1_drive trim1 1k
Vtrim0 trim0_drive 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
Rtrim0 trim0_drive trim0 1k
Rbank3 high bank3 1k
Rbank2 0 bank2 1k
Rbank1 0 bank1 1k
Rbank0 0 bank0 1k

Xdut vdd 0 ibias en vtune vref trim0 trim1 trim2 bank0 bank1 bank2 bank3 out_p out_n kaogmtank_vco
XCload_p out_p 0 cap_cmim w=8.165u l=8.165u
XCload_n out_n 0 cap_cmim w=8.165u l=8.165u

.ic v(xdut.tank_p)=0.5m v(xdut.tank_n)=-0.5m
.tran 1p 40n 0 2p

.control
* BIAS DEVICES
* Every tail, mirror and V-to-I device that carries bias current; the enable
* and trim switches are left out, since they are meant to be in triode. The
* margin is the model's own vsat = Vds - Vdsat (PSP vdss), between its internal
* drain and source.
set devices = ( n.xdut.xcore.xtail.xm1.nsg13_lv_pmos n.xdut.xcore.xtail.xm2.nsg13_lv_pmos n.xdut.xcore.xtail.xm3.nsg13_lv_pmos n.xdut.xcore.xtail.xm4.nsg13_lv_pmos )
set devices = ( $devices n.xdut.xcore.xtail.xm5.nsg13_lv_pmos n.xdut.xcore.xtail.xm6.nsg13_lv_pmos n.xdut.xcore.xtail.xm7.nsg13_lv_pmos n.xdut.xcore.xtail.xm8.nsg13_lv_pmos )
set devices = ( $devices n.xdut.xcore.xtail.xm9.nsg13_lv_pmos n.xdut.xcore.xtail.xm10.nsg13_lv_pmos n.xdut.xcore.xtail.xm11.nsg13_lv_pmos n.xdut.xcore.xtail.xm12.nsg13_lv_pmos )
set devices = ( $devices n.xdut.xcore.xtail.xm13.nsg13_lv_pmos n.xdut.xcore.xtail.xm14.nsg13_lv_pmos n.xdut.xcore.xtail.xm15.nsg13_lv_pmos n.xdut.xcore.xtail.xm16.nsg13_lv_pmos )
set devices = ( $devices n.xdut.xcore.xtail.xm17.nsg13_lv_pmos n.xdut.xcore.xtail.xm18.nsg13_lv_pmos n.xdut.xcore.xtail.xm19.nsg13_lv_pmos n.xdut.xcore.xtail.xm20.nsg13_lv_pmos )
set devices = ( $devices n.xdut.xcore.xtail.xm34.nsg13_lv_pmos n.xdut.xcore.xtail.xm35.nsg13_lv_pmos n.xdut.xcore.xtail.xm36.nsg13_lv_pmos n.xdut.xcore.xtail.xm37.nsg13_lv_pmos )
set devices = ( $devices n.xdut.xcore.xtail.xm38.nsg13_lv_pmos n.xdut.xcore.xtail.xm39.nsg13_lv_pmos n.xdut.xcore.xtail.xm40.nsg13_lv_pmos n.xdut.xcore.xtail.xm41.nsg13_lv_pmos )
set devices = ( $devices n.xdut.xcore.xtail.xm23.nsg13_lv_pmos n.xdut.xcore.xtail.xm42.nsg13_lv_pmos n.xdut.xcore.xtail.xm45.nsg13_lv_pmos n.xdut.xcore.xtail.xm46.nsg13_lv_nmos )
set devices = ( $devices n.xdut.xcore.xtail.xm47.nsg13_lv_pmos n.xdut.xcore.xtail.xm48.nsg13_lv_nmos n.xdut.xcore.xtail.xm49.nsg13_lv_nmos n.xdut.xcore.xtail.xm50.nsg13_lv_nmos )
set devices = ( $devices n.xdut.xcore.xtail.xm51.nsg13_lv_nmos n.xdut.xcore.xtail.xm52.nsg13_lv_nmos )
set devices = ( $devices n.xdut.xv2i.xpair.xm1.nsg13_lv_nmos n.xdut.xv2i.xpair.xm5.nsg13_lv_nmos n.xdut.xv2i.xpair.xm6.nsg13_lv_pmos )
set devices = ( $devices n.xdut.xv2i.xpair.xm8.nsg13_lv_pmos n.xdut.xv2i.xpair.xm9.nsg13_lv_nmos n.xdut.xv2i.xpair.xm11.nsg13_lv_nmos n.xdut.xv2i.xpair.xm12.nsg13_lv_nmos )
set devices = ( $devices n.xdut.xv2i.xpair.xm15.nsg13_lv_nmos n.xdut.xv2i.xpair.xm17.nsg13_lv_nmos n.xdut.xv2i.xpair.xm20.nsg13_lv_nmos n.xdut.xv2i.xpair.xm21.nsg13_lv_nmos )
set devices = ( $devices n.xdut.xv2i.xsink.xm10.nsg13_lv_nmos n.xdut.xv2i.xsink.xm19.nsg13_lv_nmos n.xdut.xv2i.xsink.xm16.nsg13_lv_nmos n.xdut.xv2i.xsink.xm18.nsg13_lv_nmos )
set devices = ( $devices n.xdut.xbuffer.xmref.nsg13_lv_nmos n.xdut.xbuffer.xmdio.nsg13_lv_pmos n.xdut.xbuffer.xmtail.nsg13_lv_pmos )
echo "* device vtune margin_v least_margin_v vdsat_v ids_a" > headroom.txt
echo "* name vtune peak_v" > peaks.txt

foreach level 0.4 0.9
  alterparam vtune_level = $level
  reset
  echo vtune_level = $level

  * reset drops the saves, so they follow it
  save all
  foreach path $devices
    save @{$path}[vsat] @{$path}[vdss] @{$path}[ids]
  end
  run

  * FEEDBACK PAIR (d, g, s)
  let feedback_m1_vgs = abs(v(xdut.tank_n) - v(xdut.src_p))
  let feedback_m1_vgd = abs(v(xdut.tank_n) - v(xdut.tank_p))
  let feedback_m1_vds = abs(v(xdut.tank_p) - v(xdut.src_p))
  let feedback_m2_vgs = abs(v(xdut.tank_p) - v(xdut.src_n))
  let feedback_m2_vgd = abs(v(xdut.tank_p) - v(xdut.tank_n))
  let feedback_m2_vds = abs(v(xdut.tank_n) - v(xdut.src_n))

  * DIRECT PAIR, each device on its own split source
  let direct_m1_vgs = abs(v(xdut.tank_n) - v(xdut.xcore.direct_p))
  let direct_m1_vgd = abs(v(xdut.tank_n) - v(xdut.tank_p))
  let direct_m1_vds = abs(v(xdut.tank_p) - v(xdut.xcore.direct_p))
  let direct_m2_vgs = abs(v(xdut.tank_p) - v(xdut.xcore.direct_n))
  let direct_m2_vgd = abs(v(xdut.tank_p) - v(xdut.tank_n))
  let direct_m2_vds = abs(v(xdut.tank_n) - v(xdut.xcore.direct_n))

  * BANK SWITCHES, gate to each plate and across
  let switch_bit0_vgd = abs(v(bank0) - v(xdut.xcore.xbank.plate_a0))
  let switch_bit0_vgs = abs(v(bank0) - v(xdut.xcore.xbank.plate_b0))
  let switch_bit0_vds = abs(v(xdut.xcore.xbank.plate_a0) - v(xdut.xcore.xbank.plate_b0))
  let switch_bit1_vgd = abs(v(bank1) - v(xdut.xcore.xbank.plate_a1))
  let switch_bit1_vgs = abs(v(bank1) - v(xdut.xcore.xbank.plate_b1))
  let switch_bit1_vds = abs(v(xdut.xcore.xbank.plate_a1) - v(xdut.xcore.xbank.plate_b1))
  let switch_bit2_vgd = abs(v(bank2) - v(xdut.xcore.xbank.plate_a2))
  let switch_bit2_vgs = abs(v(bank2) - v(xdut.xcore.xbank.plate_b2))
  let switch_bit2_vds = abs(v(xdut.xcore.xbank.plate_a2) - v(xdut.xcore.xbank.plate_b2))
  let switch_bit3_vgd = abs(v(bank3) - v(xdut.xcore.xbank.plate_a3))
  let switch_bit3_vgs = abs(v(bank3) - v(xdut.xcore.xbank.plate_b3))
  let switch_bit3_vds = abs(v(xdut.xcore.xbank.plate_a3) - v(xdut.xcore.xbank.plate_b3))

  * TAIL CASCODES, 16-unit groups; the direct side in two halves
  let cascode_feedback_vgs = abs(v(xdut.xcore.xtail.vca) - v(xdut.xcore.xtail.sa_16))
  let cascode_feedback_vgd = abs(v(xdut.xcore.xtail.vca) - v(xdut.tail_feedback))
  let cascode_feedback_vds = abs(v(xdut.tail_feedback) - v(xdut.xcore.xtail.sa_16))
  let cascode_direct_p_vgs = abs(v(xdut.xcore.xtail.vcb) - v(xdut.xcore.xtail.sp_16))
  let cascode_direct_p_vgd = abs(v(xdut.xcore.xtail.vcb) - v(xdut.xcore.direct_p))
  let cascode_direct_p_vds = abs(v(xdut.xcore.direct_p) - v(xdut.xcore.xtail.sp_16))
  let cascode_direct_n_vgs = abs(v(xdut.xcore.xtail.vcb) - v(xdut.xcore.xtail.sn_16))
  let cascode_direct_n_vgd = abs(v(xdut.xcore.xtail.vcb) - v(xdut.xcore.direct_n))
  let cascode_direct_n_vds = abs(v(xdut.xcore.direct_n) - v(xdut.xcore.xtail.sn_16))

  * TRIM CASCODES, on or off with their bits
  let trim_feedback_t0_vgs = abs(v(xdut.xcore.xtail.vca1) - v(xdut.xcore.xtail.sa_t0))
  let trim_feedback_t0_vgd = abs(v(xdut.xcore.xtail.vca1) - v(xdut.tail_feedback))
  let trim_feedback_t0_vds = abs(v(xdut.tail_feedback) - v(xdut.xcore.xtail.sa_t0))
  let trim_feedback_t1_vgs = abs(v(xdut.xcore.xtail.vca2) - v(xdut.xcore.xtail.sa_t1))
  let trim_feedback_t1_vgd = abs(v(xdut.xcore.xtail.vca2) - v(xdut.tail_feedback))
  let trim_feedback_t1_vds = abs(v(xdut.tail_feedback) - v(xdut.xcore.xtail.sa_t1))
  let trim_feedback_t2_vgs = abs(v(xdut.xcore.xtail.vca4) - v(xdut.xcore.xtail.sa_t2))
  let trim_feedback_t2_vgd = abs(v(xdut.xcore.xtail.vca4) - v(xdut.tail_feedback))
  let trim_feedback_t2_vds = abs(v(xdut.tail_feedback) - v(xdut.xcore.xtail.sa_t2))
  let trim_direct_p_t0_vgs = abs(v(xdut.xcore.xtail.vcb1) - v(xdut.xcore.xtail.sp_t0))
  let trim_direct_p_t0_vgd = abs(v(xdut.xcore.xtail.vcb1) - v(xdut.xcore.direct_p))
  let trim_direct_p_t0_vds = abs(v(xdut.xcore.direct_p) - v(xdut.xcore.xtail.sp_t0))
  let trim_direct_p_t1_vgs = abs(v(xdut.xcore.xtail.vcb2) - v(xdut.xcore.xtail.sp_t1))
  let trim_direct_p_t1_vgd = abs(v(xdut.xcore.xtail.vcb2) - v(xdut.xcore.direct_p))
  let trim_direct_p_t1_vds = abs(v(xdut.xcore.direct_p) - v(xdut.xcore.xtail.sp_t1))
  let trim_direct_p_t2_vgs = abs(v(xdut.xcore.xtail.vcb4) - v(xdut.xcore.xtail.sp_t2))
  let trim_direct_p_t2_vgd = abs(v(xdut.xcore.xtail.vcb4) - v(xdut.xcore.direct_p))
  let trim_direct_p_t2_vds = abs(v(xdut.xcore.direct_p) - v(xdut.xcore.xtail.sp_t2))
  let trim_direct_n_t0_vgs = abs(v(xdut.xcore.xtail.vcb1) - v(xdut.xcore.xtail.sn_t0))
  let trim_direct_n_t0_vgd = abs(v(xdut.xcore.xtail.vcb1) - v(xdut.xcore.direct_n))
  let trim_direct_n_t0_vds = abs(v(xdut.xcore.direct_n) - v(xdut.xcore.xtail.sn_t0))
  let trim_direct_n_t1_vgs = abs(v(xdut.xcore.xtail.vcb2) - v(xdut.xcore.xtail.sn_t1))
  let trim_direct_n_t1_vgd = abs(v(xdut.xcore.xtail.vcb2) - v(xdut.xcore.direct_n))
  let trim_direct_n_t1_vds = abs(v(xdut.xcore.direct_n) - v(xdut.xcore.xtail.sn_t1))
  let trim_direct_n_t2_vgs = abs(v(xdut.xcore.xtail.vcb4) - v(xdut.xcore.xtail.sn_t2))
  let trim_direct_n_t2_vgd = abs(v(xdut.xcore.xtail.vcb4) - v(xdut.xcore.direct_n))
  let trim_direct_n_t2_vds = abs(v(xdut.xcore.direct_n) - v(xdut.xcore.xtail.sn_t2))

  * BUFFER INPUTS
  let buffer_inp_vgs = abs(v(xdut.tank_p) - v(xdut.xbuffer.tail))
  let buffer_inp_vgd = abs(v(xdut.tank_p) - v(out_n))
  let buffer_inp_vds = abs(v(out_n) - v(xdut.xbuffer.tail))
  let buffer_inn_vgs = abs(v(xdut.tank_n) - v(xdut.xbuffer.tail))
  let buffer_inn_vgd = abs(v(xdut.tank_n) - v(out_p))
  let buffer_inn_vds = abs(v(out_p) - v(xdut.xbuffer.tail))

  foreach name feedback_m1_vgs feedback_m1_vgd feedback_m1_vds feedback_m2_vgs feedback_m2_vgd feedback_m2_vds direct_m1_vgs direct_m1_vgd direct_m1_vds direct_m2_vgs direct_m2_vgd direct_m2_vds switch_bit0_vgd switch_bit0_vgs switch_bit0_vds switch_bit1_vgd switch_bit1_vgs switch_bit1_vds switch_bit2_vgd switch_bit2_vgs switch_bit2_vds switch_bit3_vgd switch_bit3_vgs switch_bit3_vds cascode_feedback_vgs cascode_feedback_vgd cascode_feedback_vds cascode_direct_p_vgs cascode_direct_p_vgd cascode_direct_p_vds cascode_direct_n_vgs cascode_direct_n_vgd cascode_direct_n_vds trim_feedback_t0_vgs trim_feedback_t0_vgd trim_feedback_t0_vds trim_feedback_t1_vgs trim_feedback_t1_vgd trim_feedback_t1_vds trim_feedback_t2_vgs trim_feedback_t2_vgd trim_feedback_t2_vds trim_direct_p_t0_vgs trim_direct_p_t0_vgd trim_direct_p_t0_vds trim_direct_p_t1_vgs trim_direct_p_t1_vgd trim_direct_p_t1_vds trim_direct_p_t2_vgs trim_direct_p_t2_vgd trim_direct_p_t2_vds trim_direct_n_t0_vgs trim_direct_n_t0_vgd trim_direct_n_t0_vds trim_direct_n_t1_vgs trim_direct_n_t1_vgd trim_direct_n_t1_vds trim_direct_n_t2_vgs trim_direct_n_t2_vgd trim_direct_n_t2_vds buffer_inp_vgs buffer_inp_vgd buffer_inp_vds buffer_inn_vgs buffer_inn_vgd buffer_inn_vds
    meas tran peak max $name from=25n to=40n
    echo $name = $&peak
    echo "$name $level $&peak" >> peaks.txt
  end
  meas tran tank_low min v(xdut.tank_p) from=25n to=40n
  echo tank_low = $&tank_low

  * SATURATION MARGINS, mean and least over the same window
  foreach path $devices
    meas tran margin avg @{$path}[vsat] from=25n to=40n
    meas tran least min @{$path}[vsat] from=25n to=40n
    meas tran vdsat avg @{$path}[vdss] from=25n to=40n
    meas tran current avg @{$path}[ids] from=25n to=40n
    echo "$path $level $&margin $&least $&vdsat $&current" >> headroom.txt
  end
end
.endc
.end
