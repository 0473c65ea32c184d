source [file join [file dirname [file normalize [info script]]] draw.tcl]
file mkdir build/layout
cd build/layout
file delete terdiv_core.mag
load terdiv_core
cellname delete (UNNAMED)
snap internal

# latch row, flip-flops 3, 1 and 2 from the left
set pitch 23.5
set x0 40.0
set yrow 65.0
set latches {xm3 terdiv_latch_nor xs3 terdiv_latch xm1 terdiv_latch_nor xs1 terdiv_latch xm2 terdiv_latch xs2 terdiv_latch}
set i 0
foreach {inst name} $latches {
  set lx($inst) [expr {$x0 + $i * $pitch}]
  cell $name $inst $lx($inst) $yrow
  incr i
}
set xend [expr {$x0 + 5 * $pitch + 20.5}]

# rails across the gaps
set ytop [expr {$yrow + 37.2}]
set ynb [expr {$yrow + 5.255}]
wire metal1 0.6 [expr {$x0 - 0.5}] $ytop [expr {$xend + 0.5}] $ytop
wire metal1 0.6 [expr {$x0 + 1.0}] [expr {$yrow + 0.3}] [expr {$xend - 1.0}] [expr {$yrow + 0.3}]
wire metal2 0.3 [expr {$x0 + 1.0}] $ynb [expr {$xend - 1.0}] $ynb

# latch pin heights
set yd_p [expr {$yrow + 27.78}]
set yd_n [expr {$yrow + 28.22}]
set yvr [expr {$yrow + 28.66}]
set yq_p [expr {$yrow + 29.71}]
set yq_n [expr {$yrow + 29.21}]

# master to slave and slave to master pairs in the gaps
foreach {from to} {xm3 xs3 xm1 xs1 xs1 xm2 xm2 xs2} {
  set g [expr {$lx($from) + 20.5}]
  set e [expr {$lx($to) + 0.5}]
  foreach {yq yd dx} [list $yq_p $yd_p 0.9 $yq_n $yd_n 2.1] {
    set x [expr {$g + $dx}]
    wire metal2 0.3 [expr {$g - 0.5}] $yq $x $yq
    via2 $x $yq
    wire metal3 0.4 $x $yq $x $yd
    via2 $x $yd
    wire metal2 0.3 $x $yd $e $yd
  }
}

# ff3 output into the nor of ff1
set g [expr {$lx(xs3) + 20.5}]
set e [expr {$lx(xm1) + 0.5}]
set x [expr {$g + 0.6}]
wire metal2 0.3 [expr {$g - 0.5}] $yq_p $x $yq_p
via2 $x $yq_p
wire metal3 0.4 $x $yq_p $x $yd_n
via2 $x $yd_n
wire metal2 0.3 $x $yd_n $e $yd_n

# q pair from ff2 over the row, q_n to ff3 on the lower track and q_p to ff1 on the upper one
# The tracks are 8.5 um apart, beyond the extractor's coupling halo, because the pair is differential
# and every fF between q_p and q_n loads the slave of ff2 twice.
set yover_n [expr {$yrow + 39.5}]
set yover_p [expr {$yrow + 48.0}]
set yover_r [expr {$yrow + 56.5}]
set g [expr {$xend - 0.5}]
set xqn [expr {$xend + 1.0}]
set xqp [expr {$xend + 4.5}]
foreach {yq x yo} [list $yq_n $xqn $yover_n $yq_p $xqp $yover_p] {
  wire metal2 0.3 $g $yq [expr {max($x + 0.2, $xend + 3.5)}] $yq
  via2 $x $yq
  wire metal3 0.3 $x $yq $x $yo
  via3 $x $yo
}
set xa1 [expr {$lx(xm1) - 1.5}]
set xa3 [expr {$x0 - 1.5}]
wire metal4 0.3 $xqp $yover_p $xa1 $yover_p
wire metal4 0.3 $xqn $yover_n $xa3 $yover_n
foreach {x yo e} [list $xa1 $yover_p [expr {$lx(xm1) + 0.5}] $xa3 $yover_n [expr {$x0 + 0.5}]] {
  via3 $x $yo
  wire metal3 0.3 $x $yo $x $yd_p
  via2 $x $yd_p
  wire metal2 0.3 $x $yd_p $e $yd_p
}

