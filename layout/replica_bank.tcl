crashbackups stop
source layout/draw.tcl
drc off
snap internal
file mkdir build/layout
cd build/layout
load replica_bank
units microns

# DEVICE SIZES
# Unit and pitch as in the integrator's banks, switch widths per bit as in
# xschem/replica_bank.sch.
set unit_side 12.86
set pitch 15.5
set switches {0 0.5 1 1 2 2 3 4 4 8}
set switch_l 1

# FLOORPLAN
# A 7 x 7 core of units inside a ring of dummies, the switches in a row under
# the buses, the bit lines along the bottom.
set columns 9
set rows 9
set array_x 4.0
set array_y 29.0
set array_x1 [expr {$array_x + $columns * $pitch}]
set array_y1 [expr {$array_y + $rows * $pitch}]
set rx0 [expr {$array_x - 3.0}]
set ry0 [expr {$array_y - 3.0}]
set rx1 [expr {$array_x1 + 3.0}]
set ry1 [expr {$array_y1 + 3.0}]
set cell_top [expr {$ry1 + 1.0}]
set spine_x [expr {$rx0 + 1.25}]

# Bottom plates leave on Metal4 in columns, one track per net, down to Metal3
# buses under the array, as in the filter's banks. The fixed units' bus is vss,
# lowest, so that the tap reaches it without crossing a plate bus.
set bus_nets {vss plate0 plate1 plate2 plate3 plate4}
set index 0
foreach net $bus_nets {
  set bus_y($net) [expr {17.5 + $index * 1.2}]
  set bus_k($net) $index
  set bus_span($net) {}
  incr index
}

# UNIT ARRAY
# Every group is point-symmetric about the centre unit, which is b0's, so all
# six groups share one centroid. The other groups are dealt out by distance
# from the centre, each spread evenly, in the same sequence as the filter's
# banks, so the fixed part and b4 interleave from the middle to the edge. The
# two core sites left over are opposite corners of the core and hold the two
# fixed units of the loop's offset trim.
set counts {F 8 4 8 3 4 2 2 1 1}
set order {}
foreach {group count} $counts {
  for {set i 0} {$i < $count} {incr i} {
    lappend order [list [expr {($i + 0.5) * 23.0 / $count}] $group]
  }
}
set sequence {}
foreach entry [lsort -real -index 0 $order] { lappend sequence [lindex $entry 1] }

set spare {0 6}
set sites {}
for {set r 3} {$r < 7} {incr r} {
  for {set c 0} {$c < 7} {incr c} {
    if {($r == 3 && $c <= 3) || [list $c $r] eq $spare} continue
    set dx [expr {$c - 3}]
    set dy [expr {$r - 3}]
    lappend sites [list [expr {hypot($dx, $dy)}] [expr {atan2($dy, $dx)}] $c $r]
  }
}
set sites [lsort -real -index 1 $sites]
set sites [lsort -real -index 0 $sites]
foreach site $sites group $sequence {
  lassign $site radius angle c r
  set unit($c,$r) $group
  set unit([expr {6 - $c}],[expr {6 - $r}]) $group
}
set unit(3,3) 0
lassign $spare c r
set unit($c,$r) F
set unit([expr {6 - $c}],[expr {6 - $r}]) F

