* Analog top of the VCO macro: core, V-to-I, output buffer and the lumped transformer
.subckt kaogmtank_vco vdd vss ibias en vtune vref trim0 trim1 trim2
+ bank0 bank1 bank2 bank3 out_p out_n

Xcore tank_p tank_n src_p src_n tail_feedback i_feedback i_direct
+ trim0 trim1 trim2 bank0 bank1 bank2 bank3 en vdd vss vco_core
Xtransformer tank_p tank_n src_p src_n tail_feedback transformer

* V-TO-I
* The vtune side of the pair (in_a) feeds the direct pair, so that frequency rises
* with vtune (positive Kvco, as a charge-pump loop expects).
Xv2i vtune vref i_direct i_feedback ibias en vdd vss v2i

Xbuffer tank_p tank_n out_p out_n ibias en vdd vss out_buffer

* ESTIMATED WIRE LOADS
Cwire_out_p out_p vss 10f
Cwire_out_n out_n vss 10f
Cwire_i_feedback i_feedback vss 15f
Cwire_i_direct i_direct vss 15f
.ends kaogmtank_vco
