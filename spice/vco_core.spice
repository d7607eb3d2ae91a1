* Core of the VCO: both cross-coupled pairs, the tail source and the coarse bank
.subckt vco_core tank_p tank_n src_p src_n tail_feedback i_feedback i_direct
+ trim0 trim1 trim2 bank0 bank1 bank2 bank3 en vdd vss

Xfeedback tank_p tank_n src_p src_n tail_feedback gm_feedback
Xdirect tank_p tank_n direct_p direct_n gm_direct
Xtail i_feedback i_direct tail_feedback direct_p direct_n trim0 trim1 trim2 en vdd vss tail_source
Xbank tank_p tank_n bank0 bank1 bank2 bank3 vdd vss coarse_bank

.ends vco_core
