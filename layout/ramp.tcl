crashbackups stop
source layout/draw.tcl
drc off
snap internal
file mkdir build/layout
cd build/layout
load ramp
units microns

# DEVICE SIZES
# Schematic values (total w in um, l, fingers) and pins as in xschem/ramp.sch.
# Names from D on are dummies, off and with every pin on the rail of their well.
set devices {
  M1  pmos  1    0.13 1 disable      en           vdd          vdd
  M2  nmos  0.5  0.13 1 disable      en           vss          vss
  M3  pmos  8    0.13 1 diode_supply disable      vdd          vdd
  M4  pmos  0.5  0.13 1 control      en           vdd          vdd
  M5  pmos 16    2    2 ibias        ibias        diode_supply vdd
  M6  pmos  8    2    1 tail         ibias        diode_supply vdd
  M7  pmos 16    2    2 ref_branch   vref         tail         vdd
  M8  pmos 16    2    2 sense_branch sense        tail         vdd
  M9  nmos  1    8    1 ref_branch   ref_branch   vss          vss
  M10 nmos  1    8    1 sense_branch sense_branch vss          vss
  M11 nmos  1    8    1 mirror       ref_branch   vss          vss
  M12 nmos  1    8    1 control      sense_branch vss          vss
  M13 pmos  8    4    1 mirror       mirror       vdd          vdd
  M14 pmos  8    4    1 control      mirror       vdd          vdd
  M15 nmos  1    8    1 cascode_bias sense_branch vss          vss
  M16 pmos  2    4    1 cascode_bias cascode_bias vdd          vdd
  M17 pmos 24    6    2 ref_cascode  control      vdd          vdd
  M18 pmos 16    1    2 sense        cascode_bias ref_cascode  vdd
  M19 pmos 24    6    2 out_cascode  control      vdd          vdd
  M20 pmos 16    1    2 steer        cascode_bias out_cascode  vdd
  M21 nmos  8    0.13 2 ramp         rst          vss          vss
  M22 pmos  1    0.13 1 integrate    hold         vdd          vdd
  M23 nmos  0.5  0.13 1 integrate    hold         vss          vss
  M24 pmos  1    0.13 1 dump         integrate    vdd          vdd
  M25 nmos  0.5  0.13 1 dump         integrate    vss          vss
  M26 nmos  0.5  0.13 1 steer        dump         vss          vss
  M27 nmos  1    0.5  1 steer        integrate    ramp         vss
  M28 nmos  0.5  0.5  1 ramp         absorb       ramp         vss
  M29 pmos  1    0.13 1 absorb_pullup integrate_copy vdd        vdd
  M30 pmos  1    0.13 1 absorb       rst          absorb_pullup vdd
  M31 nmos  0.5  0.13 1 absorb       integrate_copy vss         vss
  M32 nmos  0.5  0.13 1 absorb       rst          vss          vss
  M33 pmos  1    0.13 1 integrate_copy hold       vdd          vdd
  M34 nmos  0.5  0.13 1 integrate_copy hold       vss          vss
  DM  pmos 12    6    1 vdd          vdd          vdd          vdd
  DC  pmos  8    1    1 vdd          vdd          vdd          vdd
  DA  pmos  8    2    1 vdd          vdd          vdd          vdd
  DL  nmos  1    8    1 vss          vss          vss          vss
}
set dummies {DM DC DA DL}

# Rppd, w and l in um: the unit segment of the zero in series with XC1, and
# the reference RC's unit segments with its shorter one.
set resistors {
  R5 1 12   lead  control
  R1 1 12   vref  net1
  R2 1 12   net1  net2
  R3 1 12   net2  net3
  R4 1 9.35 net3  cref
}
set segment_max 12.0

# XC1 side in um.
set control_side 75

# SPINES
# Nets that join rows run on vertical Metal5 spines between the capacitor
# and the rows, and each row reaches them on Metal4 tracks. vdd and lead sit
# next to the capacitor, which joins them on Metal5 and TopMetal1, two
# pitches apart for the TopVia1 pad. cref sits beside vref, at the far end of
# the same resistors. The reset and hold inputs sit at the far side, away
# from the ramp.
set spine_nets {vdd lead control vss sense vref cref tail ibias ref_branch sense_branch mirror
  cascode_bias ref_cascode out_cascode ramp disable en rst hold}
set port_nets {vref ibias en rst hold ramp sense cref vdd vss}
set cap_x0 1.0
set cell_top 127.0
set x [expr {$cap_x0 + $control_side + 1.2 + 1.8}]
foreach net $spine_nets {
  set spine($net) $x
  set reach($net) {}
  set x [expr {$x + ($net in {vdd lead} ? 2.0 : 1.0)}]
}
set column_x0 [expr {$x + 2.0}]