# input stage below the row, centred under ff1, its clock outputs at its upper edge
foreach ff {3 1 2} {
  set xf($ff) [expr {$lx(xm$ff) + 22.0}]
}
cell terdiv_input x1 0 0
lassign [at x1 clk_p] xcp ycp
select cell x1
move e [expr {round(($xf(1) + 1.6 - $xcp) * 200)}]i
select clear
lassign [at x1 clk_p] xcp ycp
lassign [at x1 clk_n] xcn ycn

# clock trees
# Each clock net has its own tree, clk_p's 1.5 um under the row and clk_n's 5 um below it, so the
# pair couples only where the drops of clk_n cross clk_p. Every run of a tree is on metal4, and only
# the drops of clk_n and the two roots, which cross the other tree, are on metal3.
proc span {args} { wire metal4 0.3 {*}$args }

# one tree from its root at x t: level one joins the flip-flop centres, level two the latch pins
# of each flip-flop, and the path to the middle flip-flop is folded to the length of the outer ones
proc clocktree {t y1 y2 dir master slave cross} {
  global xf lx yrow
  set left [expr {$t - $xf(3)}]
  set right [expr {$xf(2) - $t}]
  set most [expr {max($left, $right)}]
  set jog [expr {abs($left - $right) / 2.0}]
  set xa [expr {$left < $right ? $xf(3) - $jog : $xf(3)}]
  set xb [expr {$right < $left ? $xf(2) + $jog : $xf(2)}]
  span $xa $y1 $xb $y1
  set yj [expr {$y1 + 1.4}]
  foreach x [list $xf(3) $xf(2)] end [list $xa $xb] {
    span $end $y1 $end $yj $x $yj $x $y2
  }

  set fold [expr {($most - $dir * ($t - $xf(1))) / 2.0}]
  set xm [expr {$t + $dir * $fold}]
  set ya [expr {$y1 + 0.8}]
  set yb [expr {$y1 + 1.6}]
  span $t $y1 $t $ya $xm $ya $xm $yb $xf(1) $yb $xf(1) $y2

  foreach ff {3 1 2} {
    set a [expr {$lx(xm$ff) + $master}]
    set b [expr {$lx(xs$ff) + $slave}]
    span $a $y2 $b $y2
    foreach x [list $a $b] {
      if {$cross} {
        via3 $x $y2
        wire metal3 0.3 $x $y2 $x [expr {$yrow + 0.4}]
      } else {
        span $x $y2 $x [expr {$yrow - 0.5}]
        via3 $x [expr {$yrow - 0.5}]
        wire metal3 0.34 $x [expr {$yrow - 0.5}] $x [expr {$yrow + 0.4}]
      }
    }
  }
  return [expr {$most + $y2 - $y1}]
}

# masters take clk_p on ck_p and slaves clk_n on ck_p
set y2p [expr {$yrow - 1.5}]
set y1p [expr {$y2p - 2.8}]
set y2n [expr {$y1p - 5.0}]
set y1n [expr {$y2n - 2.8}]
set lengthp [clocktree $xcp $y1p $y2p 1 8.25 12.25 0]
set lengthn [clocktree $xcn $y1n $y2n -1 12.25 8.25 1]
puts "clock tree root to flip-flop centre: clk_p $lengthp um, clk_n $lengthn um"
wire metal3 0.3 $xcp $ycp $xcp $y1p
via3 $xcp $y1p
wire metal3 0.3 $xcn $ycn $xcn $y1n
via3 $xcn $y1n

# mc shifter at the left, outputs toward the nor inputs of ff3
set xbus_vdd 0.5
set xbus_tail 1.5
set xbus_ref 2.5
cell terdiv_mc_shift x2 3.5 52.7
lassign [at x2 mc_n] xmn ymn
lassign [at x2 vref] xsr ysr
lassign [at x2 mc] xmc ymc
lassign [at x2 vdd] xsv ysv
lassign [at x2 nb] xsn ysn
lassign [at x2 vss] xss yss
set e [expr {$x0 + 0.5}]
wire metal3 0.5 $xmn $ymn $xmn $yd_n
via2 $xmn $yd_n
wire metal2 0.3 $xmn $yd_n $e $yd_n
set xv3 [expr {$x0 - 0.4}]
set ytop_core [expr {$yrow + 59.0}]
wire metal3 0.5 $xsr $ysr $xsr $yover_r
via3 $xsr $yover_r
wire metal3 0.5 $xmc $ymc $xmc $ytop_core
pin mc metal3 [expr {$xmc - 0.25}] [expr {$ytop_core - 0.6}] [expr {$xmc + 0.25}] $ytop_core