set dummy 0
for {set i 0} {$i < $columns} {incr i} {
  for {set j 0} {$j < $rows} {incr j} {
    set x0 [expr {$array_x + $i * $pitch}]
    set y0 [expr {$array_y + $j * $pitch}]
    set xc [expr {$x0 + $pitch / 2}]
    set core [expr {$i > 0 && $i < $columns - 1 && $j > 0 && $j < $rows - 1}]

    if {!$core} {
      place cap_cmim D$dummy [expr {$x0 + 0.72}] [expr {$y0 + 0.72}] w $unit_side l $unit_side
      incr dummy
      # Plate and top reach out to the vss ring.
      if {$i == 0} {
        rect metal5 [expr {$x0 - 0.6}] [expr {$y0 + 4}] [expr {$x0 + 1.4}] [expr {$y0 + 11}]
        rect metal6 [expr {$x0 - 0.6}] [expr {$y0 + 4}] [expr {$x0 + 2.2}] [expr {$y0 + 11}]
      } elseif {$i == $columns - 1} {
        rect metal5 [expr {$x0 + 14.1}] [expr {$y0 + 4}] [expr {$x0 + $pitch + 0.6}] [expr {$y0 + 11}]
        rect metal6 [expr {$x0 + 13.3}] [expr {$y0 + 4}] [expr {$x0 + $pitch + 0.6}] [expr {$y0 + 11}]
      } elseif {$j == 0} {
        rect metal5 [expr {$x0 + 4}] [expr {$y0 - 0.6}] [expr {$x0 + 11}] [expr {$y0 + 1.4}]
        rect metal6 [expr {$x0 + 4}] [expr {$y0 - 0.6}] [expr {$x0 + 11}] [expr {$y0 + 2.2}]
      } else {
        rect metal5 [expr {$x0 + 4}] [expr {$y0 + 14.1}] [expr {$x0 + 11}] [expr {$y0 + $pitch + 0.6}]
        rect metal6 [expr {$x0 + 4}] [expr {$y0 + 13.3}] [expr {$x0 + 11}] [expr {$y0 + $pitch + 0.6}]
      }
      continue
    }

    set group $unit([expr {$i - 1}],[expr {$j - 1}])
    set net [expr {$group eq "F" ? "vss" : "plate$group"}]
    set tx [expr {$x0 + 1.25 + $bus_k($net)}]
    place cap_cmim U$i.$j [expr {$x0 + 0.72}] [expr {$y0 + 0.72}] w $unit_side l $unit_side
    rect metal5 [expr {$tx - 0.3}] [expr {$y0 - 0.42}] [expr {$tx + 0.3}] [expr {$y0 + 0.82}]
    rect via4 [expr {$tx - 0.2}] [expr {$y0 - 0.35}] [expr {$tx + 0.2}] [expr {$y0 + 0.05}]
    if {![info exists column_top($i,$net)] || $column_top($i,$net) < $y0} {
      set column_top($i,$net) $y0
    }

    rect via6 [expr {$xc - 0.95}] [expr {$y0 + $pitch / 2.0 - 0.95}] [expr {$xc + 0.95}] [expr {$y0 + $pitch / 2.0 + 0.95}]
    lappend row_tops($j) $xc
  }
}

# Column tracks down to the buses.
foreach key [array names column_top] {
  lassign [split $key ,] i net
  set tx [expr {$array_x + $i * $pitch + 1.25 + $bus_k($net)}]
  set yb $bus_y($net)
  rect metal4 [expr {$tx - 0.2}] [expr {$yb - 0.25}] [expr {$tx + 0.2}] [expr {$column_top($key) + 0.05}]
  rect via3 [expr {$tx - 0.2}] [expr {$yb - 0.25}] [expr {$tx + 0.2}] [expr {$yb + 0.25}]
  lappend bus_span($net) $tx
}

# TOP
# Straps along the middle of each core row, over pads of the ramp node only,
# joined by a riser over the centre column. The ramp node leaves at the middle
# of the top edge, where the ramp block and the comparator can reach it with
# one short TopMetal2 wire.
set riser_x [expr {$array_x + ($columns / 2 + 0.5) * $pitch}]
for {set j 1} {$j < $rows - 1} {incr j} {
  set yc [expr {$array_y + ($j + 0.5) * $pitch}]
  set x0 [expr {[tcl::mathfunc::min {*}$row_tops($j)] - 1.5}]
  set x1 [expr {[tcl::mathfunc::max {*}$row_tops($j)] + 1.5}]
  rect metal7 $x0 [expr {$yc - 1.5}] $x1 [expr {$yc + 1.5}]
}
set y0 [expr {$array_y + 1.5 * $pitch - 1.5}]
rect metal7 [expr {$riser_x - 1.5}] $y0 [expr {$riser_x + 1.5}] $cell_top
pin top metal7 [expr {$riser_x - 1.5}] [expr {$cell_top - 2.0}] [expr {$riser_x + 1.5}] $cell_top

# Dummy ring on Metal5 and Metal6, stitched by TopVia1.
foreach layer {metal5 metal6} {
  rect $layer $rx0 $ry0 [expr {$rx0 + 2.5}] $ry1
  rect $layer [expr {$rx1 - 2.5}] $ry0 $rx1 $ry1
  rect $layer $rx0 $ry0 $rx1 [expr {$ry0 + 2.5}]
  rect $layer $rx0 [expr {$ry1 - 2.5}] $rx1 $ry1
}
for {set i 0} {$i <= $columns} {incr i} {
  set x [expr {$array_x + $i * $pitch}]
  rect via5 [expr {$x - 0.5}] [expr {$ry0 + 0.75}] [expr {$x + 0.5}] [expr {$ry0 + 1.75}]
  rect via5 [expr {$x - 0.5}] [expr {$ry1 - 1.75}] [expr {$x + 0.5}] [expr {$ry1 - 0.75}]
}
for {set j 0} {$j <= $rows} {incr j} {
  set y [expr {$array_y + $j * $pitch}]
  rect via5 [expr {$rx0 + 0.75}] [expr {$y - 0.5}] [expr {$rx0 + 1.75}] [expr {$y + 0.5}]
  rect via5 [expr {$rx1 - 1.75}] [expr {$y - 0.5}] [expr {$rx1 - 0.75}] [expr {$y + 0.5}]
}

