* Lumped tank transformer: per side a primary Ld and a secondary Ls, coupled
.subckt transformer tank_p tank_n src_p src_n tail_feedback

* PRIMARY, CENTRE TAP AT GROUND
* Series loss for Q = 10 at 4.9 GHz: 2*pi*4.9G*0.59n/10 = 1.82 Ohm
Ldp tank_p ldp 0.59n
Rdp ldp 0 1.82
Ldn tank_n ldn 0.59n
Rdn ldn 0 1.82

* SECONDARY, ONE PER FEEDBACK DEVICE
* 2*pi*4.9G*0.26n/10 = 0.80 Ohm
Lsp src_p lsp 0.26n
Rsp lsp tail_feedback 0.80
Lsn src_n lsn 0.26n
Rsn lsn tail_feedback 0.80

* COUPLING, k = 0.7 (M = 0.274 nH)
* Dot convention: the dotted ends are tank_p with src_p, and tank_n with src_n.
* Each secondary couples to the primary of its own device's drain, so the drain
* current entering the tank and the source current leaving the secondary toward
* the device are in phase, and Ls - M < 0 raises the loaded Q. Reversing either
* dot (a negative k here) turns the feedback pair's frequency pull upward and
* collapses the fine range.
Kp Ldp Lsp 0.7
Kn Ldn Lsn 0.7
.ends transformer
