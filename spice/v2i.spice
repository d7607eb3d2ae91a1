* V-to-I: steering pair with its bias, over the weak-inversion sink family
.subckt v2i vtune vref in_a in_b ibias en vdd vss
Xpair vtune vref in_a in_b ibias en vdd vss wb fa fb tail v2i_pair

* The replica's diode connection (drain to gate, both wb) is made at this level,
* so that the loop bench can break it.
Xsink wb wb fa fb tail en vss v2i_sink

* ESTIMATED WIRE LOADS
Cwire_wb wb vss 30f
Cwire_tail tail vss 20f
.ends v2i
