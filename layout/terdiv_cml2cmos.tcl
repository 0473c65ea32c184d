source [file join [file dirname [file normalize [info script]]] draw.tcl]
file mkdir build/layout
cd build/layout
file delete terdiv_cml2cmos.mag
load terdiv_cml2cmos
cellname delete (UNNAMED)
snap internal

# single-finger devices throughout, so that each stripe is one net and every group interleaves
set xc 12.0
set xleft 1.0
set xright 23.0

# dummy with drain, source and gate tied by one metal1 plate, joined to x_tie at its middle
proc plate {name x y w x_tie} {
  global dev
  set half [expr {$dev($name,pitch) / 2.0 + 0.115}]
  rect metal1 [expr {$x - $half}] [expr {$y - $w / 2.0 - 0.39}] [expr {$x + $half}] [expr {$y + $w / 2.0 + 0.39}]
  wire metal1 0.4 $x_tie $y $x $y
}
proc dummy {name x y w l x_tie {type nfet_01v8}} {
  mos $name $type $x $y $w $l 1
  plate $name $x $y $w $x_tie
}

# m1 from a gate contact (1 top, -1 bottom) to a via1 at y_via
proc gatevia {name side y_via} {
  global dev
  set x $dev($name,x)
  set y0 [expr {$dev($name,y) + $side * ($dev($name,w) / 2.0 + 0.3)}]
  wire metal1 0.26 $x $y0 $x $y_via
  via1 $x $y_via
}

# drain stripe onto the gate contact on one side (1 top, -1 bottom)
proc diode {name side} {
  global dev
  set y0 [expr {$dev($name,y) + $side * ($dev($name,w) / 2.0 - 0.2)}]
  set y1 [expr {$dev($name,y) + $side * ($dev($name,w) / 2.0 + 0.3)}]
  rect metal1 [gx $name 0] $y0 [expr {[sx $name 1] + 0.115}] $y1
}

# widens an unused gate contact to the metal1 area rule
proc padfill {name side} {
  global dev
  set x $dev($name,x)
  set y0 [expr {$dev($name,y) + $side * ($dev($name,w) / 2.0 + 0.2)}]
  set y1 [expr {$dev($name,y) + $side * ($dev($name,w) / 2.0 + 0.55)}]
  rect metal1 [expr {$x - 0.145}] $y0 [expr {$x + 0.145}] $y1
}

# tail mirror, two bias units among the ten tail units
set yt 3.5
set tail_row {dummy tail tail tail bias tail tail tail tail bias tail tail tail dummy}
set index 0
foreach role $tail_row {
  set x [expr {$xc + ($index - 6.5) * 1.4}]
  set name t$index
  if {$role eq "dummy"} {
    set tie [expr {$index == 0 ? $xleft + 0.3 : $xright - 0.3}]
    dummy $name $x $yt 4 0.5 $tie
  } else {
    mos $name nfet_01v8 $x $yt 4 0.5 1
    padfill $name -1
    via1 [sx $name 0] [expr {$yt - 1.0}]
    if {$role eq "tail"} {
      via1 [sx $name 1] [expr {$yt + 1.0}]
    } else {
      rect metal1 [gx $name 0] [expr {$yt + 1.8}] [expr {[sx $name 1] + 0.115}] [expr {$yt + 2.3}]
    }
  }
  incr index
}
set ybar [expr {$yt + 2.295}]
rect metal1 [expr {[gx t1 0] - 0.23}] [expr {$yt + 2.21}] [expr {[gx t12 0] + 0.23}] [expr {$yt + 2.38}]
wire metal2 0.4 $xleft [expr {$yt - 1.0}] $xright [expr {$yt - 1.0}]
wire metal2 0.4 [sx t1 1] [expr {$yt + 1.0}] [sx t12 1] [expr {$yt + 1.0}]
tapring $xleft 0.0 $xright 7.0
via1 [expr {$xleft + 0.3}] [expr {$yt - 1.0}]
via1 [expr {$xright - 0.3}] [expr {$yt - 1.0}]

# i_conv from the left edge onto the gate bar
via1 [gx t1 0] $ybar
wire metal2 0.4 0.0 $ybar [gx t1 0] $ybar

