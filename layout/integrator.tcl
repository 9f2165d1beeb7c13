crashbackups stop
source layout/draw.tcl
drc off
snap internal
file mkdir build/layout
cd build/layout
load integrator
units microns

# DEVICE SIZES
# Schematic values (total w in um, l, fingers) and pins as in xschem/ota.sch.
set devices {
  M1  pmos   4   1    1  ibias   ibias  vdd      vdd
  M2  pmos  80   1   20  tail    ibias  vdd      vdd
  M3  pmos 228   1   57  outp    ibias  vdd      vdd
  M4  pmos 228   1   57  outn    ibias  vdd      vdd
  M5  pmos  24   1    6  cmtail  ibias  vdd      vdd
  M24 pmos  24   1    6  reftail ibias  vdd      vdd
  M20 pmos   4   1    1  vcas    ibias  vdd      vdd
  M22 pmos   4   1    1  firstp  ibias  vdd      vdd
  M23 pmos   4   1    1  firstn  ibias  vdd      vdd
  M6  pmos  80   1    8  firstp  inp    tail     tail
  M7  pmos  80   1    8  firstn  inn    tail     tail
  M8  pmos  45   1    3  cmfb    cmgate cmtail   cmtail
  M9  pmos  45   1    3  cmref   vref   reftail  reftail
  M10 nmos  22   1   11  loadp   cmfb   vss      vss
  M11 nmos  22   1   11  loadn   cmfb   vss      vss
  M12 nmos  12   1    6  diodep  cmfb   vss      vss
  M13 nmos  12   1    6  dioden  cmref  vss      vss
  M16 nmos  22   0.5 11  firstp  vcas   loadp    vss
  M17 nmos  22   0.5 11  firstn  vcas   loadn    vss
  M18 nmos  12   0.5  6  cmfb    vcas   diodep   vss
  M19 nmos  12   0.5  6  cmref   vcas   dioden   vss
  M21 nmos   1.5 4    1  vcas    vcas   vss      vss
  M14 nmos  84   0.4 21  outp    firstp vss      vss
  M15 nmos  84   0.4 21  outn    firstn vss      vss
}

# Cap_cmim sides in um, top plate first.
set capacitors {
  C1 24   zerop outp
  C2 24   zeron outn
  C3 20   outp  sense
  C4 20   outn  sense
}

# Rppd, w and l in um. Long ones are cut into equal series segments.
set resistors {
  R1 1 3.6 firstp zerop
  R2 1 3.6 firstn zeron
  R3 1 288 outp   sense
  R4 1 288 outn   sense
  R5 1 12  cmtail reftail
}
set segment_max 12.0

# Bank: unit and half unit sides, switch widths per bit (total, fingers).
set unit_side 12.86
set half_side 9.08
set switches {0 {4 1} 1 {8 1} 2 {16 2} 3 {32 4} 4 {64 8}}
set switch_l 1

# SPINES
# Every OTA net and both virtual grounds run on a vertical Metal5 spine between
# the array and the OTA. Rows reach them on Metal4 tracks. The first-stage
# outputs sit nearest the OTA, and each virtual ground, output and first-stage
# output has a quiet spine on either side (a supply, the bias, the common-mode
# sense or the tail) and extra space, so no two of them run side by side.
set spine_nets {dioden diodep loadn loadp cmref cmfb reftail cmtail cmgate vref vss inn
  ibias inp vdd outn sense outp vcas firstn tail firstp}
set wide_nets {inn inp outp outn firstp firstn}
set spine_x0 241.0
set x $spine_x0
set previous ""
foreach net $spine_nets {
  if {$previous ne ""} {
    set x [expr {$x + ($net in $wide_nets || $previous in $wide_nets ? 1.6 : 1.0)}]
  }
  set spine($net) $x
  set reach($net) {}
  set previous $net
}
set ota_x0 [expr {$x + 3.0}]
set cell_top 196.0