# vref over the row to ff3 and ff1
set xv1 [expr {$lx(xm1) - 0.6}]
wire metal4 0.4 $xbus_ref $yover_r $xv1 $yover_r
foreach {x e} [list $xv3 [expr {$x0 + 0.5}] $xv1 [expr {$lx(xm1) + 0.5}]] {
  via3 $x $yover_r
  wire metal3 0.4 $x $yover_r $x $yvr
  via2 $x $yvr
  wire metal2 0.3 $x $yvr $e $yvr
}

# tail current diode and half-tail swing reference
set yg 10.0
mos dt nfet_01v8 10.0 $yg 4 0.5 4
mos tr nfet_01v8 21.0 $yg 4 0.5 10
tapring 5.0 5.0 28.0 15.0
place rr res_high_po_1p41 33.0 $yg l 2.1 guard 0
place cr cap_mim_m3_1 50.0 14.0 w 10 l 10

set ytail 13.0
foreach name {dt tr} {
  set bar [gatebar $name 1]
  wire metal1 0.26 [gx $name 1] [expr {$bar - 0.1}] [gx $name 1] $ytail
  via1 [gx $name 1] $ytail
  strap $name 0 [expr {$yg - 1.0}] 5.3 [sx $name $dev($name,nf)]
}
strap dt 1 [expr {$yg + 1.0}]
strap tr 1 [expr {$yg + 1.0}]
via1 5.3 [expr {$yg - 1.0}]
wire metal2 0.4 [sx dt 3] [expr {$yg + 1.0}] [sx dt 3] $ytail
wire metal2 0.4 $xbus_tail $ytail [gx tr 9] $ytail
via2 $xbus_tail $ytail

# vref
set yref 18.0
set xtd [expr {[sx tr 9] + 0.2}]
via2 $xtd [expr {$yg + 1.0}]
wire metal3 0.5 $xtd [expr {$yg + 1.0}] $xtd $yref
via2 $xtd $yref
lassign [rend rr 1] xr1 yr1
lassign [rend rr -1] xr2 yr2
via1 $xr1 $yr1
wire metal2 0.4 $xr1 $yr1 $xr1 $yref
lassign $dev(cr,box) cx1 cy1 cx2 cy2
set xcap [expr {$cx1 - 1.6}]
wire metal2 0.4 $xbus_ref $yref $xcap $yref
via2 $xbus_ref $yref
via2 $xcap $yref
wire metal3 0.5 $xcap $yref $xcap 14.0
via3 $xcap 14.0
wire metal4 1.0 $xcap 14.0 [expr {$cx1 + 1.5}] 14.0
wire metal3 0.5 $xbus_ref $yref $xbus_ref $yover_r
via3 $xbus_ref $yover_r

# tail current to the latch row and the shifter
wire metal3 0.4 $xbus_tail $ytail $xbus_tail $ynb
via3 $xbus_tail $ynb
via3 [expr {$x0 - 1.5}] $ynb
wire metal4 0.4 $xbus_tail $ynb [expr {$x0 - 1.5}] $ynb
via2 [expr {$x0 - 1.5}] $ynb
wire metal2 0.3 [expr {$x0 - 1.5}] $ynb [expr {$x0 + 1.0}] $ynb
via2 $xbus_tail $ysn
wire metal2 0.4 $xbus_tail $ysn [expr {$xsn + 0.2}] $ysn

