source [file join [file dirname [file normalize [info script]]] draw.tcl]
file mkdir build/layout
cd build/layout
snap internal

# Every cell is a row of columns on one height. A column holds an nmos and a pmos on one gate,
# either may be missing: {gate {left right w} {left right w}}, left and right being the nets
# of its two stripes. Stripes reach horizontal metal2 tracks (nmos below, pmos above, gates
# between), a net in more than one band crosses over on a metal1 feed between the columns, and
# every port ends in a via2 with a metal3 landing, whose column the top level reaches on metal3.
array set gates {
  terdiv_inv {
    ports {a y}
    columns {
      {a {y vss 0.65} {y vdd 1.3}}
    }
  }
  terdiv_inv_wide {
    ports {a y}
    columns {
      {a {y vss 1.3} {y vdd 2.6}}
    }
  }
  terdiv_nand2_wide {
    ports {a b y}
    columns {
      {a {y mid 2} {y vdd 3}}
      {b {mid vss 2} {vdd y 3}}
    }
  }
  terdiv_nand2 {
    ports {a b y}
    columns {
      {a {y mid 1} {y vdd 1}}
      {b {mid vss 1} {vdd y 1}}
    }
  }
  terdiv_nand3 {
    ports {a b c y}
    columns {
      {a {y mid1 1.3} {y vdd 1}}
      {b {mid1 mid2 1.3} {vdd y 1}}
      {c {mid2 vss 1.3} {y vdd 1}}
    }
  }
  terdiv_nand4 {
    ports {a b c d y}
    columns {
      {a {y mid1 2} {y vdd 1}}
      {b {mid1 mid2 2} {vdd y 1}}
      {c {mid2 mid3 2} {y vdd 1}}
      {d {mid3 vss 2} {vdd y 1}}
    }
  }
  terdiv_nor2 {
    ports {a b y}
    columns {
      {a {y vss 0.65} {vdd mid 2}}
      {b {vss y 0.65} {mid y 2}}
    }
  }
  terdiv_nor2_wide {
    ports {a b y}
    columns {
      {a {y vss 1.3} {vdd mid 4}}
      {b {vss y 1.3} {mid y 4}}
    }
  }
  terdiv_nor3 {
    ports {a b c y}
    columns {
      {a {y vss 0.65} {vdd mid1 2.6}}
      {b {vss y 0.65} {mid1 mid2 2.6}}
      {c {y vss 0.65} {mid2 y 2.6}}
    }
  }
  terdiv_aoi22 {
    ports {a1 a2 b1 b2 y}
    columns {
      {a1 {y mida 1.5} {top vdd 2}}
      {a2 {mida vss 1.5} {vdd top 2}}
      {b2 {vss midb 1.5} {top y 2}}
      {b1 {midb y 1.5} {y top 2}}
    }
  }
  terdiv_tspc_dff {
    ports {d clk qb}
    columns {
      {d {x vss 0.65} {vdd hold 1.5}}
      {clk {vss foot 1} {hold x 1.5}}
      {x {foot y 1.5} {}}
      {clk {qb tap 2} {y vdd 1}}
      {y {tap vss 2} {vdd qb 3.5}}
    }
  }
  terdiv_tspc_toggle {
    ports {clk q qb}
    columns {
      {q {x vss 0.65} {vdd hold 1.5}}
      {clk {vss foot 1} {hold x 1.5}}
      {x {foot y 1} {}}
      {clk {q tap 1} {y vdd 1}}
      {y {tap vss 1} {vdd q 1.3}}
      {q {vss qb 1} {qb vdd 2}}
    }
  }
  terdiv_static_toggle {
    ports {clk q qb}
    columns {
      {clk {clkn vss 0.65} {clkn vdd 1.3}}
      {clkn {vss clkp 0.65} {vdd clkp 1.3}}
      {clkn {q m 0.65} {mf m 0.42}}
      {clkp {m mf 0.42} {m q 1}}
      {m {mb vss 0.65} {mb vdd 1.3}}
      {mb {vss mf 0.42} {vdd mf 0.42}}
      {clkp {mb q 0.65} {sf q 0.42}}
      {clkn {q sf 0.42} {q mb 1}}
      {q {qb vss 1} {qb vdd 2}}
      {qb {vss sf 0.42} {vdd sf 0.42}}
    }
  }
}

