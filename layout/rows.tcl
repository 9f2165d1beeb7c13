# Device rows shared by the bias and the ramp: each script gives its device,
# resistor and floorplan tables and its spines, and this draws the rows.

# Metal4 track at height y over the points xs, from the spine of its net if it
# has one.
proc track {net xs y} {
  global spine reach tracks
  set x0 [tcl::mathfunc::min {*}$xs]
  set x1 [tcl::mathfunc::max {*}$xs]
  if {[info exists spine($net)]} {
    set sx $spine($net)
    set x0 [expr {min($sx, $x0)}]
    set x1 [expr {max($sx, $x1)}]
    rect via4 [expr {$sx - 0.2}] [expr {$y - 0.15}] [expr {$sx + 0.2}] [expr {$y + 0.15}]
    lappend reach($net) $y
  }
  rect metal4 [expr {$x0 - 0.2}] [expr {$y - 0.15}] [expr {$x1 + 0.2}] [expr {$y + 0.15}]
  lappend tracks($net) [list $x0 $x1 $y]
}

# Metal5 jumper joining every track of a net that has no spine: in the
# middle of the span that all its tracks share, or where none is shared, at
# the start of the rightmost one, with the others stretched to it. Returns the
# jumper's box.
proc jumper {net} {
  global tracks
  set starts {}
  set stops {}
  set ys {}
  foreach span $tracks($net) {
    lassign $span x0 x1 y
    lappend starts $x0
    lappend stops $x1
    lappend ys $y
  }
  set x [tcl::mathfunc::max {*}$starts]
  set shared [tcl::mathfunc::min {*}$stops]
  if {$shared >= $x} { set x [expr {($x + $shared) / 2.0}] }
  foreach span $tracks($net) {
    lassign $span x0 x1 y
    rect metal4 [expr {min($x0, $x - 0.1) - 0.2}] [expr {$y - 0.15}] [expr {max($x1, $x + 0.1) + 0.2}] [expr {$y + 0.15}]
    rect via4 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
  }
  set box [list [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
    [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]]
  rect metal5 {*}$box
  return $box
}

foreach {name type width length fingers drain gate source bulk} $devices {
  set device($name) [list $type $width $length $fingers $drain $gate $source $bulk]
  set parts($name) 0
  set drawn($name) 0
}
foreach {name width length first second} $resistors {
  set resistor($name) [list $width $length $first $second]
}
foreach {row members order} $floorplan {
  foreach name $members {
    if {[info exists device($name)]} { incr parts($name) }
  }
}
foreach name [array names device] {
  if {$parts($name) == 0 && $name ni $dummies} { error "$name is not placed in any row" }
}

proc unique {items} {
  set seen {}
  foreach item $items { if {$item ni $seen} { lappend seen $item } }
  return $seen
}

proc ordered {nets order} {
  set first {}
  foreach net $order { if {$net in $nets} { lappend first $net } }
  foreach net $nets { if {$net ni $first} { lappend first $net } }
  return $first
}

# One row: devices and resistors side by side, Metal4 tracks for sources,
# drains and resistor ends above, tracks for gates and wells below.
proc row {members order y_top} {
  global device resistor parts drawn dummies column_x0 segment_max

  set segments {}
  set upper {}
  set lower {}
  set tall 0
  foreach name $members {
    if {[info exists resistor($name)]} {
      lassign $resistor($name) width length first second
      set count [expr {int(ceil($length / $segment_max))}]
      set segment [q [expr {double($length) / $count}]]
      lappend segments [list res $name $width $segment $count $first $second]
      lappend upper $first $second
      set tall [expr {max($tall, $segment + 0.86)}]
      continue
    }
    lassign $device($name) type width length fingers drain gate source bulk
    if {$name in $dummies} {
      set nf $fingers
    } else {
      set nf [share $fingers $parts($name) $drawn($name)]
    }
    set finger [expr {double($width) / $fingers}]
    lappend segments [list $type $name.$drawn($name) $finger $length $nf $drain $gate $source $bulk]
    incr drawn($name)
    lappend upper $source $drain
    lappend lower $gate $bulk
    set tall [expr {max($tall, $finger + 0.74)}]
  }
  set upper [ordered [unique $upper] $order]
  set lower [ordered [unique $lower] $order]

  set y_dev [expr {$y_top - 0.4 - [llength $upper] * 0.8 - 0.4 - $tall}]
  set y_tap [expr {$y_dev - 1.2}]
  set index 0
  foreach net $upper { set y_up($net) [expr {$y_top - 0.4 - $index * 0.8}]; incr index }
  set index 0
  foreach net $lower { set y_low($net) [expr {$y_tap - 0.8 - $index * 0.8}]; incr index }
  set y_bottom [expr {$y_tap - 0.4 - [llength $lower] * 0.8 - 0.4}]

  set x $column_x0
  set well ""
  set groups {}
  foreach segment $segments {
    if {[lindex $segment 0] eq "res"} {
      lassign $segment kind name width length count first second
      set x [expr {$x + 1.5}]
      set xs {}
      for {set s 0} {$s < $count} {incr s} {
        lassign [place rppd $name.$s $x $y_dev w $width l $length bar 0 guard 0] bx0 by0 bx1 by1
        lappend xs [expr {($bx0 + $bx1) / 2.0}]
        set x [expr {$bx1 + 1.2}]
      }
      # Series links alternate between the top and the bottom ends.
      set low [expr {$y_dev + 0.19}]
      set high [expr {$y_dev + $length + 0.67}]
      for {set s 0} {$s < $count - 1} {incr s} {
        set yl [expr {$s % 2 == 0 ? $high : $low}]
        rect metal2 [expr {[lindex $xs $s] - 0.43}] [expr {$yl - 0.18}] [expr {[lindex $xs [expr {$s + 1}]] + 0.43}] [expr {$yl + 0.18}]
      }
      set last [expr {$count % 2 == 1 ? $high : $low}]
      set x0 [lindex $xs 0]
      rect via2 [expr {$x0 - 0.15}] [expr {$low - 0.15}] [expr {$x0 + 0.15}] [expr {$low + 0.15}]
      rect metal3 [expr {$x0 - 0.15}] [expr {$low - 0.15}] [expr {$x0 + 1.1}] [expr {$low + 0.15}]
      set x1 [lindex $xs end]
      rect via2 [expr {$x1 - 0.15}] [expr {$last - 0.15}] [expr {$x1 + 0.15}] [expr {$last + 0.15}]
      foreach {net ex ey} [list $first [expr {$x0 + 0.95}] $low $second $x1 $last] {
        rect metal3 [expr {$ex - 0.15}] [expr {$ey - 0.15}] [expr {$ex + 0.15}] [expr {$y_up($net) + 0.25}]
        rect via3 [expr {$ex - 0.15}] [expr {$y_up($net) - 0.15}] [expr {$ex + 0.15}] [expr {$y_up($net) + 0.15}]
        lappend reach_up($net) $ex
      }
      set well ""
      continue
    }

    lassign $segment type name finger length nf drain gate source bulk
    if {$well ne "" && "$type/$bulk" ne $well} { set x [expr {$x + 1.5}] }
    # Fingers under 1.5 um leave no room for Metal2 on both the gate bars and
    # the contacts, so their gates stay on Metal1 and leave to the right.
    set narrow [expr {$finger < 1.5}]
    set bbox [place sg13_lv_$type $name $x $y_dev w $finger l $length nf $nf \
      topc 1 botc 1 conn_gates 1 viasrc 90 viadrn 90 viagate [expr {$narrow ? 0 : 100}]]
    lassign $bbox bx0 by0 bx1 by1
    if {"$type/$bulk" eq $well} {
      lset groups end 1 $bx1
    } else {
      lappend groups [list $bx0 $bx1 $type $bulk]
    }
    set well "$type/$bulk"
    set cx [expr {($bx0 + $bx1) / 2.0}]
    set cy [expr {$by0 + 0.37 + $finger / 2.0}]
    set step [expr {$length + 0.38}]
    if {$narrow} {
      set via_bottom [expr {$cy - 0.1}]
      set via_top [expr {$cy + 0.1}]
    } else {
      set via_top [expr {$cy + 0.45 * $finger - 0.05}]
      set via_bottom [expr {$via_top - 0.3}]
    }
    for {set k 0} {$k <= $nf} {incr k} {
      set sx [expr {$cx + ($k - $nf / 2.0) * $step}]
      set net [expr {$k % 2 == 0 ? $source : $drain}]
      if {$narrow} { rect metal2 [expr {$sx - 0.1}] [expr {$cy - 0.4}] [expr {$sx + 0.1}] [expr {$cy + 0.4}] }
      rect via2 [expr {$sx - 0.1}] $via_bottom [expr {$sx + 0.1}] $via_top
      rect metal3 [expr {$sx - 0.15}] [expr {$via_bottom - 0.05}] [expr {$sx + 0.15}] [expr {$y_up($net) + 0.25}]
      rect via3 [expr {$sx - 0.15}] [expr {$y_up($net) - 0.15}] [expr {$sx + 0.15}] [expr {$y_up($net) + 0.15}]
      lappend reach_up($net) $sx
    }
    set bar [expr {$by0 + 0.15}]
    # Gate bars of one short finger are under the minimum area, so they grow
    # outward from the device.
    if {$nf * $step < 1.0} {
      if {$narrow} {
        rect metal1 [expr {$bx1 - 0.6}] [expr {$by1 - 0.23}] [expr {$bx1 + 0.1}] [expr {$by1 - 0.07}]
      } else {
        rect metal2 [expr {$cx - 0.25}] [expr {$by0 - 0.25}] [expr {$cx + 0.25}] [expr {$by0 + 0.25}]
        rect metal2 [expr {$cx - 0.25}] [expr {$by1 - 0.25}] [expr {$cx + 0.25}] [expr {$by1 + 0.25}]
      }
    }
    if {$narrow} {
      set gx [expr {$bx1 + 0.55}]
      rect metal1 [expr {$bx1 - 0.6}] [expr {$by0 + 0.07}] $gx [expr {$by0 + 0.23}]
      stack $gx $bar 1 3
      set x [expr {$bx1 + 1.3}]
    } else {
      set gx $cx
      rect via2 [expr {$gx - 0.15}] [expr {$bar - 0.1}] [expr {$gx + 0.15}] [expr {$bar + 0.1}]
      set x [expr {$bx1 + 0.4}]
    }
    rect metal3 [expr {$gx - 0.15}] [expr {$y_low($gate) - 0.25}] [expr {$gx + 0.15}] [expr {$bar + 0.15}]
    rect via3 [expr {$gx - 0.15}] [expr {$y_low($gate) - 0.15}] [expr {$gx + 0.15}] [expr {$y_low($gate) + 0.15}]
    lappend reach_low($gate) $gx
  }
  foreach group $groups {
    lassign $group gx0 gx1 type bulk
    if {$type eq "pmos"} {
      rect nwell $gx0 [expr {$y_tap - 0.45}] $gx1 [expr {$y_dev + $tall}]
      tap n [expr {$gx0 + 1.0}] [expr {$gx1 - 0.5}] $y_tap
    } else {
      tap p [expr {$gx0 + 1.0}] [expr {$gx1 - 0.5}] $y_tap
    }
    set sx [expr {$gx0 - 0.3}]
    stack $sx [expr {$y_tap + 0.15}] 1 3
    rect metal3 [expr {$sx - 0.15}] [expr {$y_low($bulk) - 0.25}] [expr {$sx + 0.15}] [expr {$y_tap + 0.3}]
    rect via3 [expr {$sx - 0.15}] [expr {$y_low($bulk) - 0.15}] [expr {$sx + 0.15}] [expr {$y_low($bulk) + 0.15}]
    lappend reach_low($bulk) $sx
  }

  foreach net $upper { track $net $reach_up($net) $y_up($net) }
  foreach net $lower { track $net $reach_low($net) $y_low($net) }
  return $y_bottom
}

set y [expr {$cell_top - 1.0}]
foreach {name members order} $floorplan {
  set y [expr {[row $members $order $y] - 0.6}]
}
foreach name [array names device] {
  if {$drawn($name) != $parts($name)} { error "$name drawn $drawn($name) of $parts($name) times" }
}
if {$y < 0} { error "rows run below the cell by [expr {-$y}] um" }