# input pair, abba with a dummy at each end
set yp 10.6
set pair_row {dummy a b b a dummy}
set index 0
foreach role $pair_row {
  set x [expr {$xc + ($index - 2.5) * 1.2}]
  set name p$index
  if {$role eq "dummy"} {
    set tie [expr {$index == 0 ? $xleft + 0.3 : $xright - 0.3}]
    dummy $name $x $yp 2 0.15 $tie
  } else {
    mos $name nfet_01v8 $x $yp 2 0.15 1
    via1 [sx $name 0] [expr {$yp - 0.6}]
    if {$role eq "a"} {
      via1 [sx $name 1] [expr {$yp + 0.6}]
      gatevia $name 1 [expr {$yp + 2.0}]
      padfill $name -1
    } else {
      via1 [sx $name 1] $yp
      gatevia $name -1 [expr {$yp - 2.0}]
      padfill $name 1
    }
  }
  incr index
}
wire metal2 0.4 [sx p1 1] [expr {$yp + 0.6}] [sx p4 1] [expr {$yp + 0.6}]
wire metal2 0.4 [sx p2 1] $yp [sx p3 1] $yp
wire metal2 0.4 [sx p1 0] [expr {$yp - 0.6}] [sx p4 0] [expr {$yp - 0.6}]
wire metal2 0.4 0.0 [expr {$yp + 2.0}] [gx p4 0] [expr {$yp + 2.0}]
wire metal2 0.4 0.0 [expr {$yp - 2.0}] [gx p3 0] [expr {$yp - 2.0}]
tapring $xleft 6.4 $xright 14.8

# pair sources to the tail drains
set xtail 11.0
via2 $xtail [expr {$yp - 0.6}]
via2 $xtail [expr {$yt + 1.0}]
wire metal3 0.5 $xtail [expr {$yt + 1.0}] $xtail [expr {$yp - 0.6}]

# pmos mirror row, interleaved about the middle with a dummy at each end
# src sits in the middle so that cmp stays short, because its capacitance sets most of the delay
set ym 19.5
set pmos_row {dummy loadp loadn turn src turn src src turn src turn loadn loadp dummy}
set pmos_last [expr {[llength $pmos_row] - 1}]
set index 0
foreach role $pmos_row {
  set x [expr {$xc + ($index - $pmos_last / 2.0) * 1.4}]
  set name m$index
  mos $name pfet_01v8_lvt $x $ym 4 0.35 1
  switch $role {
    dummy {
      set tie [expr {$index == 0 ? $xleft + 0.3 : $xright - 0.3}]
      plate $name $x $ym 4 $tie
    }
    loadp { gatevia $name 1 [expr {$ym + 2.9}]; padfill $name -1; diode $name 1 }
    src { gatevia $name 1 [expr {$ym + 2.9}]; padfill $name -1; via1 [sx $name 1] [expr {$ym + 0.9}] }
    loadn { gatevia $name -1 [expr {$ym - 2.9}]; padfill $name 1; diode $name -1 }
    turn { gatevia $name -1 [expr {$ym - 2.9}]; padfill $name 1; via1 [sx $name 1] $ym }
  }
  if {$role ne "dummy"} {
    via1 [sx $name 0] [expr {$ym - 0.9}]
  }
  incr index
}
rect nwell [expr {$xleft - 0.2}] [expr {$ym - 4.1}] [expr {$xright + 0.2}] [expr {$ym + 4.1}]
ntapring $xleft [expr {$ym - 3.9}] $xright [expr {$ym + 3.9}]

# first and last device of a role in the row
proc ends_of {role} {
  global pmos_row
  set found [lsearch -all $pmos_row $role]
  return [list m[lindex $found 0] m[lindex $found end]]
}

# mirror lines, where the diodes join drain to gate in metal1 and up and down need only gate lines
set xturn 8.2
set xcmp 11.8
lassign [ends_of loadp] first last
wire metal2 0.4 [gx $first 0] [expr {$ym + 2.9}] [gx $last 0] [expr {$ym + 2.9}]
lassign [ends_of loadn] first last
wire metal2 0.4 [gx $first 0] [expr {$ym - 2.9}] [gx $last 0] [expr {$ym - 2.9}]
lassign [ends_of src] first last
wire metal2 0.4 [sx $first 1] [expr {$ym + 0.9}] [sx $last 1] [expr {$ym + 0.9}]
lassign [ends_of turn] first last
wire metal2 0.4 [sx $first 1] $ym [sx $last 1] $ym
wire metal2 0.4 $xleft [expr {$ym - 0.9}] [sx m[expr {$pmos_last - 1}] 0] [expr {$ym - 0.9}]
via1 [expr {$xleft + 0.3}] [expr {$ym - 0.9}]

