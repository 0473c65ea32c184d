source [file join [file dirname [file normalize [info script]]] draw.tcl]
file mkdir build/layout
cd build/layout
file delete terdiv_dac.mag
load terdiv_dac
cellname delete (UNNAMED)
snap internal

# kit device with its gate contacts on the chosen sides only; place centres the bounding
# box, which a one-sided contact makes taller on that side, so the shift is taken back
# (minimum-length fingers keep contacts on both sides and need none)
proc device {name type x y w l nf top bottom} {
  global dev
  set shift [expr {[string match n* $type] ? 0.155 : 0.095}]
  if {$l < 0.2 && $nf > 1} { set shift 0.0 }
  place $name $type $x [expr {$y + ($top - $bottom) * $shift}] w $w l $l nf $nf guard 0 topc $top botc $bottom
  set dev($name,y) $y
  set dev($name,w) $w
  set dev($name,nf) $nf
  set dev($name,pitch) [expr {($l < 0.2 && $nf > 1) ? 0.48 : $l + 0.29}]
}

# horizontal metal2 track of a net in one zone
proc track {zone net y x1 x2} {
  global tracks
  set tracks($zone,$net) $y
  wire metal2 0.4 $x1 $y $x2 $y
}
proc ty {zone net} {
  global tracks
  return $tracks($zone,$net)
}
proc has {zone net} {
  global tracks
  return [info exists tracks($zone,$net)]
}

# metal3 from a metal2 point at x y1 to the track of net at the same x
proc riser {x y1 zone net} {
  via2 $x $y1
  set y2 [ty $zone $net]
  via2 $x $y2
  wire metal3 0.3 $x $y1 $x $y2
}

# one mirror and cascode unit, the mirror on the rail side; s is 1 with the rail below
# (nmos) and -1 with the rail above (pmos)
proc unit {name x s spec nets} {
  global dev
  lassign $spec type ym wm lm yc wc lc rail between out
  lassign $nets gm gc mid drain
  set mirror ${name}m
  set cascode ${name}c
  if {$s > 0} {
    device $mirror $type $x $ym $wm $lm 1 1 0
    device $cascode $type $x $yc $wc $lc 1 0 1
  } else {
    device $mirror $type $x $ym $wm $lm 1 0 1
    device $cascode $type $x $yc $wc $lc 1 1 0
  }
  set pm [expr {($lm + 0.29) / 2.0}]
  set pc [expr {($lc + 0.29) / 2.0}]

  # mirror source to the rail
  wire metal1 0.26 [expr {$x - $pm}] $ym [expr {$x - $pm}] $rail

  # mirror drain to the cascode source, tapped onto its track
  set y1 [expr {$ym + $s * ($wm / 2.0 - 0.5)}]
  set y2 [expr {$yc - $s * ($wc / 2.0 - 0.5)}]
  via12 [expr {$x + $pm}] $y1
  via12 [expr {$x + $pc}] $y2
  wire metal3 0.3 [expr {$x + $pm}] $y1 [expr {$x + $pm}] $y2
  rect metal3 [expr {$x + $pc - 0.25}] [expr {$y2 - 0.25}] [expr {$x + $pm + 0.15}] [expr {$y2 + 0.25}]
  if {[has $between $mid]} { via2 [expr {$x + $pm}] [ty $between $mid] }

  # gates
  set gm_y [expr {$ym + $s * ($wm / 2.0 + 0.29)}]
  set gc_y [expr {$yc - $s * ($wc / 2.0 + 0.29)}]
  if {$gm eq $gc} {
    wire metal1 0.4 $x $gm_y $x $gc_y
    via1 $x [ty $between $gm]
  } else {
    wire metal1 0.4 $x $gm_y $x [ty $between $gm]
    wire metal1 0.4 $x $gc_y $x [ty $between $gc]
    via1 $x [ty $between $gm]
    via1 $x [ty $between $gc]
  }

  # cascode drain to its output track
  set xd [expr {$x - $pc}]
  if {$s > 0} {
    wire metal1 0.26 $xd $yc $xd [ty $out $drain]
    via1 $xd [ty $out $drain]
  } else {
    set y3 [expr {$yc - ($wc / 2.0 - 0.5)}]
    via12 $xd $y3
    riser $xd $y3 $out $drain
  }
}

