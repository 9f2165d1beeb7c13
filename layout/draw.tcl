# Drawing procedures shared by the cell scripts, in um.

set layout_dir [file dirname [file normalize [info script]]]

proc q {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
  box values [q $x0] [q $y0] [q $x1] [q $y1]
  paint $layer
}

proc pin {net layer x0 y0 x1 y1} {
  rect $layer $x0 $y0 $x1 $y1
  label $net c $layer
  port make
}

proc tag {net layer x0 y0 x1 y1} {
  rect $layer $x0 $y0 $x1 $y1
  label $net c $layer
}

proc place {cell inst x y args} {
  box values [q $x] [q $y] [q $x] [q $y]
  magic::gencell sg13g2::$cell $inst {*}$args
  select cell $inst
  set bbox [box values]
  select clear
  return $bbox
}

# Tap strips with a metal1 tail on the left for the via stack.
proc tap {kind x0 x1 y} {
  if {$kind eq "p"} { set implant psd; set contact psc } else { set implant nsd; set contact nsc }
  rect $implant [expr {$x0 - 0.07}] [expr {$y - 0.07}] [expr {$x1 + 0.07}] [expr {$y + 0.37}]
  rect $contact $x0 $y $x1 [expr {$y + 0.3}]
  rect metal1 [expr {$x0 - 1.5}] $y [expr {$x1 + 0.05}] [expr {$y + 0.3}]
}

# Via stack between two metals, centred; inner metals get a pad of minimum area.
proc stack {x y from to {h 0.15}} {
  set vias {via1 via2 via3 via4 via5 via6}
  for {set m $from} {$m < $to} {incr m} {
    rect [lindex $vias [expr {$m - 1}]] [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    if {$m > $from} {
      set p [expr {max($h, 0.2)}]
      rect metal$m [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    }
  }
}

# Fingers per segment: a device drawn in several places shares its fingers out.
proc share {fingers parts index} {
  set base [expr {$fingers / $parts}]
  if {$index < $fingers % $parts} { incr base }
  return $base
}
