crashbackups stop
source layout/draw.tcl
drc off
snap internal

# SEGMENT CHAINS
# Each resistor's segment lengths and end nets, in the order of the netlist
# that the layout is checked against.
set netlist [open spice/ladder.spice]
while {[gets $netlist line] >= 0} {
  if {![regexp {^x(\w+)_(\d+) (\S+) (\S+) vss rppd w=1u l=([\d.]+)u} $line -> name index first second length]} continue
  if {$index == 0} { set ends($name) [list $first $second] }
  lset ends($name) 1 $second
  set remainder($name) $length
}
close $netlist

file mkdir build/layout
cd build/layout
load ladder
units microns

# FLOORPLAN
# Seven rows of 34 slots, numbered -3 to 3 from the bottom, each slot one
# vertical segment at a 2.2 um pitch. Every unit segment of a row has its
# point-symmetric twin in the mirrored row, so a linear gradient in x and in
# y cancels in each resistor. The remainders, and the units that an odd count
# leaves over, sit in the centre row, where y is zero. The other rows hold
# pairs, p beside n, dealt out evenly along the row and grouped so that every
# row holds 31 or 32 segments. Every row ends in a dummy.
set pitch 2.2
set slots 34
set unit_l 12.0
set unit_height [expr {$unit_l + 0.86}]

proc deal {groups} {
  set order {}
  foreach {name count} $groups {
    for {set i 0} {$i < $count} {incr i} {
      lappend order [list [expr {($i + 0.5) / $count}] $name]
    }
  }
  set sequence {}
  foreach entry [lsort -real -index 0 $order] { lappend sequence [lindex $entry 1] }
  return $sequence
}

proc row_pair {r groups} {
  global slot slots
  set s 1
  foreach name [deal $groups] {
    set members [expr {$name eq "rref" ? "rref" : [list ${name}p ${name}n]}]
    foreach member $members {
      set slot($r,$s) $member
      set slot([expr {-$r}],[expr {$slots - 1 - $s}]) $member
      incr s
    }
  }
  if {$s > $slots - 1} { error "row $r is $s slots long" }
}

# ROWS 3 AND -3
# INT3 from INT4, the longest resistor, with INT3 from INT2 and INT1 from
# INT2.
row_pair 3 {r34 7 r32 5 r12 4}

# ROWS 2 AND -2
# INT2 from INT3, INT1's loss resistor and Rref. Rref has no twin, so its
# units fill the gaps between pairs one at a time.
row_pair 2 {r23 6 r11 5 rref 9}

# ROWS 1 AND -1
# INT2 from INT1, INT4's loss resistor, the input resistor and INT4 from
# INT3.
row_pair 1 {r21 5 r44 5 rin1 3 r43 3}

# CENTRE ROW
# NAME/r is NAME's remainder and a bare NAME its odd unit. The p and n twins
# sit point-symmetric about the centre, and a remainder sits as much farther
# out than its odd unit as it is shorter, so that the two balance and no
# resistor's centroid lies more than 0.27 um from the array's centre. Rref's
# two take the middle slots.
set centre_row {
  D D r44p/r r11p/r r34p/r rin1p/r rin1n r21p/r r43p/r r12p/r r11n r44n r32p/r r21n r23p/r r34n
  rref/r rref r34p r23n/r r21p r32n/r r44p r11p r12n/r r43n/r r21n/r rin1p rin1n/r r34n/r r11n/r r44n/r D D
}
if {[llength $centre_row] != $slots} { error "centre row has [llength $centre_row] slots" }
for {set s 0} {$s < $slots} {incr s} {
  set token [lindex $centre_row $s]
  if {$token ne "D"} { set slot(0,$s) $token }
}