# small device with its even stripes on a strap below the centre and its odd stripes on a
# strap above it, each strap and the gate led out on metal3
proc strapped {name type x y w l nf even odd gate {contact top}} {
  global dev
  if {$contact eq "top"} {
    device $name $type $x $y $w $l $nf 1 0
    gatebar $name 1
    set gy [expr {$y + $w / 2.0 + 0.29}]
    set sy [expr {$gy + 0.75}]
  } else {
    device $name $type $x $y $w $l $nf 0 1
    gatebar $name -1
    set gy [expr {$y - $w / 2.0 - 0.29}]
    set sy [expr {$gy - 0.75}]
  }
  set offset [expr {min($w / 2.0 - 0.2, 0.6)}]
  set ye [expr {$y - $offset}]
  set yo [expr {$y + $offset}]
  if {$l < 0.2 && $nf > 1} {
    gatebar $name [expr {$contact eq "top" ? -1 : 1}]
    set xj [expr {[sx $name 0] - 0.45}]
    foreach side {1 -1} {
      set y0 [expr {$y + $side * ($w / 2.0 + 0.21)}]
      set y1 [expr {$y + $side * ($w / 2.0 + 0.38)}]
      rect metal1 [expr {$xj - 0.13}] $y0 [gx $name 0] $y1
    }
    rect metal1 [expr {$xj - 0.13}] [expr {$y - $w / 2.0 - 0.38}] [expr {$xj + 0.13}] [expr {$y + $w / 2.0 + 0.38}]
  }
  set left [expr {[sx $name 0] - 0.7}]
  set right [expr {[sx $name $nf] + 0.9}]
  strap $name 0 $ye $left [sx $name [expr {$nf - ($nf % 2)}]]
  strap $name 1 $yo [sx $name 1] $right
  set finger [expr {$nf / 2}]
  if {$l < 0.2 && $nf > 1 && $contact eq "top"} { set finger [expr {2 * ($nf / 4)}] }
  set xg [gx $name $finger]
  wire metal1 0.29 $xg $gy $xg $sy
  via12 $xg $sy
  if {$even ne ""} { riser $left $ye {*}$even }
  if {$odd ne ""} { riser $right $yo {*}$odd }
  if {$gate ne ""} { riser $xg $sy {*}$gate }
}

# column pitches and array places
set nx0 6.0
set npitch 5.2
set ncount 43
proc ncol {i} { return [expr {$::nx0 + $i * $::npitch}] }
set xc [ncol 18]
set xright [expr {[ncol [expr {$ncount - 1}]] + 4.4}]

# metal4 risers, in gaps of the sink array
set x_iref [expr {[ncol 17] + 4.2}]
set x_nunit [expr {[ncol 18] + 4.2}]
set x_riseref [expr {[ncol 19] + 4.2}]
set x_fixedref [expr {[ncol 20] + 4.2}]

# zone heights; the widlar stages are split into halves mirrored about the reference
# diode's centroid, one below the sink array and one above it
set ya0 27.0
set yam [expr {$ya0 + 2.4}]
set yac [expr {$ya0 + 16.3}]
set yref [expr {($yam + $yac) / 2.0}]
set yb0 [expr {$ya0 + 27.4}]
set ybb [expr {$yb0 + 1.4}]
set ysw [expr {$ybb + 3.2}]
set yb1 [expr {$ysw + 4.2}]
set ywtop [expr {$yref + 44.2}]
set yjog [expr {$ywtop + 1.8}]
set yl0 [expr {$yjog + 3.6}]

# bus of horizontal lines, drawn once the right edge is known; iref lies between the ring
# and vss, away from the code lines that would kick it
set lines {iref vss code3_b code3 code2_b code2 code1_b code1 code0_b code0 hold4_b hold4 i_conv i_fixed derate i_tail nunit rise_ref fixed_ref vcasp pfix sum vdd}
set k 0
foreach net $lines {
  set tracks(lines,$net) [expr {$yl0 + 0.8 * $k}]
  incr k
}
set yp0 [expr {$yl0 + 0.8 * [llength $lines] + 0.6}]

