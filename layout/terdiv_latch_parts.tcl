snap internal

# outline and column places, shared by both latch cells
set width 20.5
set centre [expr {$width / 2.0}]
array set column {ck_p 8.25 sd 9.25 tail 10.25 sh 11.25 ck_n 12.25 q_n 14.45 q_p 17.25}
set jumper {0.95 1.95 2.95}
set lines {}

proc i {v} { return [expr {round($v * 200.0)}] }

# finger width of a schematic device
proc finger {w nf} { return [expr {$w / double($nf)}] }

proc rect {layer x1 y1 x2 y2} {
  box values [i $x1] [i $y1] [i $x2] [i $y2]
  paint $layer
}

# via1 with its metal1 landing stretched along a stripe (v) or a bar (h)
proc via1 {x y {along v}} {
  if {$along eq "v"} { set dx 0.13; set dy 0.16 } else { set dx 0.17; set dy 0.13 }
  rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
  rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} { rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }

proc pin {name layer x1 y1 x2 y2} {
  box values [i $x1] [i $y1] [i $x2] [i $y2]
  label $name center $layer
  port make
}

# substrate tap, contacts along the middle of the strip
proc tap {x1 y1 x2 y2} {
  rect psd $x1 $y1 $x2 $y2
  rect locali [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] [expr {$x2 - 0.08}] [expr {$y2 - 0.08}]
  rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
  rect psc [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
  rect mcon [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
}

# horizontal metal2 line of one net, remembered for the trunks
proc line {net y x1 x2} {
  global lines
  rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
  lappend lines [list $net $y $x1 $x2]
}

# vertical metal3 trunk at x through every line of the net, reaching out to the given heights
proc trunk {net x args} {
  global lines
  set ys $args
  foreach entry $lines {
    lassign $entry name y x1 x2
    if {$name ne $net} continue
    if {$x - 0.2 < $x1} { rect metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] $x1 [expr {$y + 0.15}] }
    if {$x + 0.2 > $x2} { rect metal2 $x2 [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}] }
    via2 $x $y
    lappend ys $y
  }
  set ys [lsort -real $ys]
  rect metal3 [expr {$x - 0.17}] [expr {[lindex $ys 0] - 0.17}] [expr {$x + 0.17}] [expr {[lindex $ys end] + 0.17}]
}

# device kinds: model, gate length, finger pitch, diffusion above the cell bottom, gate contact on every finger,
# metal1 trimmed on the stripes
array set kind {
  lvt  {sky130_fd_pr__nfet_01v8_lvt 0.15 0.48 0.44 0 1}
  tail {sky130_fd_pr__nfet_01v8 0.5 0.79 0.13 1 0}
}

proc piece {name kind x y w nf args} {
  lassign $::kind($kind) model l
  box values [i $x] [i $y] [i $x] [i $y]
  magic::gencell sky130::$model $name w $w l $l nf $nf guard 0 topc 1 botc 0 {*}$args
}