# Metal4 track at height y over the points xs, from the spine of its net if it
# has one. Nets local to one row (the Miller zero nodes) have none.
proc track {net xs y} {
  global spine reach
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
}

# BANK ARRAY
# Both banks share one array of C_nom/32 units in rows ordered p n n p p n n p,
# so they have one centroid, and every bit of each bank sits in pairs
# point-symmetric about the centre. Rows are paired rather than checkered
# because then the two tops face each other only across four row boundaries,
# and each top strap runs over pads of its own bank. A ring of dummies tied to
# vss closes the array.
set pitch 15.5
set columns 14
set rows 10
set array_x 12.0
set array_y 35.0
set array_x1 [expr {$array_x + $columns * $pitch}]
set array_y1 [expr {$array_y + $rows * $pitch}]

# Bottom plates leave on Metal4 in columns, one track per net, down to Metal3
# buses under the array. Tops go up to one Metal7 strap in each row.
set bus_nets {plate0p plate1p plate2p plate3p plate4p inn plate0n plate1n plate2n plate3n plate4n inp}
set index 0
foreach net $bus_nets {
  set bus_y($net) [expr {17.5 + $index * 1.2}]
  set bus_k($net) $index
  set bus_span($net) {}
  incr index
}

# Group sequence by distance from the centre, each group spread evenly.
set counts {F 8 4 8 3 4 2 2 1 1}
set order {}
foreach {group count} $counts {
  for {set i 0} {$i < $count} {incr i} {
    lappend order [list [expr {($i + 0.5) * 23.0 / $count}] $group]
  }
}
set sequence {}
foreach entry [lsort -real -index 0 $order] { lappend sequence [lindex $entry 1] }

# Each half unit sits next to the centre, its bank's b0 unit opposite.
set row_bank {p n n p p n n p}
set half_site(p) {6 4}
set half_site(n) {5 5}
foreach bank {p n} {
  set sites {}
  for {set r 4} {$r < 8} {incr r} {
    for {set c 0} {$c < 12} {incr c} {
      if {[lindex $row_bank $r] ne $bank || [list $c $r] eq $half_site($bank)} continue
      set dx [expr {$c - 5.5}]
      set dy [expr {$r - 3.5}]
      lappend sites [list [expr {hypot($dx, $dy)}] [expr {atan2($dy, $dx)}] $c $r]
    }
  }
  set sites [lsort -real -index 1 $sites]
  set sites [lsort -real -index 0 $sites]
  foreach site $sites group $sequence {
    lassign $site radius angle c r
    set unit($c,$r) [list $bank $group]
    set unit([expr {11 - $c}],[expr {7 - $r}]) [list $bank $group]
  }
  lassign $half_site($bank) c r
  set unit($c,$r) [list $bank H]
  set unit([expr {11 - $c}],[expr {7 - $r}]) [list $bank 0]
}