# resistors, abccba, below the array
set yres 13.0
set xres [expr {$xc - 16.0}]
place ra1 res_high_po_0p69 [expr {$xres - 10.0}] $yres l 16.44 guard 0
place rb1 res_high_po_0p69 [expr {$xres - 8.0}] $yres l 19.44 guard 0
place rc1 res_high_po_0p69 [expr {$xres - 6.0}] $yres l 19.44 guard 0
place rc2 res_high_po_0p69 [expr {$xres - 4.0}] $yres l 19.44 guard 0
place rb2 res_high_po_0p69 [expr {$xres - 2.0}] $yres l 19.44 guard 0
place ra2 res_high_po_0p69 $xres $yres l 16.44 guard 0
foreach name {ra1 rb1 rc1 rc2 rb2 ra2} {
  foreach side {1 -1} {
    lassign [rend $name $side] x y
    set end($name,$side) [list $x $y]
  }
}
set x_risesource [lindex $end(ra1,1) 0]
set x_flatsource [lindex $end(rb1,1) 0]
set x_fixsource [lindex $end(rc1,1) 0]
set x_risemid [expr {$xc + 8.0}]

# one half of the widlar stages, the cascode nearest the array; its nets leave on metal4
# the flat stage and its copy stand side by side and swap sides between the halves, and the
# right one has its straps 1.8 um off centre, clear of the left one's straps running over it
proc widlar {tag side yflat yrise ycasc} {
  global xc x_iref x_nunit x_riseref x_fixedref x_risesource x_flatsource x_fixsource x_risemid
  device flat$tag nfet_01v8_lvt [expr {$xc + 2.0 * $side}] $yflat 5 2 1 1 0
  device fix$tag nfet_01v8_lvt [expr {$xc - 2.0 * $side}] $yflat 5 2 1 1 0
  device rise$tag nfet_01v8 $xc $yrise 5 0.5 8 1 0
  device risec$tag nfet_01v8_lvt $xc $ycasc 5 0.5 16 1 0

  # gates to the iref riser
  set gates {}
  set xgate [gx rise$tag 4]
  foreach {name finger} [list flat$tag 0 fix$tag 0 rise$tag 4 risec$tag 8] {
    set bar [gatebar $name 1]
    set xf [gx $name $finger]
    wire metal1 0.26 $xf [expr {$bar - 0.1}] $xf [expr {$bar + 0.6}]
    via12 $xf [expr {$bar + 0.6}]
    wire metal3 0.3 $xf [expr {$bar + 0.6}] $xgate [expr {$bar + 0.6}]
    lappend gates [expr {$bar + 0.6}]
  }
  wire metal3 0.3 $xgate [lindex $gates 0] $xgate [lindex $gates end] $x_iref [lindex $gates end]
  via3 $x_iref [lindex $gates end]

  # sources and drains
  set flat_offset [expr {$side > 0 ? 1.8 : 1.0}]
  set fix_offset [expr {2.8 - $flat_offset}]
  strap flat$tag 0 [expr {$yflat - $flat_offset}] $x_flatsource [sx flat$tag 0]
  strap flat$tag 1 [expr {$yflat + $flat_offset}] [sx flat$tag 1] $x_nunit
  strap fix$tag 0 [expr {$yflat - $fix_offset}] $x_fixsource [sx fix$tag 0]
  strap fix$tag 1 [expr {$yflat + $fix_offset}] [sx fix$tag 1] $x_fixedref
  strap rise$tag 0 [expr {$yrise - 1.0}] $x_risesource [sx rise$tag 8]
  strap rise$tag 1 [expr {$yrise + 1.0}] [sx rise$tag 1] $x_risemid
  strap risec$tag 0 [expr {$ycasc - 1.0}] [sx risec$tag 0] $x_risemid
  strap risec$tag 1 [expr {$ycasc + 1.0}] [sx risec$tag 1] $x_riseref
  foreach {x y} [list $x_flatsource [expr {$yflat - $flat_offset}] $x_nunit [expr {$yflat + $flat_offset}] \
      $x_fixsource [expr {$yflat - $fix_offset}] $x_fixedref [expr {$yflat + $fix_offset}] \
      $x_risesource [expr {$yrise - 1.0}] $x_risemid [expr {$yrise + 1.0}] $x_riseref [expr {$ycasc + 1.0}]] {
    via2 $x $y
    via3 $x $y
  }
  via2 $x_risemid [expr {$ycasc - 1.0}]
  wire metal3 0.3 $x_risemid [expr {$yrise + 1.0}] $x_risemid [expr {$ycasc - 1.0}]
}