# One row of fingers with a tap strip below it at y0: a dummy at each end, pieces centred on the cell
# in the order of pattern, source and drain lines across the diffusion, gate line places above it.
# nets maps each pattern letter to its gate and drain. Returns the top of the gate line places.
proc row {tag y0 kind w nf dummy pattern nets source across gates} {
  global centre width
  lassign $::kind($kind) model l pitch base every trim
  set gap 0.27
  set pw [expr {0.29 + $pitch * $nf}]
  set dw [expr {0.29 + $pitch * $dummy}]
  set height [expr {$base + $w + 0.44}]
  set count [llength $pattern]
  set span [expr {2 * ($dw + $gap) + $count * $pw + ($count - 1) * $gap}]
  set x1 [expr {round(($centre - $span / 2.0) * 200) / 200.0}]
  set x2 [expr {$x1 + $span}]
  set y [expr {$y0 + 0.8}]

  tap 0 $y0 $width [expr {$y0 + 0.5}]

  # dummies, every terminal on the tap below
  foreach x [list $x1 [expr {$x2 - $dw}]] side {l r} {
    piece ${tag}_dummy_$side $kind $x $y $w $dummy
    rect metal1 $x [expr {$y0 + 0.1}] [expr {$x + $dw}] [expr {$y + $height}]
  }

  set pad [expr {$y + $base + $w + 0.275}]
  set ::pad($tag) $pad
  set pitchline [expr {($w - 0.5) / 2.0}]
  foreach net $across k {0 1 2} {
    if {[llength $across] == 1} {
      set level($net) [expr {$y + $base + $w / 2.0}]
    } else {
      set level($net) [expr {$y + $base + 0.25 + $pitchline * $k}]
    }
  }

  # The kit calls the even stripes drains, here the sources. Metal1 is kept only at the height of each
  # stripe's own line, 15 % of the stripe, so drain and source metal never face each other and an output
  # line crosses no metal1 of the other output.
  set cover {}
  set x [expr {$x1 + $dw + $gap}]
  set index 0
  foreach letter $pattern {
    lassign [dict get $nets $letter] gate drain
    if {$trim} {
      set anchor {+15 15 -15}
      set cover [list viasrc [lindex $anchor [lsearch $across $drain]] viadrn [lindex $anchor [lsearch $across $source]]]
    }
    piece ${tag}_$index$letter $kind $x $y $w $nf {*}$cover

    # gate strap over the top contacts, poly bar where they alternate
    if {$every} {
      rect metal1 [expr {$x + 0.31}] [expr {$pad - 0.115}] [expr {$x + 0.31 + $pitch * ($nf - 1) + 0.46}] [expr {$pad + 0.115}]
      for {set j 0} {$j < $nf} {incr j} { via1 [expr {$x + 0.54 + $pitch * $j}] $pad h }
      lappend reach(g,$gate) $x [expr {$x + $pw}]
    } else {
      rect poly [expr {$x + 0.31}] [expr {$pad - 0.165}] [expr {$x + 0.46 + $pitch * ($nf - 1)}] [expr {$pad + 0.165}]
      # a two-finger piece's strap is widened to the metal1 minimum area
      set strap [expr {max($x + 0.53 + $pitch * ($nf - 1), $x + 1.1)}]
      rect metal1 [expr {$x + 0.72}] [expr {$pad - 0.115}] $strap [expr {$pad + 0.115}]
      set k [lsearch -exact $gates $gate]
      set gy [expr {$pad + 0.44 * $k}]
      # A gate whose net has a drain line in the same row drops onto it, from the top contacts to the top
      # line or from a bottom contact to the bottom line, where the piece has no stripe metal of its own.
      # The hold rows then need no gate lines, which faced the opposite output at 0.14 um.
      set drop [lsearch -exact $across $gate]
      if {$drop == 2} {
        rect metal1 [expr {$x + 0.735}] [expr {$level($gate) - 0.16}] [expr {$x + 0.995}] [expr {$pad + 0.115}]
        via1 [expr {$x + 0.865}] $level($gate)
        lappend reach(d,$gate) [expr {$x + 0.865}]
      } elseif {$drop == 0} {
        rect metal1 [expr {$x + 0.255}] [expr {$y - 0.03}] [expr {$x + 0.515}] [expr {$level($gate) + 0.16}]
        via1 [expr {$x + 0.385}] $level($gate)
        lappend reach(d,$gate) [expr {$x + 0.385}]
      } else {
        if {$k > 0} {
          rect metal1 [expr {$x + 0.735}] [expr {$pad - 0.115}] [expr {$x + 0.995}] [expr {$gy + 0.16}]
          via1 [expr {$x + 0.865}] $gy
        } else {
          via1 [expr {$x + 0.865}] $gy h
        }
        lappend reach(g,$gate) [expr {$x + 0.865}]
      }

      # the bottom contacts alone are below the metal1 minimum area
      for {set j 0} {$j < $nf} {incr j 2} {
        rect metal1 [expr {$x + 0.24 + $pitch * $j}] [expr {$y - 0.03}] [expr {$x + 0.53 + $pitch * $j}] [expr {$y + 0.28}]
      }
    }

    # source and drain stripes
    for {set k 0} {$k <= $nf} {incr k} {
      set sx [expr {$x + 0.145 + $pitch * $k}]
      set net $source
      if {$k % 2} { set net $drain }
      if {$net eq "vss"} {
        rect metal1 [expr {$sx - 0.115}] [expr {$y0 + 0.1}] [expr {$sx + 0.115}] [expr {$y + $base}]
      } else {
        via1 $sx $level($net)
        lappend reach(d,$net) $sx
      }
    }
    set x [expr {$x + $pw + $gap}]
    incr index
  }

  # lines reach from the first via to the last
  foreach net $across {
    if {$net eq "vss"} continue
    set xs [lsort -real $reach(d,$net)]
    line $net $level($net) [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]
  }
  foreach net $gates k {0 1 2} {
    if {$net eq "" || ![info exists reach(g,$net)]} continue
    set xs [lsort -real $reach(g,$net)]
    line $net [expr {$pad + 0.44 * $k}] [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]
  }
  return [expr {$pad + 0.44 * ([llength $gates] - 1) + 0.15}]
}

