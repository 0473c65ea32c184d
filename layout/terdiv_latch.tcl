source [file join [file dirname [info script]] terdiv_latch_parts.tcl]

# xdp (A) and xdn (B), crossed over the two input rows
# d_n runs in the third line place, away from d_p, while its pin keeps the second place
latch terdiv_latch {A B B A} {B A A B} {A {d_p q_n} B {d_n q_p}} {d_p "" d_n} {d_p d_n} \
  {vdd vss nb d_p d_n ck_p ck_n q_p q_n}
quit -noprompt