set ring_dummy 0
for {set i 0} {$i < $columns} {incr i} {
  for {set j 0} {$j < $rows} {incr j} {
    set x0 [expr {$array_x + $i * $pitch}]
    set y0 [expr {$array_y + $j * $pitch}]
    set xc [expr {$x0 + $pitch / 2}]
    set core [expr {$i > 0 && $i < $columns - 1 && $j > 0 && $j < $rows - 1}]

    if {!$core} {
      place cap_cmim D$ring_dummy [expr {$x0 + 0.72}] [expr {$y0 + 0.72}] w $unit_side l $unit_side
      incr ring_dummy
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

    lassign $unit([expr {$i - 1}],[expr {$j - 1}]) bank group
    if {$group eq "F" || $group eq "H"} {
      set net [expr {$bank eq "p" ? "inn" : "inp"}]
    } else {
      set net plate$group$bank
    }
    set tx [expr {$x0 + 1.25 + $bus_k($net)}]

    if {$group eq "H"} {
      place cap_cmim U$i.$j [expr {$x0 + 2.61}] [expr {$y0 + 2.61}] w $half_side l $half_side
      rect metal5 [expr {$xc - 0.3}] [expr {$y0 - 0.42}] [expr {$xc + 0.3}] [expr {$y0 + 2.71}]
      rect metal5 [expr {min($xc, $tx) - 0.3}] [expr {$y0 - 0.42}] [expr {max($xc, $tx) + 0.3}] [expr {$y0 + 0.18}]
    } else {
      place cap_cmim U$i.$j [expr {$x0 + 0.72}] [expr {$y0 + 0.72}] w $unit_side l $unit_side
      rect metal5 [expr {$tx - 0.3}] [expr {$y0 - 0.42}] [expr {$tx + 0.3}] [expr {$y0 + 0.82}]
    }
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

# Top straps along the middle of each core row, topp to the left edge, topn to
# the right. A strap runs only over pads of its own bank, which shield it from
# everything below.
set topp_x 2.0
set topn_x [expr {$array_x1 + 4.0}]
set riser_y0(p) $cell_top
set riser_y0(n) $cell_top
for {set j 1} {$j < $rows - 1} {incr j} {
  set yc [expr {$array_y + ($j + 0.5) * $pitch}]
  set bank [lindex $row_bank [expr {$j - 1}]]
  if {$bank eq "p"} {
    set x0 $topp_x
    set x1 [expr {[tcl::mathfunc::max {*}$row_tops($j)] + 1.5}]
  } else {
    set x0 [expr {[tcl::mathfunc::min {*}$row_tops($j)] - 1.5}]
    set x1 [expr {$topn_x + 3.0}]
  }
  rect metal7 $x0 [expr {$yc - 1.5}] $x1 [expr {$yc + 1.5}]
  set riser_y0($bank) [expr {min($riser_y0($bank), $yc - 1.5)}]
}
rect metal7 $topp_x $riser_y0(p) [expr {$topp_x + 3.0}] $cell_top
rect metal7 $topn_x $riser_y0(n) [expr {$topn_x + 3.0}] $cell_top
pin topp metal7 $topp_x [expr {$cell_top - 2.0}] [expr {$topp_x + 3.0}] $cell_top
pin topn metal7 $topn_x [expr {$cell_top - 2.0}] [expr {$topn_x + 3.0}] $cell_top

# Dummy ring on Metal5 and Metal6, stitched by TopVia1, down to the vss spine.
set rx0 [expr {$array_x - 3.0}]
set ry0 [expr {$array_y - 3.0}]
set rx1 [expr {$array_x1 + 3.0}]
set ry1 [expr {$array_y1 + 3.0}]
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
rect via4 [expr {$rx1 - 1.45}] [expr {$ry0 + 1.05}] [expr {$rx1 - 1.05}] [expr {$ry0 + 1.45}]
track vss [expr {$rx1 - 1.25}] [expr {$ry0 + 1.25}]

# SWITCHES
# One row under the buses on the virtual-ground side: bank p from b4 to b0, then
# bank n from b0 to b4. Sources and drains rise on Metal2 to the buses, gates
# fall to the bit lines. Top gate contacts are left off so that Metal2 can rise.
set gate_y {1.0 2.0 3.0 4.0 5.0}
set switch_tap_y 6.0
set switch_y 7.2
set x [expr {$array_x + 2.0}]
set switch_x0 $x
foreach bank {p n} bits {{4 3 2 1 0} {0 1 2 3 4}} {
  set sw [expr {$bank eq "p" ? "inn" : "inp"}]
  foreach bit $bits {
    lassign [dict get $switches $bit] width fingers
    set finger [expr {double($width) / $fingers}]
    set bbox [place sg13_lv_nmos S$bank$bit $x $switch_y w $finger l $switch_l nf $fingers \
      topc 0 botc 1 conn_gates 1 viasrc 90 viadrn 90]
    lassign $bbox bx0 by0 bx1 by1
    set cx [expr {($bx0 + $bx1) / 2.0}]
    set cy [expr {$by0 + 0.37 + $finger / 2.0}]
    set step [expr {$switch_l + 0.38}]
    for {set k 0} {$k <= $fingers} {incr k} {
      set sx [expr {$cx + ($k - $fingers / 2.0) * $step}]
      set net [expr {$k % 2 == 0 ? $sw : "plate$bit$bank"}]
      set yb $bus_y($net)
      rect metal2 [expr {$sx - 0.1}] [expr {$cy + 0.3 * $finger}] [expr {$sx + 0.1}] [expr {$yb + 0.35}]
      rect via2 [expr {$sx - 0.1}] [expr {$yb - 0.25}] [expr {$sx + 0.1}] [expr {$yb + 0.25}]
      lappend bus_span($net) $sx
    }
    set bar [expr {$cy - $finger / 2.0 - 0.22}]
    set half [expr {$fingers / 2.0 * $step}]
    rect metal2 [expr {$cx - $half}] [expr {$bar - 0.145}] [expr {$cx + $half}] [expr {$bar + 0.145}]
    set yg [lindex $gate_y $bit]
    rect metal2 [expr {$cx - 0.1}] [expr {$yg - 0.2}] [expr {$cx + 0.1}] $bar
    rect via2 [expr {$cx - 0.1}] [expr {$yg - 0.2}] [expr {$cx + 0.1}] [expr {$yg + 0.2}]
    lappend gate_span($bit) $cx
    set x [expr {$bx1 + 1.0}]
  }
  set x [expr {$x + 2.0}]
}
set switch_x1 $x

# Bit lines to the left edge.
foreach bit {0 1 2 3 4} {
  set yg [lindex $gate_y $bit]
  set xe [expr {[tcl::mathfunc::max {*}$gate_span($bit)] + 0.2}]
  rect metal3 0 [expr {$yg - 0.2}] $xe [expr {$yg + 0.2}]
  pin b$bit metal3 0 [expr {$yg - 0.2}] 1.0 [expr {$yg + 0.2}]
}

# Switch substrate tap, to the vss spine on Metal4.
tap p $switch_x0 [expr {$switch_x1 - 2.0}] $switch_tap_y
set tx [expr {$switch_x0 - 0.45}]
set ty [expr {$switch_tap_y + 0.15}]
stack $tx $ty 1 4
track vss $tx $ty

# Buses, the virtual grounds on to their spines.
foreach net $bus_nets {
  set yb $bus_y($net)
  set xs $bus_span($net)
  if {$net eq "inn" || $net eq "inp"} {
    lappend xs $spine($net)
    stack $spine($net) $yb 3 5 0.2
    lappend reach($net) $yb
  }
  rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$yb - 0.25}] \
    [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$yb + 0.25}]
}

