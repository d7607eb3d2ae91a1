* V-to-I: steering pair with its bias and replica loop, over the weak-inversion sink family
.subckt v2i vtune vref in_a in_b ibias en vdd vss
Xpair vtune vref in_a in_b ibias en vdd vss wb rt fa fb tail v2i_pair
Xsink wb rt fa fb tail en vss v2i_sink

* ESTIMATED WIRE LOADS
Cwire_wb wb vss 30f
Cwire_tail tail vss 20f
.ends v2i