# flat parts of the top cell, ports being the top level's nets
array set flats {
  decode {
    ports {count0 count1 count2 count3 countb0 countb1 countb2 any23 decb1 decb2 decb3}
    columns {
      {count1 {decb1 d1n1 1} {vdd d1p 2}}
      {count0 {d1n1 vss 1} {d1p vdd 2}}
      {countb1 {decb1 d1n3 1.3} {d1p decb1 2}}
      {countb0 {d1n3 d1n4 1.3} {decb1 d1p 2}}
      {any23 {d1n4 vss 1.3} {d1p decb1 2}}
      {count2 {decb2 d2n1 1} {vdd d2p 2.6}}
      {count0 {d2n1 vss 1} {d2p3 vdd 4}}
      {count1 {vss d2n1 1} {d2p d2p3 4}}
      {countb2 {decb2 d2n4 1.5} {decb2 d2p 3}}
      {countb1 {d2n4 d2n5 1.5} {d2p decb2 3}}
      {countb0 {d2n5 d2n6 1.5} {decb2 d2p 3}}
      {count3 {d2n6 vss 1.5} {d2p decb2 3}}
      {count3 {decb3 d3n 1} {decb3 vdd 1.3}}
      {count0 {d3n vss 1} {vdd d3p1 4}}
      {count1 {vss d3n 1} {d3p1 d3p2 4}}
      {count2 {d3n vss 1} {d3p2 decb3 4}}
    }
  }
  driver {
    ports {mcb mc}
    columns {
      {mcb {mc vss 1} {mc vdd 2}}
      {mcb {vss mc 1} {vdd mc 2}}
      {mcb {mc vss 1} {mc vdd 2}}
      {mcb {vss mc 1} {vdd mc 2}}
    }
  }
}

# metal2 tracks by band
array set tracks {
  terdiv_inv,L           {y 0}
  terdiv_inv,M           {a 0}
  terdiv_inv,U           {y 0}
  terdiv_inv_wide,L      {y 0}
  terdiv_inv_wide,M      {a 0}
  terdiv_inv_wide,U      {y 0}
  terdiv_nand2_wide,L    {y 0 mid 1}
  terdiv_nand2_wide,M    {a 0 b 0}
  terdiv_nand2_wide,U    {y 0}
  terdiv_nand2,L         {y 0 mid 1}
  terdiv_nand2,M         {a 0 b 0}
  terdiv_nand2,U         {y 0}
  terdiv_nand3,L         {y 0 mid1 1 mid2 2}
  terdiv_nand3,M         {a 0 b 0 c 0}
  terdiv_nand3,U         {y 0}
  terdiv_nand4,L         {y 0 mid1 1 mid2 2 mid3 1}
  terdiv_nand4,M         {a 0 b 0 c 0 d 0}
  terdiv_nand4,U         {y 0}
  terdiv_nor2,L          {y 0}
  terdiv_nor2,M          {a 0 b 0}
  terdiv_nor2,U          {mid 0 y 1}
  terdiv_nor2_wide,L     {y 0}
  terdiv_nor2_wide,M     {a 0 b 0}
  terdiv_nor2_wide,U     {mid 0 y 1}
  terdiv_nor3,L          {y 0}
  terdiv_nor3,M          {a 0 b 0 c 0}
  terdiv_nor3,U          {mid1 0 mid2 1 y 0}
  terdiv_aoi22,L         {y 0 mida 1 midb 1}
  terdiv_aoi22,M         {a1 0 a2 0 b2 0 b1 0}
  terdiv_aoi22,U         {top 0 y 1}
  terdiv_tspc_dff,L      {x 0 foot 1 y 0 qb 1 tap 2}
  terdiv_tspc_dff,M      {d 0 clk 0 x 1 y 0}
  terdiv_tspc_dff,U      {hold 0 x 1 y 0 qb 1}
  terdiv_tspc_toggle,L   {x 0 foot 1 y 0 q 1 tap 2 qb 0}
  terdiv_tspc_toggle,M   {q 0 clk 1 x 2 y 1}
  terdiv_tspc_toggle,U   {hold 0 x 1 y 0 q 1 qb 0}
  terdiv_static_toggle,L {clkn 0 clkp 1 q 0 m 1 mf 2 mb 1 sf 1 qb 0}
  terdiv_static_toggle,M {clk 0 clkn 0 clkp 1 m 2 mb 2 q 1 qb 0}
  terdiv_static_toggle,U {clkn 0 clkp 1 mf 0 m 1 q 2 mb 1 sf 0 qb 1}
  decode,L               {decb1 0 d1n1 1 d1n3 1 d1n4 2 decb2 1 d2n1 2 d2n4 0 d2n5 1 d2n6 0 decb3 0 d3n 1}
  decode,M               {count1 0 count0 1 countb1 2 countb0 3 any23 4 count2 4 countb2 5 count3 2}
  decode,U               {d1p 0 decb1 1 d2p 0 d2p3 1 decb2 2 decb3 0 d3p1 1 d3p2 2}
  driver,L               {mc 0}
  driver,M               {mcb 0}
  driver,U               {mc 0}
}