# SWITCHES
# One row under the buses, b0 under the centre column so that its bus, the
# shortest, stays short, the larger bits outward. Sources and drains rise on
# Metal2 to the buses, gates fall to the bit lines. Top gate contacts are left
# off so that Metal2 can rise. Source and drain vias cover half the contact,
# because on the two narrowest switches full vias come within 0.21 um of the
# gate strap on Metal2.
set gate_y {1.0 2.0 3.0 4.0 5.0}
set switch_tap_y 6.0
set switch_y 7.2
set switch_order {4 2 0 1 3}
set x [expr {$riser_x - 7.0}]
set switch_x0 $x
foreach bit $switch_order {
  set width [dict get $switches $bit]
  set bbox [place sg13_lv_nmos S$bit $x $switch_y w $width l $switch_l nf 1 \
    topc 0 botc 1 conn_gates 1 viasrc 50 viadrn 50]
  lassign $bbox bx0 by0 bx1 by1
  set cx [expr {($bx0 + $bx1) / 2.0}]
  set cy [expr {$by0 + 0.37 + $width / 2.0}]
  set step [expr {$switch_l + 0.38}]
  for {set k 0} {$k <= 1} {incr k} {
    set sx [expr {$cx + ($k - 0.5) * $step}]
    set net [expr {$k == 0 ? "vss" : "plate$bit"}]
    set yb $bus_y($net)
    rect metal2 [expr {$sx - 0.1}] $cy [expr {$sx + 0.1}] [expr {$yb + 0.35}]
    rect via2 [expr {$sx - 0.1}] [expr {$yb - 0.25}] [expr {$sx + 0.1}] [expr {$yb + 0.25}]
    lappend bus_span($net) $sx
  }
  set bar [expr {$cy - $width / 2.0 - 0.22}]
  rect metal2 [expr {$cx - 0.39}] [expr {$bar - 0.145}] [expr {$cx + 0.39}] [expr {$bar + 0.145}]
  set yg [lindex $gate_y $bit]
  rect metal2 [expr {$cx - 0.1}] [expr {$yg - 0.2}] [expr {$cx + 0.1}] $bar
  rect via2 [expr {$cx - 0.1}] [expr {$yg - 0.2}] [expr {$cx + 0.1}] [expr {$yg + 0.2}]
  set gate_x($bit) $cx
  set x [expr {$bx1 + 1.0}]
}
set switch_x1 $x

# Bit lines to the left edge.
foreach bit {0 1 2 3 4} {
  set yg [lindex $gate_y $bit]
  rect metal3 0 [expr {$yg - 0.2}] [expr {$gate_x($bit) + 0.2}] [expr {$yg + 0.2}]
  pin b$bit metal3 0 [expr {$yg - 0.2}] 1.0 [expr {$yg + 0.2}]
}

# Switch substrate tap, up to the vss bus.
tap p $switch_x0 [expr {$switch_x1 - 1.0}] $switch_tap_y
set tx [expr {$switch_x0 - 0.45}]
set ty [expr {$switch_tap_y + 0.15}]
stack $tx $ty 1 3
rect metal3 [expr {$tx - 0.15}] $ty [expr {$tx + 0.15}] $bus_y(vss)
lappend bus_span(vss) $tx

# Buses, vss on to the spine.
lappend bus_span(vss) $spine_x
foreach net $bus_nets {
  set yb $bus_y($net)
  set xs $bus_span($net)
  rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$yb - 0.25}] \
    [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yb + 0.25}]
}

# VSS
# A Metal4 spine under the ring's left side joins the ring, the fixed units'
# bus and the tap, and leaves at the bottom edge.
rect metal4 [expr {$spine_x - 0.3}] 0 [expr {$spine_x + 0.3}] [expr {$ry0 + 1.6}]
rect via3 [expr {$spine_x - 0.2}] [expr {$bus_y(vss) - 0.25}] [expr {$spine_x + 0.2}] [expr {$bus_y(vss) + 0.25}]
rect via4 [expr {$spine_x - 0.2}] [expr {$ry0 + 1.05}] [expr {$spine_x + 0.2}] [expr {$ry0 + 1.45}]
pin vss metal4 [expr {$spine_x - 0.3}] 0 [expr {$spine_x + 0.3}] 1.0

# OUTPUT
select top cell
gds write replica_bank.magic.gds
quit -noprompt
