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
  M20 pmos 16    1    2 ramp         cascode_bias out_cascode  vdd
  M21 nmos  8    0.13 2 ramp         rst          vss          vss
  DM  pmos 12    6    1 vdd          vdd          vdd          vdd
  DC  pmos  8    1    1 vdd          vdd          vdd          vdd
  DA  pmos  8    2    1 vdd          vdd          vdd          vdd
  DL  nmos  1    8    1 vss          vss          vss          vss
}
set dummies {DM DC DA DL}

# Rppd, w and l in um, cut into equal series segments as in the integrator.
set resistors {
  R1 1 213.5 sense vss
}
set segment_max 12.0

# XC1 side in um.
set control_side 75

# SPINES
# Nets that join rows run on vertical Metal5 spines between XC1 and the rows,
# and each row reaches them on Metal4 tracks. vdd and control sit next to
# XC1, which joins them directly on Metal5 and TopMetal1. vss runs between
# control and the sense node, and the reset and enable lines sit at the far
# side.
set spine_nets {vdd control vss sense vref tail ibias ref_branch sense_branch mirror
  cascode_bias ref_cascode out_cascode ramp disable en rst}
set cap_x0 1.0
set cell_top 140.0
set x [expr {$cap_x0 + $control_side + 1.2 + 1.8}]
foreach net $spine_nets {
  set spine($net) $x
  set reach($net) {}
  set x [expr {$x + ($net in {vdd control} ? 2.0 : 1.0)}]
}
set column_x0 [expr {$x + 2.0}]

# ROWS
# From the top: the output mirror M17 M19 M19 M17 under control, its
# cascodes in the same order, the amplifier pair, then the bias and enable
# devices with the amplifier's PMOS mirror, the NMOS loads with the reset
# switch, and R1 at the bottom, away from the ramp output.
set floorplan {
  mirror  {DM M17 M19 M19 M17 DM}                      {vdd ref_cascode out_cascode}
  cascode {DC M18 M20 M20 M18 DC}                      {ref_cascode sense out_cascode ramp}
  pair    {DA M7 M8 M8 M7 DA}                          {tail ref_branch sense_branch}
  bias    {M4 M1 M3 M5 M6 M5 M16 M13 M14}              {control vdd disable diode_supply}
  loads   {DL M9 M10 M11 M12 M15 DL M2 M21}            {ref_branch sense_branch mirror control}
  rref    {R1}                                         {sense vss}
}

source $layout_dir/rows.tcl

# XC1
# Beside its two spines, top edge level with the mirror row. The bottom plate
# joins vdd on Metal5, and the top plate crosses the vdd spine on TopMetal1
# to a TopVia1 on the control spine.
set cap_y0 [expr {$cell_top - 1.0 - $control_side - 1.2}]
lassign [place cap_cmim XC1 $cap_x0 $cap_y0 w $control_side l $control_side \
  wmax $control_side lmax $control_side] bx0 by0 bx1 by1
set bridge_y [expr {$by0 + 2.0}]
rect metal5 [expr {$bx1 - 1.0}] $bridge_y [expr {$spine(vdd) + 0.2}] [expr {$bridge_y + 3.0}]
lappend reach(vdd) [expr {$bridge_y + 0.3}]
set strap_y [expr {$by1 - 4.0}]
set cx $spine(control)
rect metal6 [expr {$bx1 - 3.0}] [expr {$strap_y - 1.0}] [expr {$cx + 1.0}] [expr {$strap_y + 1.0}]
rect metal5 [expr {$cx - 0.6}] [expr {$strap_y - 0.6}] [expr {$cx + 0.6}] [expr {$strap_y + 0.6}]
rect via5 [expr {$cx - 0.5}] [expr {$strap_y - 0.5}] [expr {$cx + 0.5}] [expr {$strap_y + 0.5}]
lappend reach(control) [expr {$strap_y - 0.3}]

# SPINES AND PORTS
# Every spine rises to the top edge, where the ports sit.
foreach net $spine_nets {
  if {[llength $reach($net)] == 0} { error "net $net reaches no spine" }
  set sx $spine($net)
  set y0 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}]
  rect metal5 [expr {$sx - 0.2}] $y0 [expr {$sx + 0.2}] $cell_top
}
foreach net {vref ibias en rst ramp vdd vss} {
  set sx $spine($net)
  pin $net metal5 [expr {$sx - 0.2}] [expr {$cell_top - 1.0}] [expr {$sx + 0.2}] $cell_top
}

# Loop nodes where the ramp bench opens and drives the loop.
foreach net {sense control} {
  set sx $spine($net)
  set y0 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}]
  tag $net metal5 [expr {$sx - 0.2}] $y0 [expr {$sx + 0.2}] [expr {$y0 + 0.6}]
}

# OUTPUT
select top cell
gds write ramp.magic.gds
quit -noprompt