widlar l 1 [expr {$yref - 39.5}] [expr {$yref - 31.5}] [expr {$yref - 23.5}]
widlar u -1 [expr {$yref + 39.5}] [expr {$yref + 31.5}] [expr {$yref + 23.5}]
set y_low [expr {$yref - 41.3}]
set y_high [expr {$yref + 41.3}]

# halves joined on metal4, resistor tops on metal3
foreach x [list $x_risesource $x_flatsource $x_fixsource $x_risemid] {
  wire metal4 0.6 $x $y_low $x $y_high
}
foreach {name y} [list ra1 [expr {$yref - 32.5}] rb1 [expr {$yref - 41.3}] rc1 [expr {$yref - 40.5}]] {
  via12 {*}$end($name,1)
  wire metal3 0.3 {*}$end($name,1) [lindex $end($name,1) 0] $y
}

# series joints at the bottom, the rb pair's on metal2 across the rc ends at the same height
wire metal1 0.5 {*}$end(ra1,-1) {*}$end(ra2,-1)
via1 {*}$end(rb1,-1)
via1 {*}$end(rb2,-1)
wire metal2 0.4 {*}$end(rb1,-1) {*}$end(rb2,-1)
wire metal1 0.5 {*}$end(rc1,-1) {*}$end(rc2,-1)

# far ends to the ring
foreach name {ra2 rb2 rc2} {
  lassign $end($name,1) x y
  wire metal1 0.4 $x $y $x [expr {$ya0 - 1.1}]
}
set xw1 [expr {$xres - 13.0}]
set xw2 [expr {$xc + 16.0}]
tapring $xw1 [expr {$yref - 43.5}] $xw2 [expr {$ya0 - 0.8}]
tapring $xw1 [expr {$yb0 + 1.4}] $xw2 [expr {$ywtop + 0.6}]

# widlar rings joined to the array's ring
foreach x [list [expr {$xw1 + 0.3}] [expr {$xw2 - 0.3}]] {
  rect metal1 [expr {$x - 0.2}] [expr {$ya0 - 1.1}] [expr {$x + 0.2}] [expr {$ya0 + 0.3}]
  rect metal1 [expr {$x - 0.2}] [expr {$yb0 + 0.3}] [expr {$x + 0.2}] [expr {$yb0 + 1.7}]
}

# tap strip between the lower rising stage and its cascode, on local interconnect, clear of
# the resistors
set ystrip [expr {$yref - 27.5}]
rect psubdiff [expr {$xc - 13.5}] [expr {$ystrip - 0.3}] $xw2 [expr {$ystrip + 0.3}]
rect locali [expr {$xc - 13.365}] [expr {$ystrip - 0.165}] [expr {$xw2 - 0.135}] [expr {$ystrip + 0.165}]
rect psc [expr {$xc - 13.0}] [expr {$ystrip - 0.085}] [expr {$xw2 - 0.7}] [expr {$ystrip + 0.085}]

# sink array: between tracks (cascode sources and gates) and output tracks (cascode drains)
set x1 [expr {[ncol 0] - 4.4}]
set k 0
foreach net {vss iref nunit cas_ref cas_unit cas_base cas_bit1 cas_bit2 cas_bit3 cas_fix} {
  track sink $net [expr {$yam + 2.2 + 0.8 * $k}] [expr {$x1 + 0.3}] $xright
  incr k
}
set k 0
foreach net {vss iref nunit steer_base steer_bit0 steer_bit1 steer_bit2 steer_bit3 steer_fix steer_vcasp} {
  track out $net [expr {$yac + 2.8 + 0.8 * $k}] [expr {$x1 + 0.3}] $xright
  incr k
}
foreach zone {sink out} {
  via1 [expr {$x1 + 0.3}] [ty $zone vss]
}
set nspec [list nfet_01v8 $yam 2 4 $yac 4 2 [expr {$ya0 + 0.3}] sink out]