# up and down from the pair drains
set xdown 12.2
set xup 13.6
via2 $xdown $yp
via2 $xdown [expr {$ym - 2.9}]
wire metal3 0.5 $xdown $yp $xdown [expr {$ym - 2.9}]
via2 $xup [expr {$yp + 0.6}]
via2 $xup [expr {$ym + 2.9}]
wire metal3 0.5 $xup [expr {$yp + 0.6}] $xup [expr {$ym + 2.9}]

# output mirror in abba with dummies, then the nmos of both inverters
set yn 27.4
set ytrack [expr {$yn + 1.4}]
dummy n0 5.2 $yn 2 0.15 [expr {$xleft + 0.3}] nfet_01v8_lvt
mos nturn0 nfet_01v8_lvt 6.4 $yn 2 0.15 1
mos nsink0 nfet_01v8_lvt 7.6 $yn 2 0.15 1
mos nsink1 nfet_01v8_lvt 8.8 $yn 2 0.15 1
mos nturn1 nfet_01v8_lvt 10.0 $yn 2 0.15 1
dummy n5 11.2 $yn 2 0.15 11.2 nfet_01v8_lvt
via1 11.2 [expr {$yn - 0.3}]
mos b1n nfet_01v8 12.6 $yn 2 0.15 1
mos b2n1 nfet_01v8 14.2 $yn 1 0.15 1
mos b2n2 nfet_01v8 15.4 $yn 1 0.15 1
foreach name {nturn0 nsink0 nsink1 nturn1 b1n b2n1 b2n2} {
  via1 [sx $name 0] [expr {$yn - 0.3}]
  padfill $name -1
}
wire metal2 0.4 $xleft [expr {$yn - 0.3}] $xright [expr {$yn - 0.3}]
tapring $xleft 24.2 $xright 31.2
via1 [expr {$xleft + 0.3}] [expr {$yn - 0.3}]
via1 [expr {$xright - 0.3}] [expr {$yn - 0.3}]

# vss rings on both sides of the mirror well
via12 [expr {$xleft + 0.3}] 14.5
via12 [expr {$xleft + 0.3}] 24.5
wire metal3 0.5 [expr {$xleft + 0.3}] 14.5 [expr {$xleft + 0.3}] 24.5

# turn diode drains onto the gate bar of all four, then down to the turn drains
rect metal1 [expr {[gx nturn0 0] - 0.23}] [expr {$yn + 1.21}] [expr {[gx nturn1 0] + 0.23}] [expr {$yn + 1.38}]
foreach name {nturn0 nturn1} {
  rect metal1 [expr {[sx $name 1] - 0.115}] [expr {$yn + 0.8}] [expr {[sx $name 1] + 0.115}] [expr {$yn + 1.3}]
}
set yturn [expr {$yn + 1.3}]
via1 $xturn $yturn
via2 $xturn $yturn
via2 $xturn $ym
wire metal3 0.5 $xturn $ym $xturn $yturn

# cmp to the src drains, both sink drains and the first inverter's gates
set xsink [sx nsink1 1]
via1 [sx nsink0 1] [expr {$yn + 0.3}]
via1 $xsink [expr {$yn + 0.3}]
wire metal2 0.4 [sx nsink0 1] [expr {$yn + 0.3}] $xsink [expr {$yn + 0.3}] $xsink $ytrack 12.6 $ytrack
via2 $xcmp [expr {$ym + 0.9}]
via2 $xcmp $ytrack
wire metal3 0.5 $xcmp [expr {$ym + 0.9}] $xcmp $ytrack
gatevia b1n 1 $ytrack