# OTA ROWS
# Each row: Metal4 tracks for its sources and drains above it, reached by Metal3
# risers, and tracks for its gates and well taps below it. Devices in several
# places share their fingers, so a size change stays on the table above.
foreach {name type width length fingers drain gate source bulk} $devices {
  set device($name) [list $type $width $length $fingers $drain $gate $source $bulk]
  set parts($name) 0
  set drawn($name) 0
}

# Matched pairs that share a row alternate segment by segment.
proc alternate {first second count} {
  set members {}
  for {set i 0} {$i < $count} {incr i} { lappend members $first $second }
  return $members
}

# Rows from the top, with the order of their tracks where it matters. The pair
# sits low, so that the virtual grounds rise only from the buses to its gates,
# and the second stage, its Miller capacitors and its loads sit together above
# the divider. A quiet track runs between the two halves of every differential
# signal, and interdigitated devices take two fingers a segment, so that their
# drains stay shared.
set floorplan [list \
  mos     mirror   {M20 M1 M5 M24 M2 M24 M5} {} \
  mos     pair_cm  {M9 M8 M8 M9 M9 M8} {} \
  mos     load     [concat [alternate M10 M11 6] [alternate M12 M13 2]] {loadp vss loadn} \
  mos     cascode  [concat [alternate M16 M17 6] [alternate M18 M19 2] M21] \
    {firstp vcas firstn cmfb loadp vss loadn} \
  mos     pair     {M22 M23 M6 M7 M7 M6} {firstp inp tail firstn inn} \
  mos     second   {M14 M15 M15 M14} {outp firstp vss outn firstn} \
  passive miller   {R1 R2 C1 C2 C3 C4 R5} {zerop firstp reftail firstn zeron outp sense outn} \
  mos     output_a {M3 M4} {outp vdd outn} \
  mos     output_b {M4 M3} {outp vdd outn} \
  passive divider  {R3 R4} {outp sense outn}]