# units about the centre column, so that every branch has its centroid there
set order {bit0 ref unit bit3 base bit2 base bit3 ref base unit bit3 base bit1 base bit3 bit2 base}
set columns [list dummy]
for {set i 17} {$i >= 1} {incr i -1} { lappend columns [lindex $order $i] }
lappend columns [lindex $order 0]
for {set i 1} {$i <= 17} {incr i} { lappend columns [lindex $order $i] }
lappend columns dummy fix fix fix fix vcasp dummy

array set branch_nets {
  dummy {vss vss vss vss}
  ref {iref iref cas_ref iref}
  unit {nunit nunit cas_unit nunit}
  base {nunit nunit cas_base steer_base}
  bit0 {nunit nunit cas_bit0 steer_bit0}
  bit1 {nunit nunit cas_bit1 steer_bit1}
  bit2 {nunit nunit cas_bit2 steer_bit2}
  bit3 {nunit nunit cas_bit3 steer_bit3}
  fix {iref iref cas_fix steer_fix}
  vcasp {iref iref cas_vcasp steer_vcasp}
}
set i 0
foreach kind $columns {
  unit n$i [ncol $i] 1 $nspec $branch_nets($kind)
  incr i
}
tapring $x1 $ya0 [expr {$xright + 0.6}] [expr {$yb0 + 0.6}]

# iref and nunit risers tap both tracks of the array
foreach {x net} [list $x_iref iref $x_nunit nunit] {
  foreach zone {sink out} {
    via2 $x [ty $zone $net]
    via3 $x [ty $zone $net]
  }
}

# switches of each branch, dump beside sum
set x [expr {[ncol 27] + 1.0}]
foreach {name units gate_on gate_off output} {
  base 12 vdd vss sum
  bit0 1 code0 code0_b sum
  bit1 2 code1 code1_b sum
  bit2 4 code2 code2_b sum
  bit3 8 code3 code3_b sum
  fix 4 vdd vss pfix
  vcasp 1 vdd vss vcasp
} {
  set half [expr {$units * 0.24 + 0.5}]
  set x [expr {$x + $half}]
  strapped sum_$name nfet_01v8 $x $ysw 1 0.15 $units [list out steer_$name] [list lines $output] [list lines $gate_on]
  set x [expr {$x + 2 * $half + 1.9}]
  strapped dump_$name nfet_01v8 $x $ysw 1 0.15 $units [list out steer_$name] [list lines vdd] [list lines $gate_off]
  set x [expr {$x + $half + 2.0}]
}

# code inverters, nmos in the switch row and pmos above the lines
set yinvp [expr {$yp0 + 3.0}]
set xinv [expr {$x + 1.0}]
set inverters {code0 code0_b code1 code1_b code2 code2_b code3 code3_b hold4 hold4_b}
foreach {input output} $inverters {
  device invn_$input nfet_01v8 $xinv $ysw 0.42 0.15 1 1 0
  device invp_$input pfet_01v8 $xinv $yinvp 0.84 0.15 1 0 1
  wire metal1 0.26 [sx invn_$input 0] $ysw [sx invn_$input 0] [expr {$ybb + 0.3}]
  set gn [expr {$ysw + 0.21 + 0.29}]
  set gp [expr {$yinvp - 0.42 - 0.29}]
  set xg [expr {$xinv - 0.8}]
  wire metal1 0.29 $xinv $gn $xinv [expr {$gn + 0.7}] $xg [expr {$gn + 0.7}]
  wire metal1 0.29 $xinv $gp $xinv [expr {$gp - 0.7}] $xg [expr {$gp - 0.7}]
  via12 $xg [expr {$gn + 0.7}]
  via12 $xg [expr {$gp - 0.7}]
  wire metal3 0.3 $xg [expr {$gn + 0.7}] $xg [expr {$gp - 0.7}]
  via2 $xg [ty lines $input]
  set xo [sx invn_$input 1]
  via12 $xo $ysw
  via12 $xo $yinvp
  wire metal3 0.3 $xo $ysw $xo $yinvp
  via2 $xo [ty lines $output]
  set xinv [expr {$xinv + 2.6}]
}