# inverter pmos in a well of their own above
set yi 35.9
set ycmp_p [expr {$yi - 2.9}]
mos b1p pfet_01v8_lvt 12.6 $yi 3.2 0.35 1
mos b2p1 pfet_01v8 14.2 $yi 2 0.15 1
mos b2p2 pfet_01v8 15.4 $yi 2 0.15 1
set yvdd [expr {$yi - 0.6}]
foreach name {b1p b2p1 b2p2} {
  via1 [sx $name 0] $yvdd
  padfill $name 1
}
wire metal2 0.4 [sx b1p 0] $yvdd $xright $yvdd
rect nwell [expr {$xleft - 0.2}] [expr {$yi - 4.1}] [expr {$xright + 0.2}] [expr {$yi + 4.1}]
ntapring $xleft [expr {$yi - 3.9}] $xright [expr {$yi + 3.9}]
via1 [expr {$xright - 0.3}] $yvdd
gatevia b1p -1 $ycmp_p
wire metal2 0.4 12.6 $ytrack 12.6 $ycmp_p

# vdd rings joined past the vss ring
via12 [expr {$xright - 0.3}] [expr {$ym + 3.6}]
via12 [expr {$xright - 0.3}] [expr {$yi - 3.6}]
wire metal3 0.5 [expr {$xright - 0.3}] [expr {$ym + 3.6}] [expr {$xright - 0.3}] [expr {$yi - 3.6}]

# mid from the first inverter's drains to the second inverter's gates
set xmid 13.4
via1 [sx b1n 1] [expr {$yn + 0.3}]
wire metal2 0.4 [sx b1n 1] [expr {$yn + 0.3}] $xmid [expr {$yn + 0.3}]
via1 [sx b1p 1] [expr {$yi + 0.5}]
wire metal2 0.4 [sx b1p 1] [expr {$yi + 0.5}] $xmid [expr {$yi + 0.5}]
rect metal1 [expr {[gx b2n1 0] - 0.23}] [expr {$yn + 0.71}] [expr {[gx b2n2 0] + 0.23}] [expr {$yn + 0.88}]
rect metal1 [expr {[gx b2p1 0] - 0.23}] [expr {$yi - 1.38}] [expr {[gx b2p2 0] + 0.23}] [expr {$yi - 1.21}]
gatevia b2n1 1 $ytrack
gatevia b2p1 -1 $ycmp_p
wire metal2 0.4 $xmid $ytrack [gx b2n1 0] $ytrack
wire metal2 0.4 $xmid $ycmp_p [gx b2p1 0] $ycmp_p
foreach y [list [expr {$yn + 0.3}] $ytrack $ycmp_p [expr {$yi + 0.5}]] {
  via2 $xmid $y
}
wire metal3 0.5 $xmid [expr {$yn + 0.3}] $xmid [expr {$yi + 0.5}]

# pclk from both drains of the second inverter, out on the right
set xpclk 16.2
foreach name {b2n1 b2n2} { via1 [sx $name 1] [expr {$yn + 0.3}] }
foreach name {b2p1 b2p2} { via1 [sx $name 1] [expr {$yi + 0.6}] }
wire metal2 0.4 [sx b2n1 1] [expr {$yn + 0.3}] [expr {$xright + 0.6}] [expr {$yn + 0.3}]
wire metal2 0.4 [sx b2p1 1] [expr {$yi + 0.6}] $xpclk [expr {$yi + 0.6}]
via2 $xpclk [expr {$yn + 0.3}]
via2 $xpclk [expr {$yi + 0.6}]
wire metal3 0.5 $xpclk [expr {$yn + 0.3}] $xpclk [expr {$yi + 0.6}]

# pins
set ytop [expr {$yi + 3.9}]
pin vdd metal1 [expr {$xc - 2.0}] [expr {$ytop - 0.465}] [expr {$xc + 2.0}] [expr {$ytop - 0.135}]
pin vss metal1 [expr {$xc - 2.0}] 0.135 [expr {$xc + 2.0}] 0.465
pin i_conv metal2 0.0 [expr {$ybar - 0.2}] 0.5 [expr {$ybar + 0.2}]
pin q_n metal2 0.0 [expr {$yp + 1.8}] 0.5 [expr {$yp + 2.2}]
pin q_p metal2 0.0 [expr {$yp - 2.2}] 0.5 [expr {$yp - 1.8}]
pin pclk metal2 [expr {$xright + 0.1}] [expr {$yn + 0.1}] [expr {$xright + 0.6}] [expr {$yn + 0.5}]

save terdiv_cml2cmos
writeall force
gds write terdiv_cml2cmos
quit -noprompt
