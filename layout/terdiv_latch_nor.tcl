source [file join [file dirname [info script]] terdiv_latch_parts.tcl]

# xda (A) and xdb (B) on q_p, xdr (R) on q_n, each mirrored about the centre of the two rows
latch terdiv_latch_nor {A B R R B A} {B R A A R B} {A {a q_p} B {b q_p} R {vref q_n}} {a b vref} {a b vref} \
  {vdd vss nb a b vref ck_p ck_n q_p q_n}
quit -noprompt
