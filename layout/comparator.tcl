crashbackups stop
source layout/draw.tcl
drc off
snap internal
file mkdir build/layout
cd build/layout
load comparator
units microns

# DEVICE SIZES
# Schematic values (total w in um, l, fingers) and pins as in xschem/comparator.sch.
# DUM is the dummy at each end of the pair rows, every terminal on tail.
set devices {
  M3  pmos  2   1    1  tail    clkb   vdd     vdd
  M4  pmos 32   0.5  8  dinp    inp    tail    tail
  M5  pmos 32   0.5  8  dinn    inn    tail    tail
  DUM pmos 32   0.5  8  tail    tail   tail    tail
  M6  pmos  4   0.5  1  outn    outp   dinp    vdd
  M7  pmos  4   0.5  1  outp    outn   dinn    vdd
  M8  nmos  4   0.5  1  outn    outp   vss     vss
  M9  nmos  4   0.5  1  outp    outn   vss     vss
  M10 nmos  1   0.13 1  dinp    clkb   vss     vss
  M11 nmos  1   0.13 1  dinn    clkb   vss     vss
  M12 nmos  1   0.13 1  outn    clkb   vss     vss
  M13 nmos  1   0.13 1  outp    clkb   vss     vss
  M26 pmos  1   0.13 1  setb    outp   vdd     vdd
  M27 nmos  0.5 0.13 1  setb    outp   vss     vss
  M30 pmos  1   0.13 1  resetb  outn   vdd     vdd
  M31 nmos  0.5 0.13 1  resetb  outn   vss     vss
  M1  pmos  2   0.13 1  clkb    clk    vdd     vdd
  M2  nmos  1   0.13 1  clkb    clk    vss     vss
  M28 pmos  1   0.13 1  set     setb   vdd     vdd
  M29 nmos  0.5 0.13 1  set     setb   vss     vss
  M32 pmos  1   0.13 1  reset   resetb vdd     vdd
  M33 nmos  0.5 0.13 1  reset   resetb vss     vss
  M14 pmos  2   0.13 1  qtop    reset  vdd     vdd
  M15 pmos  2   0.13 1  q       qbar   qtop    vdd
  M16 nmos  1   0.13 1  q       reset  vss     vss
  M17 nmos  1   0.13 1  q       qbar   vss     vss
  M18 pmos  2   0.13 1  qbartop set    vdd     vdd
  M19 pmos  2   0.13 1  qbar    q      qbartop vdd
  M20 nmos  1   0.13 1  qbar    set    vss     vss
  M21 nmos  1   0.13 1  qbar    q      vss     vss
  M22 pmos  2   0.13 1  drive   q      vdd     vdd
  M23 nmos  1   0.13 1  drive   q      vss     vss
  M24 pmos  4   0.13 1  out     drive  vdd     vdd
  M25 nmos  2   0.13 1  out     drive  vss     vss
}
foreach {name type width length fingers drain gate source bulk} $devices {
  set device($name) [list $type $width $length $fingers $drain $gate $source $bulk]
  set parts($name) 0
  set drawn($name) 0
}

set axis 10.5
set pitch 0.8
set gap 0.6

# CORE FLOORPLAN
# The core is mirrored about the axis: every left-hand device and wire has its
# twin on the right, with the other half's net. The pair sits in two rows,
# ABBA over BAAB, so both devices share one centroid and each row reads the
# same from either end. Its gates meet in the channel between the two rows,
# where inp and inn have one track each across the whole width. The
# cross-coupled pairs and the reset switches sit below, side by side at the
# axis, with the first inverter of each output beside them so that outp and
# outn carry equal loads; from there on the signals are digital.
#
# The cross-coupled gates need outp and outn across the whole width, so those
# two run as a pair twisted at the axis, and each sees the same neighbours.
# The net that steps across at the twist passes under the clkb spine; c3 and
# c5 twist in opposite senses so that each output takes one such step. With
# both twists one way, 0.6 fF more clkb coupling on outp gave 2 to 5 mV of
# offset in the extracted netlist.
#
# A channel lists its Metal4 tracks from the top; "a/b" is one track with a on
# the left half and b on the right, and "a~b" two tracks that swap at the
# axis (a on top at the left). A row names its gate side (the channel that
# takes its gates and well tap), its gate offset, its placement and its
# members; a trailing ~ puts a device's source on the right. A split row
# leaves room at the axis for the twists.
set core {
  channel c0 {vdd clkb}
  row     tail      up   0     centre {M3}
  channel c1 {vdd tail dinn dinp}
  row     pair_a    down 0.44  centre {DUM M4 M5 M5 M4 DUM}
  channel c2 {inp tail inn}
  row     pair_b    up  -0.44  centre {DUM M5 M4 M4 M5 DUM}
  channel c3 {dinn dinp tail vdd outn~outp}
  row     latch_p   up   0     split  {M30 M6 M7~ M26~}
  channel c4 {vdd resetb/setb dinp/dinn outn/outp vss}
  row     latch_n   down 0     split  {M31 M10 M12 M8 M9~ M13~ M11~ M27~}
  channel c5 {outp~outn vss clkb resetb setb}
}

