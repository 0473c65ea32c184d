source [file join [file dirname [file normalize [info script]]] draw.tcl]
file mkdir build/layout
cd build/layout
file delete terdiv_input.mag
load terdiv_input
cellname delete (UNNAMED)
snap internal

# the stage is drawn upside down so that its clock outputs face the latches
set yflip 48.3

set xc 40.0

# tail, two rows of twenty fingers with their gates toward the middle
set yt1 4.0
set yt2 11.6
mos t1 nfet_01v8 $xc $yt1 4 1 20
mos t2 nfet_01v8 $xc $yt2 4 1 20
set ynbf [expr {($yt1 + $yt2) / 2.0}]
set bar1 [gatebar t1 1]
set bar2 [gatebar t2 -1]
foreach j {0 5 10 15 19} {
  wire metal1 0.26 [gx t1 $j] [expr {$bar1 - 0.1}] [gx t1 $j] $ynbf [gx t1 $j] [expr {$bar2 + 0.1}]
  via1 [gx t1 $j] $ynbf
}
strap t1 0 [expr {$yt1 - 1.0}] [expr {$xc - 13.7}] [expr {$xc + 13.7}]
strap t1 1 [expr {$yt1 + 1.0}]
strap t2 0 [expr {$yt2 + 1.0}] [expr {$xc - 13.7}] [expr {$xc + 13.7}]
strap t2 1 [expr {$yt2 - 1.0}]
tapring [expr {$xc - 14.0}] 0.3 [expr {$xc + 14.0}] 15.3
foreach y [list [expr {$yt1 - 1.0}] [expr {$yt2 + 1.0}]] {
  via1 [expr {$xc - 13.7}] $y
  via1 [expr {$xc + 13.7}] $y
}

# input pair, abba with a dummy at each end
set yp 21.4
set ipitch 2.81
mos dl nfet_01v8_lvt [expr {$xc - 1.5 * $ipitch - 2.07}] $yp 3.25 0.15 1
mos ina nfet_01v8_lvt [expr {$xc - 1.5 * $ipitch}] $yp 3.25 0.15 4
mos ira nfet_01v8_lvt [expr {$xc - 0.5 * $ipitch}] $yp 3.25 0.15 4
mos irb nfet_01v8_lvt [expr {$xc + 0.5 * $ipitch}] $yp 3.25 0.15 4
mos inb nfet_01v8_lvt [expr {$xc + 1.5 * $ipitch}] $yp 3.25 0.15 4
mos dr nfet_01v8_lvt [expr {$xc + 1.5 * $ipitch + 2.07}] $yp 3.25 0.15 1

set ygin_t [expr {$yp + 3.0}]
set ygref_t [expr {$yp + 3.7}]
set ygin_b [expr {$yp - 3.0}]
set ygref_b [expr {$yp - 3.7}]
foreach name {ina ira irb inb} {
  set top [gatebar $name 1]
  set bot [gatebar $name -1]
  if {[string match in* $name]} {
    set yt $ygin_t; set yb $ygin_b
  } else {
    set yt $ygref_t; set yb $ygref_b
  }
  set xt [gx $name 2]
  set xb [gx $name 1]
  wire metal1 0.26 $xt [expr {$top - 0.1}] $xt $yt
  wire metal1 0.26 $xb [expr {$bot + 0.1}] $xb $yb
  via1 $xt $yt
  via1 $xb $yb
}
set xl [expr {$xc - 9.5}]
set xr [expr {$xc + 9.5}]

# each rail stops at its last device, so gin and gref run side by side only over the middle of the pair
set xgin [expr {[gx ina 1] - 0.2}]
set xgref [expr {[gx irb 2] + 0.2}]
foreach y [list $ygin_t $ygin_b] { wire metal2 0.4 $xgin $y $xr $y }
foreach y [list $ygref_t $ygref_b] { wire metal2 0.4 $xl $y $xgref $y }

# drains and sources
set yclkn [expr {$yp + 1.2}]
set yclkp [expr {$yp + 0.2}]
set ysrc [expr {$yp - 1.2}]
foreach name {ina inb} { strap $name 1 $yclkn }
foreach name {ira irb} { strap $name 1 $yclkp }
foreach name {ina ira irb inb} { strap $name 0 $ysrc }
set xdl [sx ina 0]
set xdr [sx inb 4]
wire metal2 0.4 $xdl $yclkn $xdr $yclkn
wire metal2 0.4 $xdl $yclkp $xdr $yclkp
wire metal2 0.4 $xdl $ysrc $xdr $ysrc