# CHAINS
# Each resistor runs through its units in the upper row from left to right,
# its centre items from right to left, and its units in the lower row from
# left to right, so its first end leaves on the left and its last on the
# right. Segments joined within a row alternate between the channel above
# and the channel below. A chain changes rows through a vertical beside the
# array, on the right into the centre row and on the left out of it.
foreach key [array names slot] {
  lassign [split $key ,] r s
  set token $slot($key)
  set name [lindex [split $token /] 0]
  set length [expr {[string match */r $token] ? $remainder($name) : $unit_l}]
  lappend members($name) [list $r $s $length]
}
proc chain_order {items} {
  set upper {}; set centre {}; set lower {}
  foreach item $items {
    set r [lindex $item 0]
    if {$r > 0} { lappend upper $item } elseif {$r == 0} { lappend centre $item } else { lappend lower $item }
  }
  return [concat [lsort -integer -index 1 $upper] [lsort -integer -decreasing -index 1 $centre] \
    [lsort -integer -index 1 $lower]]
}

# Channel k lies under row k - 3, so a segment's bottom head reaches channel
# r + 3 and its top head channel r + 4. A track belongs to the row whose heads
# it serves: group 0 serves the row below the channel and sits low in it, and
# group 1 the row above and sits high, so that stubs from the two rows never
# meet.
set pieces {}
proc head_channel {r side} { return [expr {$r + 3 + ($side eq "top")}] }
proc head_group {side} { return [expr {$side eq "top" ? 0 : 1}] }
proc track {net channel group x0 x1 stubs} {
  global pieces
  lappend pieces [list track $net $channel $group $x0 $x1 $stubs]
  return [llength $pieces]
}
proc vertical {net side from to} {
  global pieces
  lappend pieces [list vertical $net $side $from $to]
}
proc other {side} { return [expr {$side eq "top" ? "bottom" : "top"}] }

set left_ports {}
set right_ports {}
foreach name [lsort [array names members]] {
  set chain [chain_order $members($name)]
  lassign $ends($name) first last
  if {$first ni $left_ports} { lappend left_ports $first }
  if {$last ni $right_ports} { lappend right_ports $last }

  set entry bottom
  lassign [lindex $chain 0] r s
  set id [track $first [head_channel $r bottom] [head_group bottom] left $s [list [list $r $s bottom]]]
  lappend port_tracks(left,$first) $id
  set node 1
  for {set i 0} {$i < [llength $chain] - 1} {incr i} {
    lassign [lindex $chain $i] r s
    lassign [lindex $chain [expr {$i + 1}]] rn sn
    set exit [other $entry]
    set net ${name}_$node
    incr node
    if {$rn == $r} {
      track $net [head_channel $r $exit] [head_group $exit] $s $sn [list [list $r $s $exit] [list $rn $sn $exit]]
      set entry $exit
      continue
    }
    set side [expr {$r > 0 ? "right" : "left"}]
    set entry [expr {$rn < $r ? "top" : "bottom"}]
    set from [track $net [head_channel $r $exit] [head_group $exit] $s $side [list [list $r $s $exit]]]
    set to [track $net [head_channel $rn $entry] [head_group $entry] $side $sn [list [list $rn $sn $entry]]]
    vertical $net $side $from $to
  }
  lassign [lindex $chain end] r s
  set exit [other $entry]
  set id [track $last [head_channel $r $exit] [head_group $exit] $s right [list [list $r $s $exit]]]
  lappend port_tracks(right,$last) $id
}

# Dummies: both heads to vss on the nearer side.
foreach r {-3 -2 -1 0 1 2 3} {
  for {set s 0} {$s < $slots} {incr s} {
    if {[info exists slot($r,$s)]} continue
    set side [expr {$s < $slots / 2 ? "left" : "right"}]
    foreach head {top bottom} {
      lappend port_tracks($side,vss) [track vss [head_channel $r $head] [head_group $head] $side $s \
        [list [list $r $s $head]]]
    }
    lappend dummies [list $r $s]
  }
}
foreach side {left right} {
  if {"vss" ni [set ${side}_ports]} { lappend ${side}_ports vss }
}

