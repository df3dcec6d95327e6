* Lumped inductor with Q = 10 at 5.8 GHz and no self-resonance. The series
* resistance stays at DC too, so the Le and Lc drops appear in the bias.
.subckt inductor_q10 a b l=1e-9
l1 a mid {l}
r1 mid b {2*3.141592653589793*5.8e9*l/10}
.ends inductor_q10
