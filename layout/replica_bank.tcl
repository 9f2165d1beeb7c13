crashbackups stop
source layout/draw.tcl
drc off
snap internal
file mkdir build/layout
cd build/layout
load replica_bank
units microns

# DEVICE SIZES
# Unit and pitch as in the integrator's banks, switch widths as in
# xschem/replica_bank.sch. The trim unit's side sets the fixed part's fraction
# of a unit (11.35 um is 0.78 of a unit), and is the same number as C2's w and
# l in the schematic.
set unit_side 12.86
set trim_side 11.35
set pitch 15.5
set switches {0 0.5 1 0.5 2 1 3 2 4 4}
set switch_l 0.3
set reset_w 0.5
set reset_l 0.6

# UNIT MAP
# The 7 x 7 core, top row first: group bits 0 to 4, F for the fixed units on
# the ramp node, T for the trim unit and D for a dummy. Every group is
# point-symmetric about the centre unit, which is b0's, so all share one
# centroid. The tops leave on TopMetal2 tracks that run down each column,
# three to a column, so b0 to b2 share the centre column and every other
# column holds only fixed, b4 and b3 units. The trim unit and three dummies
# take the core's corners, where a dummy's top can reach the ring.
set core_map {
  {T 4 F 2 4 3 D}
  {F 3 4 2 F 4 F}
  {4 F 3 1 4 F 4}
  {3 4 F 0 F 4 3}
  {4 F 4 1 3 F 4}
  {F 4 F 2 4 3 F}
  {D 3 4 2 F 4 D}
}
# Tracks of each core column, left to right, 5.25 um apart. The ramp node
# takes the middle, so a trim unit of any size stays under it, and b4 and b3
# swap sides from column to column, so that their tracks never run side by
# side. Each couples to the ramp node's track instead, which adds to the
# fixed part only while the group is off.
set column_tracks {
  {g4 top g3}
  {g3 top g4}
  {g4 top g3}
  {g2 g1 g0}
  {g4 top g3}
  {g3 top g4}
  {g4 top g3}
}
set track_pitch 5.25

# FLOORPLAN
# A 9 x 9 array (the core inside a ring of dummy units) inside a vss frame,
# the via stacks of the column tracks under the frame, the Metal3 buses under
# them, the switch row under the buses and the bit lines along the bottom.
set columns 9
set rows 9
set array_x 4.0
set array_y 31.5
set array_x1 [expr {$array_x + $columns * $pitch}]
set array_y1 [expr {$array_y + $rows * $pitch}]
set rx0 [expr {$array_x - 3.0}]
set ry0 [expr {$array_y - 3.0}]
set rx1 [expr {$array_x1 + 3.0}]
set ry1 [expr {$array_y1 + 3.0}]
set stack_y [expr {$ry0 - 2.8}]
set strap_y [expr {$ry1 + 2.0}]
set cell_top [expr {$strap_y + 2.0}]
set spine_x [expr {$rx0 + 1.25}]

set bus_nets {vss g4 top g3 g2 g1 g0}
set index 0
foreach net $bus_nets {
  set bus_y($net) [expr {15.5 + $index * 1.2}]
  set bus_span($net) {}
  incr index
}

# UNIT ARRAY
# Every Metal5 bottom plate is vss: neighbours are joined across each gap,
# and the ring units reach the frame. A core unit's top rises through a
# TopVia2 to its net's track.
proc unit_net {group} {
  switch -- $group {
    F - T { return top }
    D { return vss }
    default { return g$group }
  }
}