# fixed current diode beside the input stage
lassign [at x1 nbf] xnb ynbf
set xf0 [expr {$xnb - 8.5}]
mos df nfet_01v8 $xf0 $ynbf 4 1 4
tapring [expr {$xf0 - 4.0}] [expr {$ynbf - 4.5}] [expr {$xf0 + 4.0}] [expr {$ynbf + 4.5}]
set bar [gatebar df 1]
set yfx [expr {$ynbf + 3.2}]
wire metal1 0.26 [gx df 1] [expr {$bar - 0.1}] [gx df 1] $yfx
via1 [gx df 1] $yfx
strap df 1 [expr {$ynbf + 1.0}]
strap df 0 [expr {$ynbf - 1.0}] [expr {$xf0 - 3.7}] [expr {$xf0 + 3.7}]
via1 [expr {$xf0 - 3.7}] [expr {$ynbf - 1.0}]
via1 [expr {$xf0 + 3.7}] [expr {$ynbf - 1.0}]
set xfd [sx df 3]
set xfo [expr {$xf0 - 6.0}]
wire metal2 0.4 $xfd [expr {$ynbf + 1.0}] $xfd $yfx $xfo $yfx
wire metal2 0.4 $xnb $ynbf [expr {$xf0 + 2.6}] $ynbf [expr {$xf0 + 2.6}] $yfx $xfd $yfx
pin i_fixed metal2 [expr {$xfo - 0.2}] [expr {$yfx - 0.2}] [expr {$xfo + 0.5}] [expr {$yfx + 0.2}]

# ground
set yvss 51.0
wire metal1 1.0 3.0 $yvss [expr {$xend - 1.5}] $yvss
lassign [at x1 vss] xiv yiv
wire metal1 1.0 $xiv $yiv $xiv $yvss
wire metal1 1.0 $xss $yss $xss $yvss
wire metal1 1.0 8.0 14.5 8.0 $yvss
wire metal1 1.0 $xf0 [expr {$ynbf + 4.2}] $xf0 $yvss
foreach x [list [expr {$x0 + 2.0}] [expr {$xend - 2.0}]] {
  wire metal1 1.0 $x $yvss $x [expr {$yrow + 0.3}]
}
wire metal3 0.6 [expr {$cx1 + 3.0}] [expr {$cy2 - 0.3}] [expr {$cx1 + 3.0}] $yvss
via2 [expr {$cx1 + 3.0}] $yvss
via1 [expr {$cx1 + 3.0}] $yvss
pin vss metal1 3.0 [expr {$yvss - 0.5}] 4.0 [expr {$yvss + 0.5}]

# supply
set ybot -1.5
lassign [at x1 vdd] xiv2 yiv2
wire metal3 0.5 $xiv2 $yiv2 $xiv2 $ybot
via2 $xiv2 $ybot
wire metal2 0.5 $xbus_vdd $ybot $xiv2 $ybot
via2 $xbus_vdd $ybot
via1 $xr2 $yr2
wire metal2 0.4 $xr2 $yr2 $xr2 $ybot
wire metal3 0.5 $xbus_vdd $ybot $xbus_vdd $ytop
via2 $xbus_vdd $ytop
via1 [expr {$x0 - 0.3}] $ytop
wire metal2 0.5 $xbus_vdd $ytop [expr {$x0 - 0.3}] $ytop
wire metal3 0.6 $xsv $ysv $xsv $ytop
via2 $xsv $ytop
pin vdd metal3 [expr {$xbus_vdd - 0.25}] $ybot [expr {$xbus_vdd + 0.25}] [expr {$ybot + 1.0}]

# remaining pins
lassign [at x1 fin] xfi yfi
wire metal4 0.5 $xfi $yfi $xfi [expr {$ybot - 0.5}]
pin fin metal4 [expr {$xfi - 0.25}] [expr {$ybot - 0.5}] [expr {$xfi + 0.25}] $ybot
pin i_tail metal3 [expr {$xbus_tail - 0.2}] [expr {$ytail + 0.5}] [expr {$xbus_tail + 0.2}] [expr {$ytail + 1.5}]
pin q_p metal2 [expr {$xend + 3.0}] [expr {$yq_p - 0.15}] [expr {$xend + 3.5}] [expr {$yq_p + 0.15}]
pin q_n metal2 [expr {$xend + 3.0}] [expr {$yq_n - 0.15}] [expr {$xend + 3.5}] [expr {$yq_n + 0.15}]

save terdiv_core
set own {}
foreach c [cellname list children terdiv_core] {
  if {[string match sky130_fd_pr__* $c] && ![file exists $c.mag]} { lappend own $c }
}
if {[llength $own]} { writeall force {*}$own }
gds write terdiv_core
quit -noprompt