# dummies tied to the ring
foreach {name out} [list dl [expr {$xc - 8.0}] dr [expr {$xc + 8.0}]] {
  gatebar $name 1
  gatebar $name -1
  set x0 [sx $name 0]
  set x1 [sx $name 1]
  wire metal1 0.3 $out $yp $x0 $yp $x1 $yp
  set half [expr {$::dev($name,w) / 2.0 + 0.295}]
  wire metal1 0.3 $out [expr {$yp + $half}] [gx $name 0] [expr {$yp + $half}]
  wire metal1 0.3 $out [expr {$yp - $half}] [gx $name 0] [expr {$yp - $half}]
}

# loads and common-mode resistor
set yload 31.0
place rd1 res_high_po_1p41 [expr {$xc - 1.6}] $yload l 1.8 guard 0
place rd2 res_high_po_1p41 [expr {$xc + 1.6}] $yload l 1.8 guard 0
place rcm res_high_po_5p73 $xc [expr {$yload + 7.0}] l 1 guard 0
lassign [rend rd1 -1] x1 y1
lassign [rend rd2 -1] x2 y2
lassign [rend rd1 1] x3 y3
lassign [rend rd2 1] x4 y4
lassign [rend rcm -1] x5 y5
lassign [rend rcm 1] x6 y6
wire metal1 0.5 $x3 $y3 $x3 [expr {$y3 + 1.2}] $x4 [expr {$y3 + 1.2}] $x4 $y4
wire metal1 0.5 $xc [expr {$y3 + 1.2}] $x5 $y5
via12 $x1 $y1
via12 $x2 $y2
tapring [expr {$xc - 8.5}] [expr {$yp - 4.6}] [expr {$xc + 8.5}] [expr {$y6 + 2.6}]

# clock lines leave downwards on metal3, past the tail
set xn [expr {$xc - 1.6}]
set xp [expr {$xc + 1.6}]
via2 $xn $yclkn
via2 $xp $yclkp
wire metal3 0.5 $xn 0 $xn $y1
wire metal3 0.5 $xp 0 $xp $y2

# pair sources to the tail drains
foreach x [list [expr {$xc - 4.4}] $xc [expr {$xc + 4.4}]] {
  via2 $x $ysrc
  via2 $x [expr {$yt2 - 1.0}]
  via2 $x [expr {$yt1 + 1.0}]
  wire metal3 0.5 $x [expr {$yt1 + 1.0}] $x $ysrc
}

# supply at the top of the common-mode resistor
via12 $x6 $y6
via3 $x6 $y6

# gate bias resistors and coupling capacitors
set yrb 33.0
place rb2 res_high_po_0p69 [expr {$xc - 11.5}] $yrb l 25 guard 0
place rb1 res_high_po_0p69 [expr {$xc + 11.5}] $yrb l 25 guard 0
place cb cap_mim_m3_1 [expr {$xc - 26.0}] 33.5 w 22 l 22
place cc cap_mim_m3_1 [expr {$xc + 25.0}] 33.5 w 19.85 l 19.85

# gin and gref, mirrored about the pair
lassign [rend rb1 1] xg1 yg1
lassign [rend rb2 1] xg2 yg2
foreach {x xg yb yt} [list $xr $xg1 $ygin_b $ygin_t $xl $xg2 $ygref_b $ygref_t] {
  via2 $x $yb
  via2 $x $yt
  wire metal3 0.5 $x $yb $x $yg1 $xg $yg1
  via12 $xg $yg1
}

# gin joins the bottom plate of cc on metal3, so fin sees only its top plate
lassign $dev(cc,box) cx1 cy1 cx2 cy2
wire metal3 0.5 $xr 36.0 [expr {$cx1 + 0.5}] 36.0

# gref enters its plate from above, because the bottom plate contact lies on the pair side
lassign $dev(cb,box) bx1 by1 bx2 by2
set xplate [expr {($bx1 + $bx2) / 2.0 - 1.0}]
via3 $xl [expr {$yg2 - 0.5}]
wire metal4 1.0 $xl [expr {$yg2 - 0.5}] $xplate [expr {$yg2 - 0.5}] $xplate [expr {$by2 - 1.5}]

# vb from the bias resistors
set yvb 16.05
lassign [rend rb1 -1] xv1 yv1
lassign [rend rb2 -1] xv2 yv2
via1 $xv1 $yv1
via1 $xv2 $yv2
wire metal2 0.4 $xv2 $yv2 $xv2 $yvb $xv1 $yvb $xv1 $yv1