# ROWS
# From the top: the output mirror M17 M19 M19 M17 under control, its
# cascodes in the same order with the hold inverters, the hold switches,
# the dummy M28 and the reset switch beside M20, so that the steered node
# and the switch gates stay short, and the gate logic of M28 at the row's
# end, then the amplifier pair, the bias and enable devices with the
# amplifier's PMOS mirror, the NMOS loads, and the resistors of the zero
# and the reference RC at the bottom.
# The ramp takes the cascode row's lowest track, under vss. Beside the steer
# track it picked up 4 fF, which carried the 0.45 V fall of steer onto the
# held ramp when M26 closed.
set floorplan {
  mirror  {DM M17 M19 M19 M17 DM}                      {vdd ref_cascode out_cascode}
  cascode {DC M18 M20 M20 M18 DC M22 M24 M23 M25 M26 M27 M28 M21 M34 M31 M32 M33 M29 M30}
          {ref_cascode sense out_cascode steer vdd integrate dump integrate_copy absorb_pullup absorb vss ramp}
  pair    {DA M7 M8 M8 M7 DA}                          {tail ref_branch sense_branch}
  bias    {M4 M1 M3 M5 M6 M5 M16 M13 M14}              {control vdd disable diode_supply}
  loads   {DL M9 M10 M11 M12 M15 DL M2}                {ref_branch sense_branch mirror control}
  rc      {R5 R1 R2 R3 R4}                             {control lead vref cref}
}

source $layout_dir/rows.tcl

# HOLD LINES
# The inverter and NOR outputs join the switch gates within the cascode row.
set integrate_box [jumper integrate]
jumper dump
jumper integrate_copy
jumper absorb

# XC1
# Beside its two spines, top edge level with the mirror row. The bottom plate
# joins vdd on Metal5, and the top plate crosses the vdd spine on TopMetal1
# to a TopVia1 on the lead spine.
set cap_y0 [expr {$cell_top - 1.0 - $control_side - 1.2}]
lassign [place cap_cmim XC1 $cap_x0 $cap_y0 w $control_side l $control_side \
  wmax $control_side lmax $control_side] bx0 by0 bx1 by1
set bridge_y [expr {$by0 + 2.0}]
rect metal5 [expr {$bx1 - 1.0}] $bridge_y [expr {$spine(vdd) + 0.2}] [expr {$bridge_y + 3.0}]
lappend reach(vdd) [expr {$bridge_y + 0.3}]
set strap_y [expr {$by1 - 4.0}]
set cx $spine(lead)
rect metal6 [expr {$bx1 - 3.0}] [expr {$strap_y - 1.0}] [expr {$cx + 1.0}] [expr {$strap_y + 1.0}]
rect metal5 [expr {$cx - 0.6}] [expr {$strap_y - 0.6}] [expr {$cx + 0.6}] [expr {$strap_y + 0.6}]
rect via5 [expr {$cx - 0.5}] [expr {$strap_y - 0.5}] [expr {$cx + 0.5}] [expr {$strap_y + 0.5}]
lappend reach(lead) [expr {$strap_y - 0.3}]

# SPINES AND PORTS
# Port spines rise to the top edge, where the ports sit; the others span
# only the rows they join.
foreach net $spine_nets {
  if {[llength $reach($net)] == 0} { error "net $net reaches no spine" }
  set sx $spine($net)
  set y0 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}]
  if {$net in $port_nets} {
    set y1 $cell_top
  } else {
    set y1 [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.3}]
  }
  rect metal5 [expr {$sx - 0.2}] $y0 [expr {$sx + 0.2}] $y1
}
foreach net $port_nets {
  set sx $spine($net)
  pin $net metal5 [expr {$sx - 0.2}] [expr {$cell_top - 1.0}] [expr {$sx + 0.2}] $cell_top
}

# Nodes that the ramp bench drives or probes.
set sx $spine(control)
set y0 [expr {[tcl::mathfunc::min {*}$reach(control)] - 0.3}]
tag control metal5 [expr {$sx - 0.2}] $y0 [expr {$sx + 0.2}] [expr {$y0 + 0.6}]
lassign $integrate_box x0 y0 x1 y1
tag integrate metal5 $x0 $y0 $x1 [expr {$y0 + 0.6}]

# OUTPUT
select top cell
gds write ramp.magic.gds
quit -noprompt
