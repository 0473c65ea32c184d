# drawing primitives sourced by the cell scripts; coordinates in um

# a script that sets yflip draws its cell mirrored about y = yflip/2, paint and device
# centres alike, because a turned instance of the kit's devices does not survive the
# flattened GDS that LVS reads
if {![info exists yflip]} { set yflip "" }

proc f {v} { return [format %.3fum $v] }

proc fy {y} {
  global yflip
  if {$yflip eq ""} { return $y }
  return [expr {$yflip - $y}]
}

proc rect {layer x1 y1 x2 y2} {
  set y1 [fy $y1]
  set y2 [fy $y2]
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

# vias with their landings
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
  set yf [fy $y]
  box values [f $x] [f $yf] [f $x] [f $yf]
  magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
  select cell $name
  set b [box values]
  move e [expr {round($x * 200) - ([lindex $b 0] + [lindex $b 2]) / 2}]i
  move n [expr {round($yf * 200) - ([lindex $b 1] + [lindex $b 3]) / 2}]i
  select cell $name
  set b [box values]
  set ya [fy [expr {[lindex $b 1] / 200.0}]]
  set yb [fy [expr {[lindex $b 3] / 200.0}]]
  set dev($name,box) [list [expr {[lindex $b 0] / 200.0}] [expr {min($ya,$yb)}] [expr {[lindex $b 2] / 200.0}] [expr {max($ya,$yb)}]]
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

# tap ring of the given diffusion and contact, outer edges given
proc ring {diffusion contact x1 y1 x2 y2} {
  foreach {layer inset} [list $diffusion 0 locali 0.135 metal1 0.135] {
    set a [expr {$x1 + $inset}]; set b [expr {$y1 + $inset}]
    set c [expr {$x2 - $inset}]; set d [expr {$y2 - $inset}]
    set t [expr {0.6 - 2 * $inset}]
    rect $layer $a $b $c [expr {$b + $t}]
    rect $layer $a [expr {$d - $t}] $c $d
    rect $layer $a $b [expr {$a + $t}] $d
    rect $layer [expr {$c - $t}] $b $c $d
  }
  foreach layer [list $contact viali] {
    set a [expr {$x1 + 0.215}]; set b [expr {$y1 + 0.215}]
    set c [expr {$x2 - 0.215}]; set d [expr {$y2 - 0.215}]
    rect $layer [expr {$a + 0.3}] $b [expr {$c - 0.3}] [expr {$b + 0.17}]
    rect $layer [expr {$a + 0.3}] [expr {$d - 0.17}] [expr {$c - 0.3}] $d
    rect $layer $a [expr {$b + 0.3}] [expr {$a + 0.17}] [expr {$d - 0.3}]
    rect $layer [expr {$c - 0.17}] [expr {$b + 0.3}] $c [expr {$d - 0.3}]
  }
}
proc tapring {x1 y1 x2 y2} { ring psubdiff psc $x1 $y1 $x2 $y2 }
proc ntapring {x1 y1 x2 y2} { ring nsubdiff nsc $x1 $y1 $x2 $y2 }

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
  set ya [fy $y1]
  set yb [fy $y2]
  box values [f $x1] [f [expr {min($ya,$yb)}]] [f $x2] [f [expr {max($ya,$yb)}]]
  label $name FreeSans 0.3u 0 0 0 c $layer
  port make
}

# instance of a drawn cell with its lower left corner at x y
proc cell {name inst x y {orient ""}} {
  box values [f $x] [f $y] [f $x] [f $y]
  getcell $name
  identify $inst
  if {$orient ne ""} {
    select cell $inst
    $orient
  }
  select clear
}

# centre of a label of an instance
proc at {inst label} {
  findlabel $inst/$label
  set b [box values]
  return [list [expr {([lindex $b 0] + [lindex $b 2]) / 400.0}] [expr {([lindex $b 1] + [lindex $b 3]) / 400.0}]]
}
