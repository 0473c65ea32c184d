file mkdir build/layout
cd build/layout
file delete terdiv_mc_shift.mag
load terdiv_mc_shift
cellname delete (UNNAMED)
snap internal

proc f {v} { return [format %.3fum $v] }

proc rect {layer x1 y1 x2 y2} {
  box values [f [expr {min($x1,$x2)}]] [f [expr {min($y1,$y2)}]] [f [expr {max($x1,$x2)}]] [f [expr {max($y1,$y2)}]]
  paint $layer
}

# manhattan path through the given points, square ends
proc wire {layer width args} {
  set h [expr {$width / 2.0}]
  foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
    if {$x2 eq ""} break
    rect $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
  }
}

proc via1 {x y} {
  rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
  rect metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
  rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
  rect metal2 [expr {$x-0.19}] [expr {$y-0.14}] [expr {$x+0.19}] [expr {$y+0.14}]
  rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
  rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc via3 {x y} {
  rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
  rect metal4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
  rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
proc via12 {x y} { via1 $x $y; via2 $x $y }
proc via123 {x y} { via1 $x $y; via2 $x $y; via3 $x $y }

# kit device centred at x y
proc place {name type x y args} {
  global dev
  box values [f $x] [f $y] [f $x] [f $y]
  magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
  select cell $name
  set b [box values]
  move e [expr {round($x * 200) - ([lindex $b 0] + [lindex $b 2]) / 2}]i
  move n [expr {round($y * 200) - ([lindex $b 1] + [lindex $b 3]) / 2}]i
  select cell $name
  set b [box values]
  set dev($name,box) [list [expr {[lindex $b 0] / 200.0}] [expr {[lindex $b 1] / 200.0}] \
      [expr {[lindex $b 2] / 200.0}] [expr {[lindex $b 3] / 200.0}]]
  set dev($name,x) $x
  set dev($name,y) $y
  select clear
}

proc mos {name type x y w l nf} {
  global dev
  place $name $type $x $y w $w l $l nf $nf guard 0
  set dev($name,w) $w
  set dev($name,nf) $nf
  set dev($name,pitch) [expr {($l < 0.2 && $nf > 1) ? 0.48 : $l + 0.29}]
}

# source and drain stripe k (0 to nf) and gate finger j
proc sx {name k} {
  global dev
  return [expr {$dev($name,x) + ($k - $dev($name,nf) / 2.0) * $dev($name,pitch)}]
}
proc gx {name j} {
  global dev
  return [expr {$dev($name,x) + ($j - ($dev($name,nf) - 1) / 2.0) * $dev($name,pitch)}]
}

# gate bar over the poly contacts on one side (1 top, -1 bottom), returns its outer edge
proc gatebar {name side} {
  global dev
  set y0 [expr {$dev($name,y) + $side * ($dev($name,w) / 2.0 + 0.21)}]
  set y1 [expr {$dev($name,y) + $side * ($dev($name,w) / 2.0 + 0.38)}]
  rect metal1 [expr {[gx $name 0] - 0.1}] $y0 [expr {[gx $name [expr {$dev($name,nf) - 1}]] + 0.1}] $y1
  return $y1
}

# via1 from every stripe of one parity (0 even, 1 odd) onto a metal2 strap at y
proc strap {name parity y {x1 ""} {x2 ""}} {
  global dev
  for {set k $parity} {$k <= $dev($name,nf)} {incr k 2} {
    via1 [sx $name $k] $y
  }
  if {$x1 eq ""} {
    set x1 [sx $name $parity]
    set x2 [sx $name [expr {$dev($name,nf) - (($dev($name,nf) - $parity) % 2)}]]
  }
  wire metal2 0.4 $x1 $y $x2 $y
}

# substrate tap ring, outer edges given
proc tapring {x1 y1 x2 y2} {
  foreach {layer inset} {psubdiff 0 locali 0.135 metal1 0.135} {
    set a [expr {$x1 + $inset}]; set b [expr {$y1 + $inset}]
    set c [expr {$x2 - $inset}]; set d [expr {$y2 - $inset}]
    set t [expr {0.6 - 2 * $inset}]
    rect $layer $a $b $c [expr {$b + $t}]
    rect $layer $a [expr {$d - $t}] $c $d
    rect $layer $a $b [expr {$a + $t}] $d
    rect $layer [expr {$c - $t}] $b $c $d
  }
  foreach layer {psc viali} {
    set a [expr {$x1 + 0.215}]; set b [expr {$y1 + 0.215}]
    set c [expr {$x2 - 0.215}]; set d [expr {$y2 - 0.215}]
    rect $layer [expr {$a + 0.3}] $b [expr {$c - 0.3}] [expr {$b + 0.17}]
    rect $layer [expr {$a + 0.3}] [expr {$d - 0.17}] [expr {$c - 0.3}] $d
    rect $layer $a [expr {$b + 0.3}] [expr {$a + 0.17}] [expr {$d - 0.3}]
    rect $layer [expr {$c - 0.17}] [expr {$b + 0.3}] $c [expr {$d - 0.3}]
  }
}

proc ntapring {x1 y1 x2 y2} {
  foreach {layer inset} {nsubdiff 0 locali 0.135 metal1 0.135} {
    set a [expr {$x1 + $inset}]; set b [expr {$y1 + $inset}]
    set c [expr {$x2 - $inset}]; set d [expr {$y2 - $inset}]
    set t [expr {0.6 - 2 * $inset}]
    rect $layer $a $b $c [expr {$b + $t}]
    rect $layer $a [expr {$d - $t}] $c $d
    rect $layer $a $b [expr {$a + $t}] $d
    rect $layer [expr {$c - $t}] $b $c $d
  }
  foreach layer {nsc viali} {
    set a [expr {$x1 + 0.215}]; set b [expr {$y1 + 0.215}]
    set c [expr {$x2 - 0.215}]; set d [expr {$y2 - 0.215}]
    rect $layer [expr {$a + 0.3}] $b [expr {$c - 0.3}] [expr {$b + 0.17}]
    rect $layer [expr {$a + 0.3}] [expr {$d - 0.17}] [expr {$c - 0.3}] $d
    rect $layer $a [expr {$b + 0.3}] [expr {$a + 0.17}] [expr {$d - 0.3}]
    rect $layer [expr {$c - 0.17}] [expr {$b + 0.3}] $c [expr {$d - 0.3}]
  }
}

# resistor ends, 1 top and -1 bottom
proc rend {name side} {
  global dev
  set b $dev($name,box)
  if {$side > 0} {
    return [list $dev($name,x) [expr {[lindex $b 3] - 1.08}]]
  }
  return [list $dev($name,x) [expr {[lindex $b 1] + 1.08}]]
}

proc pin {name layer x1 y1 x2 y2} {
  rect $layer $x1 $y1 $x2 $y2
  box values [f $x1] [f $y1] [f $x2] [f $y2]
  label $name FreeSans 0.3u 0 0 0 c $layer
  port make
}

set xc 12.0

# tail, two rows of twenty fingers with their gates toward the middle
set yt1 4.0
set yt2 11.6
mos t1 nfet_01v8 $xc $yt1 4 0.5 20
mos t2 nfet_01v8 $xc $yt2 4 0.5 20
set ynb [expr {($yt1 + $yt2) / 2.0}]
set bar1 [gatebar t1 1]
set bar2 [gatebar t2 -1]
foreach j {0 5 10 15 19} {
  wire metal1 0.26 [gx t1 $j] [expr {$bar1 - 0.1}] [gx t1 $j] $ynb [gx t1 $j] [expr {$bar2 + 0.1}]
  via1 [gx t1 $j] $ynb
}
set xring [expr {$xc - 8.7}]
set xring2 [expr {$xc + 8.7}]
wire metal2 0.4 0.0 $ynb [gx t1 19] $ynb
strap t1 0 [expr {$yt1 - 1.0}] $xring $xring2
strap t1 1 [expr {$yt1 + 1.0}]
strap t2 0 [expr {$yt2 + 1.0}] $xring $xring2
strap t2 1 [expr {$yt2 - 1.0}]
tapring [expr {$xc - 9.0}] 0.3 [expr {$xc + 9.0}] 15.3
foreach y [list [expr {$yt1 - 1.0}] [expr {$yt2 + 1.0}]] {
  via1 $xring $y
  via1 $xring2 $y
}

# switching pair, abba with a dummy at each end
set yp 20.6
set ipitch 2.81
mos dl nfet_01v8_lvt [expr {$xc - 1.5 * $ipitch - 2.07}] $yp 2 0.15 1
mos xa1 nfet_01v8_lvt [expr {$xc - 1.5 * $ipitch}] $yp 2 0.15 4
mos xb1 nfet_01v8_lvt [expr {$xc - 0.5 * $ipitch}] $yp 2 0.15 4
mos xb2 nfet_01v8_lvt [expr {$xc + 0.5 * $ipitch}] $yp 2 0.15 4
mos xa2 nfet_01v8_lvt [expr {$xc + 1.5 * $ipitch}] $yp 2 0.15 4
mos dr nfet_01v8_lvt [expr {$xc + 1.5 * $ipitch + 2.07}] $yp 2 0.15 1

set ymc_t [expr {$yp + 2.0}]
set yref_t [expr {$yp + 2.7}]
set ymc_b [expr {$yp - 2.0}]
set yref_b [expr {$yp - 2.7}]
foreach name {xa1 xb1 xb2 xa2} {
  set top [gatebar $name 1]
  set bot [gatebar $name -1]
  if {[string match xa* $name]} {
    set yt $ymc_t; set yb $ymc_b
  } else {
    set yt $yref_t; set yb $yref_b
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
foreach y [list $ymc_t $yref_t $ymc_b $yref_b] {
  wire metal2 0.4 $xl $y $xr $y
}

# drains and sources
set ymcn [expr {$yp + 0.6}]
set ymcp $yp
set ytail [expr {$yp - 0.6}]
foreach name {xa1 xa2} { strap $name 1 $ymcn }
foreach name {xb1 xb2} { strap $name 1 $ymcp }
foreach name {xa1 xb1 xb2 xa2} { strap $name 0 $ytail }
set xdl [sx xa1 0]
set xdr [sx xa2 4]
foreach y [list $ymcn $ymcp $ytail] {
  wire metal2 0.4 $xdl $y $xdr $y
}

# dummies tied to the ring
foreach {name out} [list dl [expr {$xc - 8.0}] dr [expr {$xc + 8.0}]] {
  gatebar $name 1
  gatebar $name -1
  wire metal1 0.3 $out $yp [sx $name 0] $yp [sx $name 1] $yp
  foreach side {1 -1} {
    set y [expr {$yp + $side * 1.295}]
    wire metal1 0.3 $out $y [gx $name 0] $y
  }
}

# loads
set yload 28.6
place rn res_high_po_1p41 [expr {$xc - 1.6}] $yload l 2.1 guard 0
place rp res_high_po_1p41 [expr {$xc + 1.6}] $yload l 2.1 guard 0
lassign [rend rn -1] xn yn
lassign [rend rp -1] xp yp2
lassign [rend rn 1] xn3 yn3
lassign [rend rp 1] xp3 yp3
wire metal1 0.5 $xn3 $yn3 $xn3 [expr {$yn3 + 1.2}] $xp3 [expr {$yn3 + 1.2}] $xp3 $yp3
via12 $xn $yn
via12 $xp $yp2
via2 $xn $ymcn
via2 $xp $ymcp
wire metal3 0.5 $xn $ymcn $xn $yn
wire metal3 0.5 $xp $ymcp $xp $yp2
set ytop [expr {$yn3 + 2.7}]
tapring [expr {$xc - 8.5}] [expr {$yp - 3.6}] [expr {$xc + 8.5}] $ytop
wire metal1 0.4 [expr {$xc - 5.0}] 15.0 [expr {$xc - 5.0}] [expr {$yp - 3.3}]
wire metal1 0.4 [expr {$xc + 5.0}] 15.0 [expr {$xc + 5.0}] [expr {$yp - 3.3}]

# pair sources to the tail drains
foreach x [list [expr {$xc - 4.4}] $xc [expr {$xc + 4.4}]] {
  via2 $x $ytail
  via2 $x [expr {$yt2 - 1.0}]
  via2 $x [expr {$yt1 + 1.0}]
  wire metal3 0.5 $x [expr {$yt1 + 1.0}] $x $ytail
}

# gate rails joined at the ends, mc on the right and vref on the left
foreach {x yb yt} [list $xr $ymc_b $ymc_t $xl $yref_b $yref_t] {
  via2 $x $yb
  via2 $x $yt
  wire metal3 0.5 $x $yb $x $yt
}

# kickback capacitor on mc_n
place cn cap_mim_m3_1 [expr {$xc + 17.0}] 28.0 w 7 l 7
lassign $dev(cn,box) cx1 cy1 cx2 cy2
set ycap [expr {$yn - 2.0}]
via3 $xn $ycap
wire metal4 1.0 $xn $ycap [expr {$cx1 + 1.5}] $ycap
wire metal3 0.6 [expr {$cx1 + 2.0}] [expr {$cy1 + 0.3}] [expr {$cx1 + 2.0}] 13.0
via2 [expr {$cx1 + 2.0}] 13.0
wire metal2 0.4 [expr {$cx1 + 2.0}] 13.0 $xring2 13.0
via1 $xring2 13.0

# pins
set xmid [expr {($xn3 + $xp3) / 2.0}]
set ysup [expr {$yn3 + 1.2}]
via12 $xmid $ysup
wire metal3 0.6 $xmid $ysup $xmid [expr {$ytop + 0.8}]
pin vdd metal3 [expr {$xmid - 0.3}] [expr {$ytop + 0.2}] [expr {$xmid + 0.3}] [expr {$ytop + 0.8}]
pin vss metal1 [expr {$xc - 2.0}] 0.435 [expr {$xc + 2.0}] 0.765
pin nb metal2 0.0 [expr {$ynb - 0.2}] 0.5 [expr {$ynb + 0.2}]
wire metal3 0.5 $xr $ymc_t $xr [expr {$ytop + 0.8}]
pin mc metal3 [expr {$xr - 0.25}] [expr {$ytop + 0.2}] [expr {$xr + 0.25}] [expr {$ytop + 0.8}]
wire metal3 0.5 $xl $yref_t $xl [expr {$ytop + 0.8}]
pin vref metal3 [expr {$xl - 0.25}] [expr {$ytop + 0.2}] [expr {$xl + 0.25}] [expr {$ytop + 0.8}]
wire metal3 0.5 $xp $yp2 $xp [expr {$ytop + 0.8}]
pin mc_p metal3 [expr {$xp - 0.25}] [expr {$ytop + 0.2}] [expr {$xp + 0.25}] [expr {$ytop + 0.8}]
wire metal3 0.5 $xn $yn $xn [expr {$ytop + 0.8}]
pin mc_n metal3 [expr {$xn - 0.25}] [expr {$ytop + 0.2}] [expr {$xn + 0.25}] [expr {$ytop + 0.8}]

save terdiv_mc_shift
writeall force
gds write terdiv_mc_shift
quit -noprompt