# TRACKS
# Metal3 tracks in each channel and group, packed left edge first. A track
# that reaches a side runs out to its vertical there.
set track_pitch 0.65
proc span {x0 x1} {
  set ends {}
  foreach x [list $x0 $x1] {
    lappend ends [expr {$x eq "left" ? -1000 : ($x eq "right" ? 1000 : $x)}]
  }
  return [lsort -integer $ends]
}
set index 0
foreach piece $pieces {
  incr index
  if {[lindex $piece 0] ne "track"} continue
  lassign $piece kind net channel group x0 x1
  lappend pending($channel,$group) [concat [span $x0 $x1] $index]
}
foreach key [array names pending] {
  set last {}
  foreach interval [lsort -integer -index 0 $pending($key)] {
    lassign $interval a b id
    set t 0
    while {$t < [llength $last] && [lindex $last $t] >= $a} { incr t }
    if {$t == [llength $last]} { lappend last $b } else { lset last $t $b }
    set track_index($id) $t
  }
  set tracks($key) [llength $last]
}

# COORDINATES
# Channels and rows from the bottom, over a substrate tap along the bottom
# edge that ties the substrate and the dummies' vss. Each channel is as tall
# as its mirror about the centre row, so that the rows stay point-symmetric.
for {set k 0} {$k <= 7} {incr k} {
  foreach group {0 1} {
    if {![info exists tracks($k,$group)]} { set tracks($k,$group) 0 }
  }
  set used($k) [expr {$tracks($k,0) + $tracks($k,1)}]
}
set y 2.0
for {set k 0} {$k <= 7} {incr k} {
  set track_y0($k,0) [expr {$y + 0.65}]
  set track_y0($k,1) [expr {$y + 0.65 + $tracks($k,0) * $track_pitch}]
  set y [expr {$y + 0.65 + max($used($k), $used([expr {7 - $k}])) * $track_pitch + 0.5}]
  if {$k < 7} {
    set row_y($k) $y
    set y [expr {$y + $unit_height}]
  }
}
set cell_top [expr {$y + 1.0}]
proc track_y {id} {
  global pieces track_index track_y0 track_pitch
  lassign [lindex $pieces [expr {$id - 1}]] kind net channel group
  return [expr {$track_y0($channel,$group) + $track_index($id) * $track_pitch}]
}

# SIDES
# Chains change rows on Metal4 verticals beside the array, the nearest free
# column first, and the ports run outside them.
foreach side {left right} {
  set spans {}
  set index 0
  foreach piece $pieces {
    incr index
    lassign $piece kind net vside from to
    if {$kind ne "vertical" || $vside ne $side} continue
    lappend spans [concat [lsort -real [list [track_y $from] [track_y $to]]] $index]
  }
  set columns {}
  foreach span [lsort -real -index 0 $spans] {
    lassign $span ya yb index
    set c 0
    while {$c < [llength $columns] && [lindex $columns $c] >= $ya - 0.5} { incr c }
    if {$c == [llength $columns]} { lappend columns $yb } else { lset columns $c $yb }
    set column_of($index) $c
  }
  set side_columns($side) [llength $columns]
}
set array_x [expr {($side_columns(left) + [llength $left_ports]) * $track_pitch + 3.0}]
set array_x1 [expr {$array_x + $slots * $pitch}]
proc column_x {side c} {
  global array_x array_x1 track_pitch
  if {$side eq "left"} { return [expr {$array_x - 1.0 - $c * $track_pitch}] }
  return [expr {$array_x1 + 1.0 + $c * $track_pitch}]
}
foreach side {left right} {
  set c $side_columns($side)
  foreach net [set ${side}_ports] {
    set port_x($side,$net) [column_x $side $c]
    incr c
  }
}