# spacing of columns, feeds, tracks and port columns
set device_pitch 1.0
set feed_gap 0.65
set feed_pitch 0.4
set margin 0.6
set track_pitch 0.46
set pin_pitch 0.9

# Plan one cell: column and feed places, the bands of each net, port places and tracks.
# Fills plan(NAME,...) and returns nothing.
proc plan {name ports columns} {
  global plan tracks device_pitch feed_gap feed_pitch margin pin_pitch

  # bands and columns of each net
  set nets {}
  set index 0
  foreach column $columns {
    lassign $column gate n p
    dict lappend gatecols $gate $index
    lappend nets $gate
    foreach {spec band rail} [list $n L vss $p U vdd] {
      if {$spec eq ""} continue
      foreach net [lrange $spec 0 1] {
        if {$net eq $rail} continue
        dict set bands $net $band 1
        dict lappend usecols $net $index
        lappend nets $net
      }
    }
    dict lappend usecols $gate $index
    incr index
  }
  foreach port $ports { lappend nets $port }
  set nets [lsort -unique $nets]
  foreach net $nets {
    if {![dict exists $bands $net]} { dict set bands $net {} }
    set count [llength [dict get $bands $net]]
    if {[dict exists $gatecols $net]} {
      if {[llength [dict get $gatecols $net]] > 1 || $count > 0 || $net in $ports} {
        dict set bands $net M 1
      }
    }
  }

  # one feed for a net in two or more bands, after the middle column that uses it
  set feeds {}
  foreach net $nets {
    if {[dict size [dict get $bands $net]] < 2} continue
    set used [lsort -integer [dict get $usecols $net]]
    dict lappend feeds [lindex $used [expr {([llength $used] - 1) / 2}]] $net
  }

  # x places
  set x $margin
  set last device
  set index 0
  foreach column $columns {
    if {$index > 0} {
      set x [expr {$x + ($last eq "device" ? $device_pitch : $feed_gap)}]
    }
    lappend xs $x
    set last device
    if {[dict exists $feeds $index]} {
      foreach net [dict get $feeds $index] {
        set x [expr {$x + ($last eq "device" ? $feed_gap : $feed_pitch)}]
        set feedx($net) $x
        set last feed
      }
    }
    incr index
  }
  set width [expr {$x + $margin}]

  # places of each net in each band
  set index 0
  foreach column $columns {
    lassign $column gate n p
    set cx [lindex $xs $index]
    if {[dict exists $bands $gate M]} { lappend where($gate,M) $cx }
    foreach {spec band} [list $n L $p U] {
      if {$spec eq ""} continue
      foreach net [lrange $spec 0 1] dx {-0.22 0.22} {
        if {[dict exists $bands $net $band]} { lappend where($net,$band) [expr {$cx + $dx}] }
      }
    }
    incr index
  }
  foreach net [array names feedx] {
    foreach band [dict keys [dict get $bands $net]] { lappend where($net,$band) $feedx($net) }
  }

  # port places on the net's middle track if it has one, otherwise on its lower or upper one
  set taken {}
  foreach port $ports {
    set band ""
    foreach choice {M L U} {
      if {[dict exists $bands $port $choice]} { set band $choice; break }
    }
    if {$band eq ""} { error "$name: port $port reaches no track" }
    # a cell too narrow for its ports grows on the right
    set found ""
    while {$found eq ""} {
      set candidates [lsort -real $where($port,$band)]
      for {set c $margin} {$c < $width - $margin + 0.01} {set c [expr {$c + 0.1}]} { lappend candidates $c }
      foreach c $candidates {
        if {$c < 0.45 || $c > $width - 0.45} continue
        set clear 1
        foreach t $taken { if {abs($t - $c) < $pin_pitch} { set clear 0 } }
        if {$clear} { set found $c; break }
      }
      if {$found eq ""} { set width [expr {$width + 0.4}] }
    }
    lappend taken $found
    set pin($port) [list $band [expr {round($found * 200) / 200.0}]]
    lappend where($port,$band) $pin($port)
    set where($port,$band) [lreplace $where($port,$band) end end [lindex $pin($port) 1]]
  }

  # tracks from the table, each reaching from the first to the last place of its net
  foreach band {L M U} {
    set table [expr {[info exists tracks($name,$band)] ? $tracks($name,$band) : {}}]
    set count 0
    foreach key [array names where *,$band] {
      set net [lindex [split $key ,] 0]
      if {![dict exists $table $net]} { error "$name: net $net has no track in band $band" }
      set k [dict get $table $net]
      set sorted [lsort -real $where($key)]
      set track($net,$band) [list $k [expr {[lindex $sorted 0] - 0.19}] [expr {[lindex $sorted end] + 0.19}]]
      set count [expr {max($count, $k + 1)}]
    }
    set plan($name,count,$band) $count
  }

  set plan($name,columns) $columns
  set plan($name,xs) $xs
  set plan($name,width) [expr {round($width * 200) / 200.0}]
  set plan($name,feeds) [array get feedx]
  set plan($name,tracks) [array get track]
  set plan($name,pins) [array get pin]
  set plan($name,bands) $bands
}