foreach {kind row members order} $floorplan {
  if {$kind ne "mos"} continue
  foreach name $members { incr parts($name) }
}
foreach name [array names device] {
  if {$parts($name) == 0} { error "$name is not placed in any row" }
}

proc unique {items} {
  set seen {}
  foreach item $items { if {$item ni $seen} { lappend seen $item } }
  return $seen
}

# Track order: the nets named in order come first, in that order.
proc ordered {nets order} {
  set first {}
  foreach net $order { if {$net in $nets} { lappend first $net } }
  foreach net $nets { if {$net ni $first} { lappend first $net } }
  return $first
}

proc mos_row {members order y_top} {
  global device parts drawn ota_x0

  # Segments and the nets of both channels
  set segments {}
  set upper {}
  set lower {}
  set tall 0
  foreach name $members {
    lassign $device($name) type width length fingers drain gate source bulk
    set nf [share $fingers $parts($name) $drawn($name)]
    set finger [expr {double($width) / $fingers}]
    lappend segments [list $name $drawn($name) $type $finger $length $nf $drain $gate $source $bulk]
    incr drawn($name)
    lappend upper $source $drain
    lappend lower $gate $bulk
    set tall [expr {max($tall, $finger + 0.74)}]
  }
  set upper [ordered [unique $upper] $order]
  set lower [ordered [unique $lower] $order]

  # Heights
  set y_dev [expr {$y_top - 0.4 - [llength $upper] * 0.8 - 0.4 - $tall}]
  set y_tap [expr {$y_dev - 1.2}]
  set index 0
  foreach net $upper { set y_up($net) [expr {$y_top - 0.4 - $index * 0.8}]; incr index }
  set index 0
  foreach net $lower { set y_low($net) [expr {$y_tap - 0.8 - $index * 0.8}]; incr index }
  set y_bottom [expr {$y_tap - 0.4 - [llength $lower] * 0.8 - 0.4}]

  # Devices, wells and taps
  set x $ota_x0
  set well ""
  set groups {}
  foreach segment $segments {
    lassign $segment name part type finger length nf drain gate source bulk
    if {$well ne "" && "$type/$bulk" ne $well} { set x [expr {$x + 1.5}] }
    set bbox [place sg13_lv_$type $name.$part $x $y_dev w $finger l $length nf $nf \
      topc 1 botc 1 conn_gates 1 viasrc 90 viadrn 90]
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
    for {set k 0} {$k <= $nf} {incr k} {
      set sx [expr {$cx + ($k - $nf / 2.0) * $step}]
      set net [expr {$k % 2 == 0 ? $source : $drain}]
      set ys [expr {$cy + 0.45 * $finger}]
      rect via2 [expr {$sx - 0.1}] [expr {$ys - 0.35}] [expr {$sx + 0.1}] [expr {$ys - 0.05}]
      rect metal3 [expr {$sx - 0.15}] [expr {$ys - 0.4}] [expr {$sx + 0.15}] [expr {$y_up($net) + 0.25}]
      rect via3 [expr {$sx - 0.15}] [expr {$y_up($net) - 0.15}] [expr {$sx + 0.15}] [expr {$y_up($net) + 0.15}]
      lappend reach_up($net) $sx
    }
    set bar [expr {$cy - $finger / 2.0 - 0.22}]
    rect via2 [expr {$cx - 0.15}] [expr {$bar - 0.1}] [expr {$cx + 0.15}] [expr {$bar + 0.1}]
    rect metal3 [expr {$cx - 0.15}] [expr {$y_low($gate) - 0.25}] [expr {$cx + 0.15}] [expr {$bar + 0.15}]
    rect via3 [expr {$cx - 0.15}] [expr {$y_low($gate) - 0.15}] [expr {$cx + 0.15}] [expr {$y_low($gate) + 0.15}]
    lappend reach_low($gate) $cx
    set x [expr {$bx1 + 0.4}]
  }
  foreach group $groups {
    lassign $group gx0 gx1 type bulk
    if {$type eq "pmos"} {
      rect nwell $gx0 [expr {$y_tap - 0.45}] $gx1 [expr {$y_dev + $tall}]
      tap n [expr {$gx0 + 1.0}] [expr {$gx1 - 0.5}] $y_tap
    } else {
      tap p [expr {$gx0 + 1.0}] [expr {$gx1 - 0.5}] $y_tap
    }
    # Bulk riser left of the group, clear of the gate riser of a one-finger device.
    set sx [expr {$gx0 - 0.3}]
    stack $sx [expr {$y_tap + 0.15}] 1 3
    rect metal3 [expr {$sx - 0.15}] [expr {$y_low($bulk) - 0.25}] [expr {$sx + 0.15}] [expr {$y_tap + 0.3}]
    rect via3 [expr {$sx - 0.15}] [expr {$y_low($bulk) - 0.15}] [expr {$sx + 0.15}] [expr {$y_low($bulk) + 0.15}]
    lappend reach_low($bulk) $sx
  }

  # Tracks to the spines
  foreach net $upper { track $net $reach_up($net) $y_up($net) }
  foreach net $lower { track $net $reach_low($net) $y_low($net) }
  return $y_bottom
}