# SEGMENTS
proc slot_x {s} {
  global array_x pitch
  return [expr {$array_x + $s * $pitch + 0.5}]
}
foreach name [lsort [array names members]] {
  foreach item $members($name) {
    lassign $item r s length
    set y0 [expr {$row_y([expr {$r + 3}]) + ($unit_l - $length) / 2.0}]
    place rppd ${name}_[expr {$r + 3}]_$s [expr {[slot_x $s] - 0.5}] $y0 w 1 l $length bar 0 guard 0
    set head_y($r,$s,bottom) [expr {$y0 + 0.19}]
    set head_y($r,$s,top) [expr {$y0 + $length + 0.67}]
  }
}
foreach dummy $dummies {
  lassign $dummy r s
  set y0 $row_y([expr {$r + 3}])
  place rppd D_[expr {$r + 3}]_$s [expr {[slot_x $s] - 0.5}] $y0 w 1 l $unit_l bar 0 guard 0
  set head_y($r,$s,bottom) [expr {$y0 + 0.19}]
  set head_y($r,$s,top) [expr {$y0 + $unit_l + 0.67}]
}

# WIRING
# Metal2 stubs from the heads, Metal3 tracks, Metal4 verticals and ports.
set index 0
foreach piece $pieces {
  incr index
  if {[lindex $piece 0] ne "vertical"} continue
  lassign $piece kind net side from to
  set x [column_x $side $column_of($index)]
  set column_x_of($from) $x
  set column_x_of($to) $x
  set ya [track_y $from]
  set yb [track_y $to]
  rect metal4 [expr {$x - 0.15}] [expr {min($ya, $yb) - 0.15}] [expr {$x + 0.15}] [expr {max($ya, $yb) + 0.15}]
}
foreach key [array names port_tracks] {
  lassign [split $key ,] side net
  foreach id $port_tracks($key) { set column_x_of($id) $port_x($side,$net) }
}

set index 0
foreach piece $pieces {
  incr index
  lassign $piece kind net channel group x0 x1 stubs
  if {$kind ne "track"} continue
  set y [track_y $index]
  set xs {}
  foreach x [list $x0 $x1] {
    if {$x eq "left" || $x eq "right"} {
      set xv $column_x_of($index)
      rect via3 [expr {$xv - 0.15}] [expr {$y - 0.15}] [expr {$xv + 0.15}] [expr {$y + 0.15}]
      lappend xs $xv
    } else {
      lappend xs [slot_x $x]
    }
  }
  rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] \
    [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
  foreach stub $stubs {
    lassign $stub r s head
    set xc [slot_x $s]
    set yh $head_y($r,$s,$head)
    rect metal2 [expr {$xc - 0.15}] [expr {min($y, $yh) - 0.15}] [expr {$xc + 0.15}] [expr {max($y, $yh) + 0.15}]
    rect via2 [expr {$xc - 0.15}] [expr {$y - 0.15}] [expr {$xc + 0.15}] [expr {$y + 0.15}]
  }
}

# PORTS
# Each port leaves at the edge nearer its connections, so that the virtual
# grounds, which reach only the lower rows, carry short buses. vss falls to
# the substrate tap and leaves at the bottom.
set tap_y 0.6
tap p [expr {$port_x(left,vss) + 1.6}] [expr {$port_x(right,vss) - 0.5}] $tap_y
rect metal1 [expr {$port_x(right,vss) - 0.6}] $tap_y [expr {$port_x(right,vss) + 0.25}] [expr {$tap_y + 0.3}]
set middle [expr {$row_y(3) + $unit_height / 2.0}]
foreach side {left right} {
  foreach net [set ${side}_ports] {
    set x $port_x($side,$net)
    set ys {}
    foreach id $port_tracks($side,$net) { lappend ys [track_y $id] }
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    if {$net eq "vss"} {
      stack $x [expr {$tap_y + 0.15}] 1 4
      set y0 0
    } elseif {$y0 + $y1 > 2 * $middle} {
      set y1 $cell_top
    } else {
      set y0 0
    }
    rect metal4 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
    set edge [expr {$y0 == 0 ? 0 : $cell_top - 1.0}]
    pin $net metal4 [expr {$x - 0.15}] $edge [expr {$x + 0.15}] [expr {$edge + 1.0}]
  }
}

# OUTPUT
select top cell
gds write ladder.magic.gds
quit -noprompt