# DIGITAL FLOORPLAN
# Clock inverter, second output inverters, NOR latch and buffer, to the right
# of the core. Each PMOS stands over its NMOS partner at the same x, so that
# the drain risers of both rows meet in the shared channel without crossing.
set column 1.83
set digital_x0 [expr {$axis + 11.6}]
set digital {
  channel d0 {vdd clk setb resetb reset qbar q set drive}
  row     logic_p   up   0     columns {M1 M28 M32 M14 M15 M19 M18 M22 M24}
  channel d1 {vdd qtop qbartop clkb set reset q qbar drive out vss}
  row     logic_n   down 0     columns {M2 M29 M33 M16 M17 M21 M20 M23 M25}
  channel d2 {clk setb resetb reset qbar q set drive vss}
}

# SPINES
# Metal5, each joining its net's tracks in the channels listed; ports run on
# to the edge named. Twins sit at equal distances either side of the axis,
# with vdd between the clock and the inputs.
set spines {
  clkb    0    {c0 c5}         {}
  vdd    -1    {c0 c1 c3 c4}   top
  vdd     1    {c0 c1 c3 c4}   {}
  inp    -2    {c2}            top
  inn     2    {c2}            top
  tail   -3    {c1 c2 c3}      {}
  tail    3    {c1 c2 c3}      {}
  dinp   -4    {c1 c3 c4}      {}
  dinn    4    {c1 c3 c4}      {}
  outn   -5    {c3 c4 c5}      {}
  outp    5    {c3 c4 c5}      {}
  vss    -6    {c4 c5}         bottom
  vss     6    {c4 c5}         {}
  resetb -7    {c4 c5}         {}
  setb    7    {c4 c5}         {}
}
set digital_spines {
  vdd    {c0 d0 d1}   {}
  clk    {d0 d2}      bottom
  clkb   {d1 c5}      {}
  setb   {d0 d2 c5}   {}
  set    {d0 d1 d2}   {}
  resetb {d0 d2 c5}   {}
  reset  {d0 d1 d2}   {}
  qbar   {d0 d1 d2}   {}
  q      {d0 d1 d2}   {}
  drive  {d0 d1 d2}   {}
  out    {d1}         bottom
  vss    {d1 d2 c5}   {}
}
foreach {net x channels edge} $spines {
  lappend spine_list [list $net [expr {$axis + $x}] $channels $edge]
}
set index 0
foreach {net channels edge} $digital_spines {
  lappend spine_list [list $net [expr {$digital_x0 + 0.6 + $index * 1.3}] $channels $edge]
  incr index
}

# One floorplan element a line.
set core [lmap line [split [string trim $core] \n] { string trim $line }]
set digital [lmap line [split [string trim $digital] \n] { string trim $line }]

# GEOMETRY
# Generator cells: width from fingers and length, height w + 0.74.
proc finger_of {name} {
  global device
  lassign $device($name) type width length fingers
  return [expr {double($width) / $fingers}]
}

proc cell_width {name nf} {
  global device
  lassign $device($name) type width length
  set w [expr {$nf * ($length + 0.38) + 0.30}]
  if {$type eq "pmos"} { set w [expr {$w + 0.62}] }
  return $w
}

proc members_of {member} { return [string trimright $member ~] }