# OTA PASSIVES
# Every terminal rises on Metal3 to a track above the row.
foreach {name side top bottom} $capacitors { set passive($name) [list cap $side $side $top $bottom] }
foreach {name width length first second} $resistors { set passive($name) [list res $width $length $first $second] }

proc passive_row {members order y_top} {
  global passive ota_x0 segment_max

  set nets {}
  set tall 0
  foreach name $members {
    lassign $passive($name) kind size value first second
    lappend nets $first $second
    if {$kind eq "cap"} {
      set tall [expr {max($tall, $size + 1.2)}]
    } else {
      set count [expr {int(ceil($value / $segment_max))}]
      set tall [expr {max($tall, $value / $count + 0.86)}]
    }
  }
  set nets [ordered [unique $nets] $order]
  set index 0
  foreach net $nets { set y_up($net) [expr {$y_top - 0.4 - $index * 0.8}]; incr index }
  set y_dev [expr {$y_top - 0.4 - [llength $nets] * 0.8 - 2.8 - $tall}]

  set x $ota_x0
  foreach name $members {
    lassign $passive($name) kind size value first second
    if {$kind eq "cap"} {
      lassign [place cap_cmim $name $x $y_dev w $size l $size] bx0 by0 bx1 by1
      # Bottom plate: a Metal5 tab clear of the MIM.
      set tx [expr {$bx0 + 1.3}]
      rect metal5 [expr {$tx - 0.3}] [expr {$by1 - 0.1}] [expr {$tx + 0.3}] [expr {$by1 + 1.3}]
      stack $tx [expr {$by1 + 0.95}] 3 5
      set ends [list $second $tx [expr {$by1 + 0.8}]]
      # Top plate: Metal6 out past the plate, down by TopVia1 well clear of the MIM contact.
      set vx [expr {$bx1 - 2.2}]
      rect metal6 [expr {$vx - 1.0}] [expr {$by1 - 1.6}] [expr {$vx + 1.0}] [expr {$by1 + 2.4}]
      rect via5 [expr {$vx - 0.5}] [expr {$by1 + 1.0}] [expr {$vx + 0.5}] [expr {$by1 + 2.0}]
      rect metal5 [expr {$vx - 0.6}] [expr {$by1 + 0.9}] [expr {$vx + 0.6}] [expr {$by1 + 2.1}]
      stack $vx [expr {$by1 + 1.5}] 3 5
      lappend ends $first $vx [expr {$by1 + 1.35}]
      set x [expr {$bx1 + 2.0}]
    } else {
      set count [expr {int(ceil($value / $segment_max))}]
      set length [expr {[q [expr {$value / $count}]]}]
      set xs {}
      for {set s 0} {$s < $count} {incr s} {
        lassign [place rppd $name.$s $x $y_dev w $size l $length bar 0 guard 0] bx0 by0 bx1 by1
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
      # The first end rises beside the chain, clear of the other end.
      set x0 [lindex $xs 0]
      rect via2 [expr {$x0 - 0.15}] [expr {$low - 0.15}] [expr {$x0 + 0.15}] [expr {$low + 0.15}]
      rect metal3 [expr {$x0 - 0.15}] [expr {$low - 0.15}] [expr {$x0 + 1.1}] [expr {$low + 0.15}]
      set x1 [lindex $xs end]
      rect via2 [expr {$x1 - 0.15}] [expr {$last - 0.15}] [expr {$x1 + 0.15}] [expr {$last + 0.15}]
      set ends [list $first [expr {$x0 + 0.95}] $low $second $x1 $last]
      set x [expr {$x + 0.8}]
    }
    foreach {net ex ey} $ends {
      rect metal3 [expr {$ex - 0.15}] [expr {$ey - 0.15}] [expr {$ex + 0.15}] [expr {$y_up($net) + 0.25}]
      rect via3 [expr {$ex - 0.15}] [expr {$y_up($net) - 0.15}] [expr {$ex + 0.15}] [expr {$y_up($net) + 0.15}]
      lappend reach_up($net) $ex
    }
  }
  foreach net $nets { track $net $reach_up($net) $y_up($net) }
  return $y_dev
}

# OTA COLUMN
set y [expr {$cell_top - 1.0}]
foreach {kind row members order} $floorplan {
  set y [expr {[${kind}_row $members $order $y] - 0.6}]
}
foreach name [array names device] {
  if {$drawn($name) != $parts($name)} { error "$name drawn $drawn($name) of $parts($name) times" }
}
if {$y < 0} { error "OTA column runs below the cell by [expr {-$y}] um" }

# SPINES AND PORTS
# Ports of the virtual grounds, outputs and common-mode sense leave at the
# bottom edge, the nearest to their rows, and the supplies, references and
# CMFB gate at the top.
set ports_top {cmgate vref ibias vdd vss}
set ports_bottom {inp inn outp outn sense}
foreach net $spine_nets {
  if {[llength $reach($net)] == 0} { error "net $net reaches no spine" }
  set sx $spine($net)
  set y0 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}]
  set y1 [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.3}]
  if {$net in $ports_top} { set y1 $cell_top }
  if {$net in $ports_bottom} { set y0 0 }
  rect metal5 [expr {$sx - 0.2}] $y0 [expr {$sx + 0.2}] $y1
}
foreach net $ports_top {
  set sx $spine($net)
  pin $net metal5 [expr {$sx - 0.2}] [expr {$cell_top - 1.0}] [expr {$sx + 0.2}] $cell_top
}
foreach net $ports_bottom {
  set sx $spine($net)
  pin $net metal5 [expr {$sx - 0.2}] 0 [expr {$sx + 0.2}] 1.0
}

# Inner nets that the ota bench probes, named as in the extracted netlist.
foreach net {tail cmtail reftail firstp firstn loadp loadn vcas} {
  set sx $spine($net)
  set y1 [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.3}]
  tag xota_$net metal5 [expr {$sx - 0.2}] [expr {$y1 - 0.6}] [expr {$sx + 0.2}] $y1
}

# OUTPUT
select top cell
gds write integrator.magic.gds
quit -noprompt