# The whole latch around its two input rows: the patterns of the two rows, the letter map,
# the input net of each line place above the rows (an empty place stays undrawn) and of each pin place.
proc latch {cell in1 in2 nets places pins ports} {
  global width column jumper
  file mkdir build/layout
  cd build/layout

  # start from an empty cell, never from the previous run's file
  file delete -force $cell.mag
  load $cell
  cellname delete (UNNAMED)
  box values 0 0 0 0

  # xt
  set top [row tail 0.05 tail [finger 80 20] 20 1 {T} {T {nb tail}} vss {tail} {nb}]

  # xcp (A) and xcn (B)
  set top [row clock [expr {$top + 0.3}] lvt [finger 6 4] 2 2 {A B B A} {A {ck_p sd} B {ck_n sh}} tail {sd tail sh} {ck_p ck_n}]

  # xhp (A) and xhn (B), crossed over two rows; the outputs swap places between the rows,
  # so each sees the same neighbours
  set hold {A {q_p q_n} B {q_n q_p}}
  set top [row hold2 [expr {$top + 0.3}] lvt [finger 24 12] 3 2 {B A A B} $hold sh {q_p sh q_n} {q_p q_n}]
  set top [row hold1 [expr {$top + 0.3}] lvt [finger 24 12] 3 2 {A B B A} $hold sh {q_n sh q_p} {q_p q_n}]

  # input devices, each 20/8 like xdp
  set top [row in2 [expr {$top + 0.3}] lvt [finger 20 8] 2 2 $in2 $nets sd {q_p sd q_n} $places]
  set top [row in1 [expr {$top + 0.3}] lvt [finger 20 8] 2 2 $in1 $nets sd {q_n sd q_p} $places]

  # tap ring closed at the top and down both sides
  set ring [expr {$top + 0.3}]
  tap 0 $ring $width [expr {$ring + 0.5}]
  tap 0 0.05 0.5 [expr {$ring + 0.5}]
  tap [expr {$width - 0.5}] 0.05 $width [expr {$ring + 0.5}]

  # loads xrn and xrp, beside the output trunks
  set load [expr {$ring + 1.0}]
  foreach net {q_n q_p} name {xrn xrp} {
    set x $column($net)
    box values [i [expr {$x - 0.705}]] [i $load] [i [expr {$x - 0.705}]] [i $load]
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 $name w 1.41 l 2.1 guard 0
    rect metal2 [expr {$x - 0.2}] [expr {$load + 0.88}] [expr {$x + 0.2}] [expr {$load + 1.28}]
    via1 $x [expr {$load + 1.08}]
    via2 $x [expr {$load + 1.08}]
  }
  set height [expr {ceil(($load + 6.26 + 0.5 + 0.6) * 10) / 10.0}]
  foreach x [list $column(q_n) $column(q_p)] {
    rect metal1 [expr {$x - 0.655}] [expr {$load + 6.0}] [expr {$x + 0.655}] [expr {$height - 0.3}]
  }

  # rails
  rect metal1 0 0 $width 0.6
  rect metal1 0 [expr {$height - 0.6}] $width $height

  # trunks; the clock trunks run down to the bottom edge
  trunk tail $column(tail)
  trunk sd $column(sd)
  trunk sh $column(sh)
  trunk ck_p $column(ck_p) 0.17
  trunk ck_n $column(ck_n) 0.17
  trunk q_n $column(q_n) [expr {$load + 1.08}]
  trunk q_p $column(q_p) [expr {$load + 1.08}]

  # nb runs across the whole cell, so a row of latches shares one bias line
  foreach entry $::lines {
    lassign $entry net y
    if {$net eq "nb"} { rect metal2 0 [expr {$y - 0.15}] $width [expr {$y + 0.15}]; set nby $y }
  }

  # input lines of the two rows joined on the left, each pin at the left edge in its own place
  set inputs {}
  foreach net $places x $jumper {
    if {$net eq ""} continue
    set y [expr {$::pad(in1) + 0.44 * [lsearch -exact $pins $net]}]
    rect metal2 0.2 [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    via2 $x $y
    trunk $net $x $y
    lappend inputs $net $y
  }

  # output stubs to the right edge, in the free band under the loads
  set qy(q_n) [expr {$ring + 0.1}]
  set qy(q_p) [expr {$ring + 0.6}]
  foreach net {q_n q_p} {
    rect metal2 [expr {$column($net) - 0.2}] [expr {$qy($net) - 0.15}] [expr {$width - 0.2}] [expr {$qy($net) + 0.15}]
    via2 $column($net) $qy($net)
  }

  property FIXED_BBOX "0 0 [i $width] [i $height]"

  foreach port $ports {
    switch -- $port {
      vdd { pin vdd metal1 0 [expr {$height - 0.6}] $width $height }
      vss { pin vss metal1 0 0 $width 0.6 }
      nb { pin nb metal2 0 [expr {$nby - 0.15}] $width [expr {$nby + 0.15}] }
      ck_p - ck_n { pin $port metal3 [expr {$column($port) - 0.17}] 0 [expr {$column($port) + 0.17}] 0.6 }
      q_p - q_n { pin $port metal2 [expr {$width - 0.8}] [expr {$qy($port) - 0.15}] [expr {$width - 0.2}] [expr {$qy($port) + 0.15}] }
      default {
        set y [dict get $inputs $port]
        pin $port metal2 0.2 [expr {$y - 0.15}] 0.8 [expr {$y + 0.15}]
      }
    }
  }

  select top cell
  writeall force
  gds write $cell.gds
  puts "outline $width x $height"
}