# bias replica
set yr 4.0
mos tb nfet_01v8 59.5 $yr 4 1 1
mos rep nfet_01v8_lvt 62.5 $yr 1.6 0.15 1
mos pd pfet_01v8 68.5 5.0 4 0.5 1
mos po pfet_01v8 72.5 5.0 4 0.5 1
tapring 57.2 0.3 64.8 9.3
rect nwell 65.5 0.3 76.0 9.8
ntapring 65.7 0.5 75.8 9.6

set bar [gatebar tb 1]
wire metal1 0.26 [gx tb 0] [expr {$bar - 0.1}] [gx tb 0] $ynbf
via1 [gx tb 0] $ynbf
wire metal2 0.4 3.5 $ynbf [gx tb 0] $ynbf
wire metal1 0.3 57.5 $yr [sx tb 0] $yr

set bar [gatebar rep 1]
set yb [expr {$yr - 0.8 - 0.295}]
wire metal1 0.23 [expr {[gx rep 0] - 0.25}] $yb [expr {[gx rep 0] + 0.25}] $yb
wire metal1 0.23 [sx rep 1] [expr {$yr + 0.8}] [sx rep 1] [expr {$bar - 0.085}] [gx rep 0] [expr {$bar - 0.085}]
via1 [sx rep 1] [expr {$yr + 0.6}]
via1 [sx rep 0] [expr {$yr - 0.6}]

gatebar pd 1
gatebar po 1
wire metal1 0.23 [gx pd 0] 7.3 [gx po 0] 7.3
wire metal1 0.23 [sx pd 1] 6.9 [sx pd 1] 7.3
wire metal1 0.3 66.0 5.0 [sx pd 0] 5.0
wire metal1 0.3 75.5 5.0 [sx po 1] 5.0

# pb, vb and rep
via1 [sx tb 1] 5.4
via1 [sx pd 1] 5.4
wire metal2 0.4 [sx tb 1] 5.4 [sx pd 1] 5.4
via1 [sx po 0] 4.6
wire metal2 0.4 [sx rep 1] [expr {$yr + 0.6}] [sx po 0] [expr {$yr + 0.6}] [sx po 0] $yvb $xv1 $yvb
place rr res_high_po_0p69 79.5 14.1 l 22.2 guard 0
lassign [rend rr -1] xq1 yq1
lassign [rend rr 1] xq2 yq2
via1 $xq1 $yq1
via1 $xq2 $yq2
wire metal2 0.4 [sx rep 0] [expr {$yr - 0.6}] [sx rep 0] $yq1 $xq1 $yq1

# ground, rings joined on metal1, capacitor plate and rr through metal2
wire metal1 0.4 [expr {$xc - 5.0}] 15.0 [expr {$xc - 5.0}] [expr {$yp - 4.3}]
wire metal1 0.4 [expr {$xc + 5.0}] 15.0 [expr {$xc + 5.0}] [expr {$yp - 4.3}]
wire metal1 0.4 [expr {$xc + 13.7}] 0.6 57.5 0.6
wire metal3 0.6 20.0 [expr {$by1 + 0.3}] 20.0 13.0
via2 20.0 13.0
via1 [expr {$xc - 13.7}] 13.0
wire metal2 0.4 20.0 13.0 [expr {$xc - 13.7}] 13.0
wire metal2 0.4 $xq2 $yq2 [expr {$xc + 8.2}] $yq2
via1 [expr {$xc + 8.2}] $yq2

# supply
set yvdd 48.0
via12 75.5 9.0
wire metal2 0.4 75.5 9.0 77.0 9.0
via2 77.0 9.0
wire metal3 0.6 77.0 9.0 77.0 $yvdd $x6 $yvdd $x6 $y6

# pins
pin vss metal1 [expr {$xc - 2.0}] 0.435 [expr {$xc + 2.0}] 0.765
pin clk_n metal3 [expr {$xn - 0.25}] 0 [expr {$xn + 0.25}] 0.5
pin clk_p metal3 [expr {$xp - 0.25}] 0 [expr {$xp + 0.25}] 0.5
pin nbf metal2 3.0 [expr {$ynbf - 0.2}] 3.5 [expr {$ynbf + 0.2}]
pin vdd metal3 [expr {$x6 - 1.0}] [expr {$yvdd - 0.3}] [expr {$x6 + 1.0}] [expr {$yvdd + 0.3}]
set xfin [expr {$cx2 - 3.0}]
wire metal4 0.5 $xfin [expr {$cy2 - 1.0}] $xfin $yvdd
pin fin metal4 [expr {$xfin - 0.25}] [expr {$yvdd - 0.5}] [expr {$xfin + 0.25}] $yvdd

save terdiv_input
writeall force
gds write terdiv_input
quit -noprompt