set dummy 0
for {set i 0} {$i < $columns} {incr i} {
  for {set j 0} {$j < $rows} {incr j} {
    set x0 [expr {$array_x + $i * $pitch}]
    set y0 [expr {$array_y + $j * $pitch}]
    set xc [expr {$x0 + $pitch / 2}]
    set yc [expr {$y0 + $pitch / 2}]
    set core [expr {$i > 0 && $i < $columns - 1 && $j > 0 && $j < $rows - 1}]
    set group D
    if {$core} { set group [lindex $core_map [expr {$rows - 2 - $j}] [expr {$i - 1}]] }
    set side [expr {$group eq "T" ? $trim_side : $unit_side}]
    set offset [expr {($pitch - $side) / 2.0 - 0.6}]
    set plate($i,$j) [place cap_cmim U$i.$j [expr {$x0 + $offset}] [expr {$y0 + $offset}] w $side l $side]

    if {!$core} {
      incr dummy
      # Plate and top reach out to the vss frame.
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

    set net [unit_net $group]
    if {$net eq "vss"} {
      # Core dummy: its top joins the ring unit beside it.
      set outer [expr {$i == 1 ? $x0 - $pitch : $x0 + $pitch}]
      set xa [expr {min($xc, $outer + $pitch / 2)}]
      set xb [expr {max($xc, $outer + $pitch / 2)}]
      rect metal6 $xa [expr {$y0 + 4}] $xb [expr {$y0 + 11}]
      continue
    }
    set slot [lsearch [lindex $column_tracks [expr {$i - 1}]] $net]
    if {$slot < 0} { error "no $net track in column [expr {$i - 1}]" }
    set tx [expr {$xc + ($slot - 1) * $track_pitch}]
    set track_x($i,$net) $tx
    rect via6 [expr {$tx - 0.95}] [expr {$yc - 0.95}] [expr {$tx + 0.95}] [expr {$yc + 0.95}]
    lappend column_rows($i,$net) $yc
  }
}

# Bottom plates joined across every gap, in both directions.
for {set i 0} {$i < $columns} {incr i} {
  for {set j 0} {$j < $rows} {incr j} {
    lassign $plate($i,$j) ax0 ay0 ax1 ay1
    if {$i < $columns - 1} {
      set bx0 [lindex $plate([expr {$i + 1}],$j) 0]
      rect metal5 [expr {$ax1 - 0.5}] [expr {$ay0 + 4}] [expr {$bx0 + 0.5}] [expr {$ay0 + 10}]
    }
    if {$j < $rows - 1} {
      set by0 [lindex $plate($i,[expr {$j + 1}]) 1]
      rect metal5 [expr {$ax0 + 4}] [expr {$ay1 - 0.5}] [expr {$ax0 + 10}] [expr {$by0 + 0.5}]
    }
  }
}

# Frame on Metal5 and Metal6, stitched by TopVia1.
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

# COLUMN TRACKS
# Each group's track runs from its highest unit down over the frame to a
# stack to Metal4, which drops to the group's bus. The ramp node's tracks run
# from the strap above the array to their lowest unit, and only the one
# nearest the switches continues down to the top bus, so that the ramp node
# carries as little non-MIM capacitance as the routing allows.
proc column_stack {x y} {
  rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
  rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
  rect via4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

set centre_column [expr {$columns / 2}]
set top_drop [expr {$centre_column - 1}]
foreach key [lsort [array names column_rows]] {
  lassign [split $key ,] i net
  set tx $track_x($key)
  set ys $column_rows($key)
  set ya [tcl::mathfunc::min {*}$ys]
  set yb [tcl::mathfunc::max {*}$ys]
  if {$net eq "top"} {
    set yb [expr {$strap_y + 1.0}]
    if {$i != $top_drop} {
      rect metal7 [expr {$tx - 1.0}] [expr {$ya - 1.0}] [expr {$tx + 1.0}] $yb
      continue
    }
  }
  rect metal7 [expr {$tx - 1.0}] [expr {$stack_y - 1.0}] [expr {$tx + 1.0}] [expr {$yb + 1.0}]
  column_stack $tx $stack_y
  rect metal4 [expr {$tx - 0.2}] [expr {$bus_y($net) - 0.25}] [expr {$tx + 0.2}] [expr {$stack_y + 0.2}]
  rect via3 [expr {$tx - 0.2}] [expr {$bus_y($net) - 0.25}] [expr {$tx + 0.2}] [expr {$bus_y($net) + 0.25}]
  lappend bus_span($net) $tx
}
if {![info exists column_rows($top_drop,top)]} { error "column $top_drop has no fixed unit to reach the switches" }

# TOP
# A TopMetal2 strap above the frame joins the ramp node's tracks, and the
# port sits at its middle on the top edge.
set strap_x [expr {$array_x + $pitch / 2 + 0.5 * $pitch}]
set strap_x1 [expr {$array_x1 - $pitch / 2 - 0.5 * $pitch}]
rect metal7 [expr {$strap_x - 1.0}] [expr {$strap_y - 1.0}] [expr {$strap_x1 + 1.0}] $cell_top
set mid [expr {($array_x + $array_x1) / 2.0}]
pin top metal7 [expr {$mid - 1.0}] [expr {$cell_top - 2.0}] [expr {$mid + 1.0}] $cell_top

# SWITCHES
# One row under the buses, each bit's switch beside its plate reset switch,
# b0 under the centre column and the larger bits outward. The left contact
# rises on Metal2 to the top bus and the right one to the group's bus; gates
# fall from the generator's own Metal2 gate pad to the bit lines. Top gate
# contacts are left off so that Metal2 can rise, and source and drain vias
# cover half the contact, because at L = 0.3 um full vias come within 0.21 um
# of the gate pad on Metal2.
set gate_y {b0 1.0 b1 2.0 b2 3.0 b3 4.0 b4 5.0 prst 6.0}
set switch_tap_y 7.0
set switch_y 8.2
set switch_order {4 2 0 1 3}
set x [expr {$mid - 14.0}]
set switch_x0 $x
foreach bit $switch_order {
  foreach {name width length gate} [list S$bit [dict get $switches $bit] $switch_l b$bit R$bit $reset_w $reset_l prst] {
    set bbox [place sg13_lv_nmos $name $x $switch_y w $width l $length nf 1 \
      topc 0 botc 1 conn_gates 1 viasrc 50 viadrn 50]
    lassign $bbox bx0 by0 bx1 by1
    set cx [expr {($bx0 + $bx1) / 2.0}]
    set cy [expr {$by0 + 0.37 + $width / 2.0}]
    set step [expr {$length + 0.38}]
    for {set k 0} {$k <= 1} {incr k} {
      set sx [expr {$cx + ($k - 0.5) * $step}]
      set net [expr {$k == 0 ? "top" : "g$bit"}]
      set yb $bus_y($net)
      rect metal2 [expr {$sx - 0.1}] $cy [expr {$sx + 0.1}] [expr {$yb + 0.35}]
      rect via2 [expr {$sx - 0.1}] [expr {$yb - 0.25}] [expr {$sx + 0.1}] [expr {$yb + 0.25}]
      lappend bus_span($net) $sx
    }
    set bar [expr {$by0 + 0.15}]
    set yg [dict get $gate_y $gate]
    rect metal2 [expr {$cx - 0.1}] [expr {$yg - 0.2}] [expr {$cx + 0.1}] $bar
    rect via2 [expr {$cx - 0.1}] [expr {$yg - 0.2}] [expr {$cx + 0.1}] [expr {$yg + 0.2}]
    lappend gate_x($gate) $cx
    set x [expr {$bx1 + 1.0}]
  }
}
set switch_x1 $x

# Bit lines and the plate reset line to the left edge.
foreach gate {b0 b1 b2 b3 b4 prst} {
  set yg [dict get $gate_y $gate]
  set xe [expr {[tcl::mathfunc::max {*}$gate_x($gate)] + 0.2}]
  rect metal3 0 [expr {$yg - 0.2}] $xe [expr {$yg + 0.2}]
  pin $gate metal3 0 [expr {$yg - 0.2}] 1.0 [expr {$yg + 0.2}]
}

# Switch substrate tap, up to the vss bus.
tap p $switch_x0 [expr {$switch_x1 - 1.0}] $switch_tap_y
set tx [expr {$switch_x0 - 0.45}]
set ty [expr {$switch_tap_y + 0.15}]
stack $tx $ty 1 3
rect metal3 [expr {$tx - 0.15}] $ty [expr {$tx + 0.15}] $bus_y(vss)
lappend bus_span(vss) $tx

# Buses, vss on to the spine. Each group node is labelled with its
# schematic name, so that benches can probe it in the extracted cell.
lappend bus_span(vss) $spine_x
foreach net $bus_nets {
  set yb $bus_y($net)
  set xs $bus_span($net)
  set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
  rect metal3 $x0 [expr {$yb - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yb + 0.25}]
  if {[string match g* $net]} {
    tag group[string range $net 1 end] metal3 $x0 [expr {$yb - 0.25}] [expr {$x0 + 0.6}] [expr {$yb + 0.25}]
  }
}

# VSS
# A Metal4 spine under the frame's left side joins the frame, the vss bus
# and the tap, and leaves at the bottom edge.
rect metal4 [expr {$spine_x - 0.3}] 0 [expr {$spine_x + 0.3}] [expr {$ry0 + 1.6}]
rect via3 [expr {$spine_x - 0.2}] [expr {$bus_y(vss) - 0.25}] [expr {$spine_x + 0.2}] [expr {$bus_y(vss) + 0.25}]
rect via4 [expr {$spine_x - 0.2}] [expr {$ry0 + 1.05}] [expr {$spine_x + 0.2}] [expr {$ry0 + 1.45}]
pin vss metal4 [expr {$spine_x - 0.3}] 0 [expr {$spine_x + 0.3}] 1.0

# OUTPUT
select top cell
gds write replica_bank.magic.gds
quit -noprompt
