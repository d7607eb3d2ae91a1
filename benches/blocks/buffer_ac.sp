out_buffer swing, supply current and input capacitance

vsup vdd 0 {vdd}
vlogic logic 0 {vdd}
ren logic en 1k

* V2I STAND-IN, 50 UA WITH 1 MOHM SOURCE RESISTANCE INTO ITS DIODE
iref 0 ibias 50u
rref ibias 0 1meg
xdiode ibias ibias 0 0 sg13_lv_nmos w=5u l=1u ng=1

* TANK, 0.5 VPP DIFFERENTIAL AT 4.9 GHZ, 10 OHM PER SIDE
vtp sp 0 dc 0 ac 0.5 sin(0 0.125 4.9g)
vtn sn 0 dc 0 ac 0.5 180 sin(0 -0.125 4.9g)
rtp sp tank_p 10
rtn sn tank_n 10

xbuf tank_p tank_n out_p out_n ibias en vdd 0 out_buffer

* COMPARATOR INPUT
cop out_p 0 100f
con out_n 0 100f

.control
let f0 = 4.9e9
ac lin 1 4.9e9 4.9e9
let y = (v(sp)-v(tank_p))/10/v(tank_p)
let cin_ff = imag(y)/(2*pi*f0)*1e15
let gain = mag(v(out_p,out_n)/v(tank_p,tank_n))
echo "cin_ff = $&cin_ff"
echo "gain_ac = $&gain"

tran 1p 8n 0 2p
meas tran ivdd avg i(vsup) from=4n to=8n
let out_diff = v(out_p)-v(out_n)
meas tran out_max max out_diff from=4n to=8n
meas tran out_min min out_diff from=4n to=8n
meas tran out_cm avg v(out_p) from=4n to=8n
let ivdd_ma = -ivdd*1e3
let out_swing_mvpp = (out_max-out_min)*1e3
let power_mw = ivdd_ma*v(vdd)[0]
echo "ivdd_ma = $&ivdd_ma"
echo "out_swing_mvpp = $&out_swing_mvpp"
echo "power_mw = $&power_mw"

* disabled
alter vlogic dc=0
op
let ivdd_off_ua = -i(vsup)*1e6
echo "ivdd_off_ua = $&ivdd_off_ua"
.endc
.end
