crashbackups stop
source layout/draw.tcl
drc off
snap internal
file mkdir build/layout
cd build/layout
load bias
units microns

# DEVICE SIZES
# Schematic values (total w in um, l, fingers) and pins as in xschem/bias.sch.
# DN and DP are dummies, off and with every pin on the rail of their well.
set devices {
  M1  nmos 16   8  1 nbias   nbias   vss          vss
  M2  nmos 64   8  4 pbias   nbias   degeneration vss
  M3  pmos 24   4  4 nbias   pbias   vdd          vdd
  M4  pmos 24   4  4 pbias   pbias   vdd          vdd
  M5  pmos  0.5 20 1 startup vss     vdd          vdd
  M6  nmos 16   8  1 startup nbias   vss          vss
  M7  nmos  1   1  1 pbias   startup nbias        vss
  M8  nmos 16   8  1 ib_ota1 nbias   vss          vss
  M9  nmos 16   8  1 ib_ota2 nbias   vss          vss
  M10 nmos 16   8  1 ib_ota3 nbias   vss          vss
  M11 nmos 16   8  1 ib_ota4 nbias   vss          vss
  M12 nmos 16   8  1 ib_ramp nbias   vss          vss
  DN  nmos 16   8  1 vss     vss     vss          vss
  DP  pmos  6   4  1 vdd     vdd     vdd          vdd
}
set dummies {DN DP}

# Rppd, w and l in um, cut into equal series segments as in the integrator.
set resistors {
  R1 1 38 degeneration vss
}
set segment_max 12.0

# SPINES
# Nets that join rows run on vertical Metal5 spines left of the rows, and
# each row reaches them on Metal4 tracks. The outputs sit at the far left,
# away from the two loop nodes.
set spine_nets {ib_ota1 ib_ota2 ib_ota3 ib_ota4 ib_ramp vss startup pbias nbias vdd}
set x 1.0
foreach net $spine_nets {
  set spine($net) $x
  set reach($net) {}
  set x [expr {$x + 1.0}]
}
set column_x0 [expr {$x + 2.0}]
set cell_top 95.0

# ROWS
# From the top: the PMOS mirror as M3 M4 M4 M3, two fingers a segment so
# that each drain is shared, and the start-up branch apart from the core.
# M1 sits in the middle of M2's four fingers, and R1 closes the row, one
# dummy away from M2, so the degeneration track stays short. The five sinks
# sit right under the core, in M1's size and orientation.
set floorplan {
  mirror  {DP M3 M4 M4 M3 DP}              {vdd nbias pbias}
  startup {M5 M6 M7}                       {vdd startup vss pbias nbias}
  core    {DN M2 M2 M1 M2 M2 DN R1}        {vss degeneration pbias nbias}
  sinks   {DN M8 M9 M10 M11 M12 DN}        {vss ib_ota1 ib_ota2 ib_ota3 ib_ota4 ib_ramp}
}

source $layout_dir/rows.tcl

# SPINES AND PORTS
# Every spine rises to the top edge, where the ports sit.
foreach net $spine_nets {
  if {[llength $reach($net)] == 0} { error "net $net reaches no spine" }
  set sx $spine($net)
  set y0 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}]
  rect metal5 [expr {$sx - 0.2}] $y0 [expr {$sx + 0.2}] $cell_top
}
foreach net {vdd vss ib_ota1 ib_ota2 ib_ota3 ib_ota4 ib_ramp} {
  set sx $spine($net)
  pin $net metal5 [expr {$sx - 0.2}] [expr {$cell_top - 1.0}] [expr {$sx + 0.2}] $cell_top
}

# Loop nodes that the benches set nodesets on.
foreach net {nbias pbias} {
  set sx $spine($net)
  set y0 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}]
  tag $net metal5 [expr {$sx - 0.2}] $y0 [expr {$sx + 0.2}] [expr {$y0 + 0.6}]
}

# OUTPUT
select top cell
gds write bias.magic.gds
quit -noprompt