# derate steering
set x [expr {$xinv + 1.5}]
strapped pass_n nfet_01v8_lvt $x $ysw 2 0.15 4 [list lines i_tail] [list lines derate] [list lines hold4_b]
set x [expr {$x + 5.0}]
strapped shunt nfet_01v8_lvt $x $ysw 2 0.15 4 "" [list lines derate] [list lines hold4]
set xspill [expr {$x + 4.4}]
device spill nfet_01v8 $xspill $ysw 4 0.5 1 1 0
wire metal2 0.4 [expr {[sx shunt 0] - 0.7}] [expr {$ysw - 0.6}] [sx spill 1] [expr {$ysw - 0.6}]
via1 [sx spill 1] [expr {$ysw - 0.6}]
wire metal1 0.26 [sx spill 0] $ysw [sx spill 0] [expr {$ybb + 0.3}]
wire metal1 0.3 [sx spill 1] $ysw [sx spill 1] [expr {$ysw + 2.29}] $xspill [expr {$ysw + 2.29}]
set xb1 [expr {$xspill + 3.0}]
set xb0 [expr {[ncol 27] - 2.0}]
tapring $xb0 $ybb $xb1 [expr {$yb1 + 0.6}]

# pmos rows: tail mirror, fixed outputs and the rising mirror
set px0 9.0
set ppitch 3.4
proc pcol {i} { return [expr {$::px0 + $i * $::ppitch}] }
set ypc [expr {$yp0 + 9.6}]
set ypm [expr {$yp0 + 33.5}]
set pcolumns {dummy
  tref tout tref tout tref derate tout tref tout tref tout tref
  dummy
  fixed fixed fixed fixed fixed fixed fixedref fixed fixed fixed fixed fixed fixed conv conv fixref conv conv
  dummy riseout riseref riseout dummy}
set pcount [llength $pcolumns]
set pright [expr {[pcol [expr {$pcount - 1}]] + 2.0}]
set px1 [expr {[pcol 0] - 7.0}]
# the fixed_ref diode's mid node stays local, as the row has no room for another track
set k 0
foreach net {vcasp mid_tref mid_tout mid_derate mid_fixref mid_fixed mid_conv mid_riseref mid_riseout rise_ref pfix sum vdd fixed_ref} {
  track pbetween $net [expr {$yp0 + 20.0 + 0.8 * $k}] $px1 $pright
  incr k
}
set pspec [list pfet_01v8_lvt $ypm 6 2 $ypc 16 1 [expr {$yp0 + 38.4}] pbetween lines]
array set pnets {
  dummy {vdd vdd vdd vdd}
  tref {sum vcasp mid_tref sum}
  tout {sum vcasp mid_tout i_tail}
  derate {sum vcasp mid_derate derate}
  fixref {pfix vcasp mid_fixref pfix}
  fixedref {fixed_ref vcasp mid_fixedref fixed_ref}
  fixed {fixed_ref vcasp mid_fixed i_fixed}
  conv {pfix vcasp mid_conv i_conv}
  riseref {rise_ref vcasp mid_riseref rise_ref}
  riseout {rise_ref vcasp mid_riseout nunit}
}
set i 0
foreach kind $pcolumns {
  unit p$i [pcol $i] -1 $pspec $pnets($kind)
  incr i
}

# gate and cascode tracks down to the lines
set k 0
foreach net {vcasp rise_ref fixed_ref pfix sum vdd} {
  set x [expr {$px1 + 0.6 + 0.8 * $k}]
  riser $x [ty pbetween $net] lines $net
  incr k
}
rect nwell [expr {$px1 - 0.4}] [expr {$yp0 - 0.4}] [expr {$pright + 0.6}] [expr {$yp0 + 39.1}]
ntapring [expr {$px1 - 0.2}] [expr {$yp0 - 0.2}] [expr {$pright + 0.4}] [expr {$yp0 + 38.7}]