# Heights of channels and rows, from the top edge down. Rows keep 0.8 um
# between their drains and the first track, and 2.0 um on the tap side.
proc plan {floorplan top} {
  global pitch track_y row_span
  set y [expr {$top - 0.6}]
  foreach element $floorplan {
    set kind [lindex $element 0]
    if {$kind eq "channel"} {
      lassign $element kind name tracks
      set i 0
      foreach track $tracks {
        set here [expr {$y - $i * $pitch}]
        set next [expr {$here - $pitch}]
        if {[string match *~* $track]} {
          lassign [split $track ~] a b
          set track_y($name,$a,left) $here
          set track_y($name,$b,left) $next
          set track_y($name,$b,right) $here
          set track_y($name,$a,right) $next
          incr i 2
        } elseif {[string match */* $track]} {
          lassign [split $track /] a b
          set track_y($name,$a,left) $here
          set track_y($name,$b,right) $here
          incr i
        } else {
          set track_y($name,$track,whole) $here
          incr i
        }
      }
      set y [expr {$y - ($i - 1) * $pitch}]
    } else {
      lassign $element kind name side shift placement members
      set tall 0
      foreach member $members { set tall [expr {max($tall, [finger_of [members_of $member]] + 0.74)}] }
      set row_top [expr {$y - ($side eq "up" ? 2.0 : 0.8)}]
      set row_bottom [expr {$row_top - $tall}]
      set row_span($name) [list $row_bottom $row_top]
      set y [expr {$row_bottom - ($side eq "down" ? 2.0 : 0.8)}]
    }
  }
  return [expr {$y - 0.6}]
}

set core_height [expr {-[plan $core 0]}]
set digital_height [expr {-[plan $digital 0]}]
set cell_top [q $core_height]
plan $core $cell_top
set digital_top [q [expr {$track_y(c5,outn,left) + 1.6 + $digital_height}]]
plan $digital $digital_top

# Riser and tap rectangles on Metal3, for the spacing check below.
set metal3 {}
proc riser {net x0 y0 x1 y1} {
  global metal3
  rect metal3 $x0 $y0 $x1 $y1
  lappend metal3 [list $net [q [expr {min($x0, $x1)}]] [q [expr {min($y0, $y1)}]] [q [expr {max($x0, $x1)}]] [q [expr {max($y0, $y1)}]]]
}

# The piece of a net's track in a channel that serves x: the whole track, or
# the half on that side of the axis.
proc piece {channel net x} {
  global track_y axis
  set side [expr {$x < $axis ? "left" : "right"}]
  foreach key [list $channel,$net,whole $channel,$net,$side] {
    if {[info exists track_y($key)]} { return $key }
  }
  error "channel $channel has no track for $net at x $x"
}

# Riser from (x, y) to the track of net in a channel, via3 at the track.
proc reach_track {channel net x y} {
  global track_y reach
  set key [piece $channel $net $x]
  set yt $track_y($key)
  set end [expr {$yt > $y ? $yt + 0.25 : $yt - 0.25}]
  riser $net [expr {$x - 0.15}] $y [expr {$x + 0.15}] $end

  # A riser close beside another of its net shares that one's via.
  foreach other [expr {[info exists reach($key)] ? $reach($key) : {}}] {
    if {abs($other - $x) < 0.55} {
      rect metal3 [expr {min($x, $other) - 0.15}] [expr {$yt - 0.15}] [expr {max($x, $other) + 0.15}] [expr {$yt + 0.15}]
      return
    }
  }
  rect via3 [expr {$x - 0.15}] [expr {$yt - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
  lappend reach($key) $x
}

# ROWS
foreach element [concat $core $digital] {
  if {[lindex $element 0] ne "row"} continue
  foreach member [lindex $element 5] { incr parts([members_of $member]) }
}

proc mos_row {name side shift placement members above below} {
  global device parts drawn row_span axis gap column digital_x0

  lassign $row_span($name) row_bottom row_top
  set tall [expr {$row_top - $row_bottom}]
  if {$side eq "up"} {
    set gate_channel $above
    set drain_channel $below
  } else {
    set gate_channel $below
    set drain_channel $above
  }

  # Left edges
  set edges {}
  if {$placement ne "columns"} {
    set count [llength $members]
    set spacing {}
    for {set i 1} {$i < $count} {incr i} {
      lappend spacing [expr {$placement eq "split" && $i == $count / 2 ? 1.6 : $gap}]
    }
    set total [tcl::mathop::+ 0 {*}$spacing]
    foreach member $members {
      set m [members_of $member]
      lassign $device($m) type width length fingers
      set total [expr {$total + [cell_width $m [share $fingers $parts($m) $drawn($m)]]}]
      incr drawn($m)
    }
    foreach member $members { incr drawn([members_of $member]) -1 }
    set x [expr {$axis - $total / 2.0}]
    foreach member $members space [concat $spacing 0] {
      set m [members_of $member]
      lassign $device($m) type width length fingers
      lappend edges $x
      set x [expr {$x + [cell_width $m [share $fingers $parts($m) $drawn($m)]] + $space}]
      incr drawn($m)
    }
    foreach member $members { incr drawn([members_of $member]) -1 }
  } else {
    set i 0
    foreach member $members {
      set m [members_of $member]
      lassign $device($m) type width length fingers
      lappend edges [expr {$digital_x0 + ($i + 0.5) * $column - [cell_width $m $fingers] / 2.0}]
      incr i
    }
  }

  # Devices, drain and source risers, gate risers
  set gx0 1e9
  set gx1 -1e9
  foreach member $members x $edges {
    set m [members_of $member]
    set flipped [string match *~ $member]
    lassign $device($m) type width length fingers drain gate source bulk
    set nf [share $fingers $parts($m) $drawn($m)]
    set finger [expr {double($width) / $fingers}]
    set y [expr {$row_bottom + ($tall - $finger - 0.74) / 2.0}]
    # Under 0.6 um the generator's drain strips come within 0.165 um of the
    # gate bars on Metal2, so those devices get their own via and pad.
    set narrow [expr {$finger < 0.6}]
    set cover [expr {$narrow ? 0 : 90}]
    set bbox [place sg13_lv_$type $m.$drawn($m) $x $y w $finger l $length nf $nf \
      topc 1 botc 1 conn_gates 1 viasrc $cover viadrn $cover]
    incr drawn($m)
    lassign $bbox bx0 by0 bx1 by1
    if {abs($bx1 - $bx0 - [cell_width $m $nf]) > 0.006 || abs($by1 - $by0 - $finger - 0.74) > 0.006} {
      error "$m: generator cell is $bbox"
    }
    set gx0 [expr {min($gx0, $bx0)}]
    set gx1 [expr {max($gx1, $bx1)}]
    set cx [expr {($bx0 + $bx1) / 2.0}]
    set cy [expr {($by0 + $by1) / 2.0}]
    set step [expr {$length + 0.38}]
    set lift [expr {max(0.0, $finger / 2.0 - 0.47)}]
    set ys [expr {$side eq "down" ? $cy + $lift : $cy - $lift}]

    # Metal2 areas: both gate bars grow outward by 0.1 um, and short drain
    # strips widen outward, to the 0.144 um2 minimum.
    set half [expr {$nf * $step / 2.0}]
    set edge [expr {$finger / 2.0 + 0.32}]
    rect metal2 [expr {$cx - $half}] [expr {$cy + $edge}] [expr {$cx + $half}] [expr {$cy + $edge + 0.1}]
    rect metal2 [expr {$cx - $half}] [expr {$cy - $edge - 0.1}] [expr {$cx + $half}] [expr {$cy - $edge}]
    for {set k 0} {$k <= $nf} {incr k} {
      set sx [expr {$cx + ($k - $nf / 2.0) * $step}]
      set net [expr {($k % 2 == 0) != $flipped ? $source : $drain}]
      set out [expr {$sx < $cx ? -1 : 1}]
      if {$narrow} {
        rect via1 [expr {$sx - 0.1}] [expr {$cy - 0.1}] [expr {$sx + 0.1}] [expr {$cy + 0.1}]
        rect metal2 [expr {$sx - $out * 0.15}] [expr {$cy - 0.11}] [expr {$sx + $out * 0.505}] [expr {$cy + 0.11}]
      } elseif {$finger < 1.5 && ($k == 0 || $k == $nf)} {
        rect metal2 [expr {$sx + $out * 0.16}] [expr {$cy - 0.3}] [expr {$sx + $out * 0.1}] [expr {$cy + 0.3}]
      }
      rect via2 [expr {$sx - 0.1}] [expr {$ys - 0.1}] [expr {$sx + 0.1}] [expr {$ys + 0.1}]
      set start [expr {$side eq "down" ? $ys - 0.15 : $ys + 0.15}]
      reach_track $drain_channel $net $sx $start
    }

    # Gate via on the bar facing the gate channel, moved off centre by the
    # row's offset so that the two pair rows never rise at the same x.
    set sign [expr {$cx < $axis - 0.01 ? -1 : ($cx > $axis + 0.01 ? 1 : 0)}]
    set gxv [expr {$cx + $shift * $sign}]
    if {$side eq "down"} {
      set bar [expr {$by0 + 0.15}]
      set start [expr {$bar + 0.1}]
    } else {
      set bar [expr {$by1 - 0.15}]
      set start [expr {$bar - 0.1}]
    }
    rect via2 [expr {$gxv - 0.15}] [expr {$bar - 0.1}] [expr {$gxv + 0.15}] [expr {$bar + 0.1}]
    reach_track $gate_channel $gate $gxv $start
  }

  # Well and tap, tied at both ends for symmetry.
  if {$side eq "down"} {
    set y_tap [expr {$row_bottom - 1.2}]
  } else {
    set y_tap [expr {$row_top + 0.9}]
  }
  if {$type eq "pmos"} {
    if {$side eq "down"} {
      rect nwell $gx0 [expr {$y_tap - 0.45}] $gx1 $row_top
    } else {
      rect nwell $gx0 $row_bottom $gx1 [expr {$y_tap + 0.75}]
    }
    tap n [expr {$gx0 + 0.8}] [expr {$gx1 - 0.8}] $y_tap
  } else {
    tap p [expr {$gx0 + 0.8}] [expr {$gx1 - 0.8}] $y_tap
  }
  rect metal1 [expr {$gx1 - 0.85}] $y_tap [expr {$gx1 + 0.5}] [expr {$y_tap + 0.3}]
  foreach sx [list [expr {$gx0 - 0.3}] [expr {$gx1 + 0.3}]] {
    set yc [expr {$y_tap + 0.15}]
    stack $sx $yc 1 3
    reach_track $gate_channel $bulk $sx [expr {$side eq "down" ? $yc + 0.15 : $yc - 0.15}]
  }
}

foreach floorplan [list $core $digital] {
  set count [llength $floorplan]
  for {set i 0} {$i < $count} {incr i} {
    set element [lindex $floorplan $i]
    if {[lindex $element 0] ne "row"} continue
    lassign $element kind name side shift placement members
    mos_row $name $side $shift $placement $members \
      [lindex $floorplan [expr {$i - 1}] 1] [lindex $floorplan [expr {$i + 1}] 1]
  }
}
foreach name [array names device] {
  if {$drawn($name) != $parts($name)} { error "$name drawn $drawn($name) of $parts($name) times" }
}
set cell_bottom [expr {$track_y(c5,setb,whole) - 0.6}]

# SPINES AND TRACKS
foreach spine $spine_list {
  lassign $spine net x channels edge
  set ys {}
  foreach channel $channels {
    set key [piece $channel $net $x]
    set yt $track_y($key)
    rect via4 [expr {$x - 0.2}] [expr {$yt - 0.15}] [expr {$x + 0.2}] [expr {$yt + 0.15}]
    lappend reach($key) $x
    lappend ys $yt
  }
  set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
  set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
  if {$edge eq "top"} { set y1 $cell_top }
  if {$edge eq "bottom"} { set y0 $cell_bottom }
  rect metal5 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
  if {$edge eq "top"} { pin $net metal5 [expr {$x - 0.2}] [expr {$y1 - 1.0}] [expr {$x + 0.2}] $y1 }
  if {$edge eq "bottom"} { pin $net metal5 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] [expr {$y0 + 1.0}] }
}

# A track runs over its reaches and spines; the two halves of a shared
# track must stay apart.
proc span {key} {
  global reach
  if {![info exists reach($key)]} { error "no reach on $key" }
  set x0 [expr {[tcl::mathfunc::min {*}$reach($key)] - 0.2}]
  set x1 [expr {[tcl::mathfunc::max {*}$reach($key)] + 0.2}]
  if {$x1 - $x0 < 1.0} {
    set middle [expr {($x0 + $x1) / 2.0}]
    set x0 [expr {$middle - 0.5}]
    set x1 [expr {$middle + 0.5}]
  }
  return [list $x0 $x1]
}

proc track {key x0 x1} {
  global track_y
  set yt $track_y($key)
  rect metal4 $x0 [expr {$yt - 0.15}] $x1 [expr {$yt + 0.15}]
}

# A twisted pair swaps tracks at the axis, so that each net sees the same
# neighbours over its length: the first net steps across on Metal4, the
# second passes under it on Metal3.
proc twist {channel a b} {
  global track_y reach axis
  foreach key [list $channel,$a,left $channel,$b,left $channel,$a,right $channel,$b,right] {
    if {![info exists reach($key)]} { error "twisted track $key has no reach" }
    foreach x $reach($key) {
      if {abs($x - $axis) < 1.2} { error "$key reached at $x, too near the twist" }
    }
  }
  set upper $track_y($channel,$a,left)
  set lower $track_y($channel,$b,left)
  track $channel,$a,left [lindex [span $channel,$a,left] 0] [expr {$axis + 0.15}]
  rect metal4 [expr {$axis - 0.15}] [expr {$lower - 0.15}] [expr {$axis + 0.15}] [expr {$upper + 0.15}]
  track $channel,$a,right [expr {$axis - 0.15}] [lindex [span $channel,$a,right] 1]
  track $channel,$b,left [lindex [span $channel,$b,left] 0] [expr {$axis - 0.45}]
  track $channel,$b,right [expr {$axis + 0.45}] [lindex [span $channel,$b,right] 1]
  rect via3 [expr {$axis - 0.75}] [expr {$lower - 0.15}] [expr {$axis - 0.45}] [expr {$lower + 0.15}]
  rect via3 [expr {$axis + 0.45}] [expr {$upper - 0.15}] [expr {$axis + 0.75}] [expr {$upper + 0.15}]
  riser $b [expr {$axis - 0.75}] [expr {$lower - 0.15}] [expr {$axis - 0.45}] [expr {$upper + 0.15}]
  riser $b [expr {$axis - 0.75}] [expr {$upper - 0.15}] [expr {$axis + 0.75}] [expr {$upper + 0.15}]
}

foreach element [concat $core $digital] {
  if {[lindex $element 0] ne "channel"} continue
  lassign $element kind channel tracks
  foreach entry $tracks {
    if {[string match *~* $entry]} {
      twist $channel {*}[split $entry ~]
      continue
    }
    set keys {}
    if {[string match */* $entry]} {
      lassign [split $entry /] a b
      set keys [list $channel,$a,left $channel,$b,right]
    } else {
      set keys [list $channel,$entry,whole]
    }
    set spans {}
    foreach key $keys {
      if {![info exists reach($key)] || [llength $reach($key)] < 2} {
        error "track $key joins fewer than two points"
      }
      lassign [span $key] x0 x1
      track $key $x0 $x1
      lappend spans [list $x0 $x1]
    }
    if {[llength $spans] == 2} {
      lassign $spans left right
      if {[lindex $right 0] - [lindex $left 1] < 0.3} { error "shared track $entry in $channel overlaps" }
    }
  }
}

# METAL3 SPACING
# Risers of two rows meet in a channel; any two pieces must touch on one net
# or keep 0.21 um apart.
set count [llength $metal3]
for {set i 0} {$i < $count} {incr i} {
  lassign [lindex $metal3 $i] net_a ax0 ay0 ax1 ay1
  for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
    lassign [lindex $metal3 $j] net_b bx0 by0 bx1 by1
    set dx [expr {max(0.0, max($bx0 - $ax1, $ax0 - $bx1))}]
    set dy [expr {max(0.0, max($by0 - $ay1, $ay0 - $by1))}]
    set distance [expr {hypot($dx, $dy)}]
    if {$distance == 0 && $net_a ne $net_b} { error "metal3 short $net_a/$net_b at $ax0 $ay0" }
    if {$distance > 0 && $distance < 0.209} {
      # Two risers of one net side by side are joined across the gap.
      if {$net_a ne $net_b || $dy > 0} { error "metal3 $net_a/$net_b only $distance apart at $ax0 $ay0" }
      rect metal3 [expr {min($ax1, $bx1)}] [expr {max($ay0, $by0)}] [expr {max($ax0, $bx0)}] [expr {min($ay1, $by1)}]
    }
  }
}

# Inner nets named in the extracted netlist.
foreach net {tail dinp dinn outp outn clkb} {
  foreach spine $spine_list {
    lassign $spine name x channels
    if {$name ne $net} continue
    set yt $track_y([piece [lindex $channels 0] $net $x])
    tag $net metal5 [expr {$x - 0.2}] [expr {$yt - 0.3}] [expr {$x + 0.2}] [expr {$yt + 0.3}]
    break
  }
}

# OUTPUT
select top cell
gds write comparator.magic.gds
quit -noprompt
