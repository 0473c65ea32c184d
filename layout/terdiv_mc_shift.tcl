source [file join [file dirname [file normalize [info script]]] draw.tcl]
file mkdir build/layout
cd build/layout
file delete terdiv_mc_shift.mag
load terdiv_mc_shift
cellname delete (UNNAMED)
snap internal

set xc 12.0

# tail, two rows of five fingers with their gates toward the middle
set yt1 4.0
set yt2 11.6
mos t1 nfet_01v8 $xc $yt1 4 0.5 5
mos t2 nfet_01v8 $xc $yt2 4 0.5 5
set ynb [expr {($yt1 + $yt2) / 2.0}]
set bar1 [gatebar t1 1]
set bar2 [gatebar t2 -1]
foreach j {0 2 4} {
  wire metal1 0.26 [gx t1 $j] [expr {$bar1 - 0.1}] [gx t1 $j] $ynb [gx t1 $j] [expr {$bar2 + 0.1}]
  via1 [gx t1 $j] $ynb
}
set xring [expr {$xc - 8.7}]
set xring2 [expr {$xc + 8.7}]
wire metal2 0.4 0.0 $ynb [gx t1 4] $ynb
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
place rn res_high_po_0p69 [expr {$xc - 1.6}] $yload l 3.13 guard 0
place rp res_high_po_0p69 [expr {$xc + 1.6}] $yload l 3.13 guard 0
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
foreach x [list [expr {$xc - 0.6}] [expr {$xc + 0.6}]] {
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

# mc_n pull-up in its own well
set xu [expr {$xc + 15.0}]
mos pu pfet_01v8 $xu $yload 4 0.15 4
set ux1 [expr {$xu - 3.0}]
set ux2 [expr {$xu + 3.0}]
set uy1 [expr {$yload - 4.2}]
set uy2 [expr {$yload + 4.2}]
rect nwell [expr {$ux1 - 0.2}] [expr {$uy1 - 0.2}] [expr {$ux2 + 0.2}] [expr {$uy2 + 0.2}]
ntapring $ux1 $uy1 $ux2 $uy2
foreach {side j} {1 2 -1 1} {
  set ygate [expr {$yload + $side * 3.0}]
  set bar [gatebar pu $side]
  wire metal1 0.26 [gx pu $j] [expr {$bar - $side * 0.1}] [gx pu $j] $ygate
  via1 [gx pu $j] $ygate
  wire metal2 0.4 $xr $ygate [gx pu $j] $ygate
  via2 $xr $ygate
}
set ydrain [expr {$yload - 1.0}]
strap pu 1 $ydrain
wire metal2 0.4 $xn $ydrain [sx pu 3] $ydrain
via2 $xn $ydrain
set ysource [expr {$yload + 1.0}]
set xwell [expr {$ux2 - 0.3}]
strap pu 0 $ysource [sx pu 0] $xwell
via1 $xwell $ysource

# pins
set xmid [expr {($xn3 + $xp3) / 2.0}]
set ysup [expr {$yn3 + 1.2}]
via12 $xmid $ysup
via1 $xwell $ysup
wire metal2 0.4 $xmid $ysup $xwell $ysup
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
