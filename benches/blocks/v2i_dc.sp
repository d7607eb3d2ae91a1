v2i DC transfer: vtune sweep with tail_source input stand-ins
.include spice/v2i.spice

Vdd vdd 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Ibias vdd ibias 50u
Rbias vdd ibias 1meg
Vref vref_drive 0 0.65
Rref vref_drive vref 1k
Vtune vtune_drive 0 0.65
Rtune vtune_drive vtune 1k

Xv2i vtune vref in_a in_b ibias en vdd 0 v2i

* tail_source input diodes, one unit each
Vsense_a vdd top_a 0
Xload_a in_a in_a top_a vdd sg13_lv_pmos w=64u l=0.2u ng=16 m=1
Vsense_b vdd top_b 0
Xload_b in_b in_b top_b vdd sg13_lv_pmos w=64u l=0.2u ng=16 m=1

.control
save i(vsense_a) i(vsense_b) v(xv2i.tail)
dc vtune 0.4 0.9 0.005

let ia = i(vsense_a)*1e6
let ib = i(vsense_b)*1e6
let total = ia + ib
meas dc ia_400_ua find ia at=0.4
meas dc ia_450_ua find ia at=0.45
meas dc ia_550_ua find ia at=0.55
meas dc ia_650_ua find ia at=0.65
meas dc ia_750_ua find ia at=0.75
meas dc ia_850_ua find ia at=0.85
meas dc ia_900_ua find ia at=0.9
meas dc ib_400_ua find ib at=0.4
meas dc ib_450_ua find ib at=0.45
meas dc ib_550_ua find ib at=0.55
meas dc ib_650_ua find ib at=0.65
meas dc ib_750_ua find ib at=0.75
meas dc ib_850_ua find ib at=0.85
meas dc ib_900_ua find ib at=0.9

* sum flatness against mid-scale
meas dc total_650 find total at=0.65
let deviation = abs(total/total_650 - 1)*100
meas dc sum_dev_pct max deviation
meas dc sink_v_400 find v(xv2i.tail) at=0.4
.endc

.end