foreach {name body} [array get gates] { plan $name [dict get $body ports] [dict get $body columns] }
foreach {name body} [array get flats] { plan $name [dict get $body ports] [dict get $body columns] }

# common row height from the most tracks any cell needs
foreach band {L M U} {
  set most($band) 1
  foreach key [array names plan *,count,$band] { set most($band) [expr {max($most($band), $plan($key))}] }
}
set nmax 2.0
set pmax 4.0
set ylow 0.9
set ntop [expr {max(0.85 + $nmax, $ylow + $track_pitch * ($most(L) - 1) + 0.16)}]
set pbottom [expr {$ntop + max(0.84, 0.64 + $track_pitch * ($most(M) - 1))}]
set height [expr {max($pbottom + $pmax + 0.85, $pbottom + 0.2 + $track_pitch * ($most(U) - 1) + 0.9)}]
set height [expr {ceil($height * 10) / 10.0}]
set ymid [expr {$ntop + 0.32}]
set yhigh [expr {$pbottom + 0.2}]
puts "row: tracks $most(L) $most(M) $most(U), height $height"

proc tracky {band k} {
  global ylow ymid yhigh track_pitch
  set base [dict get [list L $ylow M $ymid U $yhigh] $band]
  return [expr {$base + $track_pitch * $k}]
}