# tap strip above the cascodes, on local interconnect under the column wiring, so that no
# cascode lies farther than 15 um from a tap
set ystrip [expr {$yp0 + 18.8}]
rect nsubdiff [expr {$px1 - 0.2}] [expr {$ystrip - 0.3}] [expr {$pright + 0.4}] [expr {$ystrip + 0.3}]
rect locali [expr {$px1 - 0.065}] [expr {$ystrip - 0.165}] [expr {$pright + 0.265}] [expr {$ystrip + 0.165}]
rect nsc [expr {$px1 + 0.3}] [expr {$ystrip - 0.085}] [expr {$pright - 0.1}] [expr {$ystrip + 0.085}]

# small pmos: inverters (placed above), derate pass device and cascode bias diode
set x [expr {$xspill + 3.5}]
strapped pass_p pfet_01v8_lvt $x $yinvp 2 0.35 4 [list lines derate] [list lines i_tail] [list lines hold4] bottom
set xv [expr {$x + 6.0}]
device vcaspd pfet_01v8_lvt $xv $yinvp 1 4 1 0 1
wire metal1 0.26 [sx vcaspd 0] $yinvp [sx vcaspd 0] [expr {$yinvp + 4.2}]
set gv [expr {$yinvp - 0.5 - 0.29}]
wire metal1 0.4 $xv $gv $xv [expr {$gv - 0.7}]
via12 $xv [expr {$gv - 0.7}]
riser $xv [expr {$gv - 0.7}] lines vcasp
via12 [sx vcaspd 1] $yinvp
riser [sx vcaspd 1] $yinvp lines vcasp
foreach {input output} $inverters {
  wire metal1 0.26 [sx invp_$input 0] $yinvp [sx invp_$input 0] [expr {$yinvp + 4.2}]
}
set xs0 [expr {[sx invp_code0 0] - 3.0}]
rect nwell [expr {$xs0 - 0.4}] [expr {$yp0 - 0.4}] [expr {$xv + 4.0}] [expr {$yinvp + 4.7}]
ntapring [expr {$xs0 - 0.2}] [expr {$yp0 - 0.2}] [expr {$xv + 3.8}] [expr {$yinvp + 4.5}]

# supplies: rings onto the vdd and vss lines
set xs [expr {$px1 + 0.6 + 0.8 * 6}]
via12 $xs [expr {$yp0 + 0.1}]
riser $xs [expr {$yp0 + 0.1}] lines vdd
via12 [expr {$xs0 + 0.1}] [expr {$yp0 + 3.0}]
riser [expr {$xs0 + 0.1}] [expr {$yp0 + 3.0}] lines vdd
foreach x [list [expr {$xb0 + 0.3}] [expr {$xb1 - 0.3}]] {
  via12 $x [expr {$yb1 + 0.3}]
  riser $x [expr {$yb1 + 0.3}] lines vss
}
set x [expr {$x1 + 2.0}]
via12 $x [expr {$yb0 + 0.3}]
riser $x [expr {$yb0 + 0.3}] lines vss

# risers from the widlar stages to the lines, jogged clear of the pmos columns
set xjog [expr {$pright + 2.0}]
set k 0
foreach {x net} [list $x_iref iref $x_nunit nunit $x_riseref rise_ref $x_fixedref fixed_ref] {
  set ystep [expr {$yjog + 2.4 - 1.2 * $k}]
  wire metal4 0.6 $x $y_low $x $ystep $xjog $ystep $xjog [ty lines $net]
  via3 $xjog [ty lines $net]
  via2 $xjog [ty lines $net]
  set xjog [expr {$xjog + 1.2}]
  incr k
}

# pins on the right edge
set xedge [expr {max($xb1, $xv + 3.8) + 2.0}]
foreach net $lines {
  wire metal2 0.4 1.0 [ty lines $net] $xedge [ty lines $net]
}
foreach net {vdd vss iref code0 code1 code2 code3 hold4 i_tail i_fixed i_conv} {
  set y [ty lines $net]
  pin $net metal2 [expr {$xedge - 0.5}] [expr {$y - 0.2}] $xedge [expr {$y + 0.2}]
}

save terdiv_dac
writeall force
gds write terdiv_dac
quit -noprompt