# draw a planned cell into the cell being edited, offset by x0; returns the port places
proc drawcell {name x0 tag labels} {
  global plan ntop pbottom height
  array set track $plan($name,tracks)
  array set feedx $plan($name,feeds)
  array set pin $plan($name,pins)
  set bands $plan($name,bands)
  set width $plan($name,width)

  # rails with their taps, and the well
  set x1 $x0
  set x2 [expr {$x0 + $width}]
  rect metal1 $x1 0 $x2 0.6
  rect metal1 $x1 [expr {$height - 0.6}] $x2 $height
  rect psubdiff [expr {$x1 + 0.2}] 0.05 [expr {$x2 - 0.2}] 0.55
  rect locali [expr {$x1 + 0.28}] 0.13 [expr {$x2 - 0.28}] 0.47
  rect psc [expr {$x1 + 0.365}] 0.215 [expr {$x2 - 0.365}] 0.385
  rect viali [expr {$x1 + 0.365}] 0.215 [expr {$x2 - 0.365}] 0.385
  rect nwell $x1 [expr {$pbottom - 0.5}] $x2 [expr {$height + 0.15}]
  rect nsubdiff [expr {$x1 + 0.2}] [expr {$height - 0.55}] [expr {$x2 - 0.2}] [expr {$height - 0.05}]
  rect locali [expr {$x1 + 0.28}] [expr {$height - 0.47}] [expr {$x2 - 0.28}] [expr {$height - 0.13}]
  rect nsc [expr {$x1 + 0.365}] [expr {$height - 0.385}] [expr {$x2 - 0.365}] [expr {$height - 0.215}]
  rect viali [expr {$x1 + 0.365}] [expr {$height - 0.385}] [expr {$x2 - 0.365}] [expr {$height - 0.215}]

  # columns
  set index 0
  foreach column $plan($name,columns) cx $plan($name,xs) {
    lassign $column gate n p
    set x [expr {$x0 + $cx}]
    set ygate {}
    if {$n ne ""} {
      lassign $n left right w
      place ${tag}n$index nfet_01v8 $x [expr {$ntop - $w / 2.0 + 0.155}] w $w l 0.15 nf 1 guard 0 topc 1 botc 0
      lappend ygate [expr {$ntop + 0.275}]
      set bottom [expr {$ntop - $w}]
      foreach net [list $left $right] dx {-0.22 0.22} {
        set sx [expr {$x + $dx}]
        if {$net eq "vss"} {
          wire metal1 0.23 $sx [expr {$bottom + 0.1}] $sx 0.3
        } else {
          set y [tracky L [lindex $track($net,L) 0]]
          if {$y < $bottom + 0.16} { wire metal1 0.23 $sx [expr {$bottom + 0.1}] $sx $y }
          via1 $sx $y
        }
      }
    }
    if {$p ne ""} {
      lassign $p left right w
      place ${tag}p$index pfet_01v8 $x [expr {$pbottom + $w / 2.0 - 0.095}] w $w l 0.15 nf 1 guard 0 topc 0 botc 1
      lappend ygate [expr {$pbottom - 0.32}]
      set top [expr {$pbottom + $w}]
      foreach net [list $left $right] dx {-0.22 0.22} {
        set sx [expr {$x + $dx}]
        if {$net eq "vdd"} {
          wire metal1 0.23 $sx [expr {$top - 0.1}] $sx [expr {$height - 0.3}]
        } else {
          set y [tracky U [lindex $track($net,U) 0]]
          if {$y > $top - 0.16} { wire metal1 0.23 $sx [expr {$top - 0.1}] $sx $y }
          via1 $sx $y
        }
      }
    }
    if {[dict exists $bands $gate M]} {
      set y [tracky M [lindex $track($gate,M) 0]]
      via1 $x $y
      lappend ygate $y
    }
    set ygate [lsort -real $ygate]
    if {[llength $ygate] > 1} { wire metal1 0.23 $x [lindex $ygate 0] $x [lindex $ygate end] }
    incr index
  }

  # feeds
  foreach net [array names feedx] {
    set x [expr {$x0 + $feedx($net)}]
    set ys {}
    foreach band [dict keys [dict get $bands $net]] {
      set y [tracky $band [lindex $track($net,$band) 0]]
      via1 $x $y
      lappend ys $y
    }
    set ys [lsort -real $ys]
    wire metal1 0.23 $x [lindex $ys 0] $x [lindex $ys end]
  }

  # tracks
  foreach key [array names track] {
    lassign [split $key ,] net band
    lassign $track($key) k a b
    set y [tracky $band $k]
    rect metal2 [expr {$x0 + $a}] [expr {$y - 0.14}] [expr {$x0 + $b}] [expr {$y + 0.14}]
  }

  # ports
  set places {}
  foreach port [array names pin] {
    lassign $pin($port) band px
    set x [expr {$x0 + $px}]
    set y [tracky $band [lindex $track($port,$band) 0]]
    via2 $x $y
    if {$labels} {
      pin $port metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    lappend places $port [list $x $y]
  }
  if {$labels} {
    pin vss metal1 $x1 0 $x2 0.6
    pin vdd metal1 $x1 [expr {$height - 0.6}] $x2 $height
  }
  return $places
}

# gate cells
foreach name [lsort [array names gates]] {
  file delete $name.mag
  load $name
  cellname delete (UNNAMED)
  set places($name) [drawcell $name 0 "" 1]
  save $name
}

# the row from the left: the slow ripple stages and outputs, the static part of the 63 decode,
# the decrement, load and the next-state gates, then the swallow flip-flops about stage 1 with
# the mc path beside them
set row {
  xstage6 terdiv_static_toggle {clk qb5 q q6 qb qb6}
  xfout terdiv_inv {a qb6 y fout}
  xstage5 terdiv_static_toggle {clk qb4 q q5 qb qb5}
  xstage4 terdiv_static_toggle {clk qb3 q q4 qb qb4}
  xdiv32 terdiv_inv {a qb3 y div32}
  xstage3 terdiv_static_toggle {clk qb2 q q3 qb qb3}
  xstage2 terdiv_tspc_toggle {clk qb1 q q2 qb qb2}
  xhigh234 terdiv_nor3 {a qb2 b qb3 c qb4 y high234}
  xhigh56 terdiv_nor2 {a qb5 b qb6 y high56}
  xupper terdiv_nand2 {a high234 b high56 y upperb}
  xselb0 terdiv_inv {a sel0 y selb0}
  xselb1 terdiv_inv {a sel1 y selb1}
  xselb2 terdiv_inv {a sel2 y selb2}
  xselb3 terdiv_inv {a sel3 y selb3}
  xcountinv0 terdiv_inv_wide {a countb0 y count0}
  xcountinv1 terdiv_inv_wide {a countb1 y count1}
  xcountinv2 terdiv_inv_wide {a countb2 y count2}
  xcountinv3 terdiv_inv_wide {a countb3 y count3}
  xany23 terdiv_nand2 {a countb2 b countb3 y any23}
  xany123 terdiv_nand3 {a countb1 b countb2 c countb3 y any123}
  xdec0 terdiv_nand2 {a countb0 b any123 y decb0}
  decode flat {}
  xload terdiv_nor2_wide {a qb1 b upperb y load}
  xloadb terdiv_inv_wide {a load y loadb}
  xnext0 terdiv_aoi22 {a1 load a2 selb0 b1 loadb b2 decb0 y next0}
  xnext1 terdiv_aoi22 {a1 load a2 selb1 b1 loadb b2 decb1 y next1}
  xnext2 terdiv_aoi22 {a1 load a2 selb2 b1 loadb b2 decb2 y next2}
  xnext3 terdiv_aoi22 {a1 load a2 selb3 b1 loadb b2 decb3 y next3}
  xcount0 terdiv_tspc_dff {d next0 clk pclk qb countb0}
  xcount1 terdiv_tspc_dff {d next1 clk pclk qb countb1}
  xstage1 terdiv_tspc_toggle {clk pclk q q1 qb qb1}
  xcount2 terdiv_tspc_dff {d next2 clk pclk qb countb2}
  xcount3 terdiv_tspc_dff {d next3 clk pclk qb countb3}
  xnonzero terdiv_nand4 {a countb0 b countb1 c countb2 d countb3 y nonzero}
  xholdb terdiv_inv {a hold4 y holdb}
  xmcb terdiv_nand2_wide {a nonzero b holdb y mcb}
  driver flat {mcb mcb mc mc}
}

file delete terdiv_counter.mag
load terdiv_counter
cellname delete (UNNAMED)

# cells and flat parts side by side, port places gathered by net
set x 0.0
foreach {inst name nets} $row {
  if {$name eq "flat"} {
    foreach {port place} [drawcell $inst $x $inst 0] { lappend points($port) $place }
    set x [expr {$x + $plan($inst,width)}]
    continue
  }
  cell $name $inst $x 0
  foreach {port place} $places($name) {
    lassign $place px py
    lappend points([dict get $nets $port]) [list [expr {$x + $px}] $py]
  }
  set x [expr {$x + $plan($name,width)}]
}
set width $x

# the ports of the top cell on metal4 at the left or right edge; pclk comes in from the top
array set edge {div32 0 fout 0 sel0 0 sel1 0 sel2 0 sel3 0 mc 1 hold4 1}
foreach net [array names edge] {
  lappend points($net) [list [expr {$edge($net) ? $width : 0.0}] edge]
}

# metal4 tracks over the row, one per net, reached from each port place on metal3. The nets of
# the decrement and mc paths take the lower tracks, on a wider pitch next to the row, to keep
# their coupling low.

# decrement and mc tracks
set near_tracks {
  qb1 0 countb0 1 count0 2 countb1 3 count1 4 countb2 5 count2 6 countb3 7 count3 8 any23 9
  any123 10 decb0 11 decb1 2 decb2 4 decb3 6 load 8 loadb 9 next0 10 next1 2 next2 4 next3 6
  pclk 8 nonzero 0 mcb 0 mc 0
}

# other metal4 tracks
set far_tracks {
  fout 0 sel0 1 sel1 2 sel2 3 sel3 4 div32 5 qb5 6 qb6 7 qb4 0 qb3 8 qb2 5 high234 0 high56 5
  upperb 0 selb0 1 selb1 2 selb2 3 selb3 4 hold4 0 holdb 1
}

set ytop 1.0
foreach table [list $near_tracks $far_tracks] pitch {1.5 0.9} {
  set first $ytop
  set count 0
  foreach {net k} $table {
    set level($net) [expr {$first + $pitch * $k}]
    set count [expr {max($count, $k + 1)}]
  }
  set ytop [expr {$first + $pitch * $count}]
}

foreach net [lsort [array names points]] {
  if {[llength $points($net)] < 2} continue
  if {![info exists level($net)]} { error "counter: net $net has no metal4 track" }
  set xs [lsort -real [lmap place $points($net) { lindex $place 0 }]]
  set x1 [expr {max([lindex $xs 0] - 0.25, 0)}]
  set x2 [expr {min([lindex $xs end] + 0.25, $width)}]
  rect metal4 $x1 [expr {$level($net) - 0.2}] $x2 [expr {$level($net) + 0.2}]
  foreach place $points($net) {
    lassign $place px py
    if {$py eq "edge"} continue
    # a short drop is drawn as wide as its landings, which leaves no notch between them
    wire metal3 [expr {abs($py - $level($net)) < 0.85 ? 0.5 : 0.3}] $px $py $px $level($net)
    via3 $px $level($net)
  }
}
set top [expr {max($height + 0.15, $ytop)}]
puts "counter: outline [format %.2f $width] x [format %.2f $top]"

# port labels
foreach net [array names edge] {
  set y $level($net)
  if {$edge($net)} {
    pin $net metal4 [expr {$width - 0.6}] [expr {$y - 0.2}] $width [expr {$y + 0.2}]
  } else {
    pin $net metal4 0 [expr {$y - 0.2}] 0.6 [expr {$y + 0.2}]
  }
}
pin vss metal1 0 0 0.6 0.6
pin vdd metal1 0 [expr {$height - 0.6}] 0.6 $height

# pclk from the top edge onto the middle of its spine, on a column no port place uses
set xs [lsort -real [lmap place $points(pclk) { lindex $place 0 }]]
set centre [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
set taken {}
foreach net [array names points] { foreach place $points($net) { lappend taken [lindex $place 0] } }
for {set d 0.0} {$d < 20} {set d [expr {$d + 0.1}]} {
  set clear 1
  set xp [expr {round(($centre + $d) * 200) / 200.0}]
  foreach t $taken { if {abs($t - $xp) < $pin_pitch} { set clear 0; break } }
  if {$clear} break
}
via3 $xp $level(pclk)
wire metal3 0.3 $xp $level(pclk) $xp $top
pin pclk metal3 [expr {$xp - 0.15}] [expr {$top - 0.5}] [expr {$xp + 0.15}] $top

save terdiv_counter
writeall force
gds write terdiv_counter
quit -noprompt
