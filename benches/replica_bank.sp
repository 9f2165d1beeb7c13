Replica bank: ramp-node capacitance at every code

* CODES
* Ports: top b0 b1 b2 b3 b4 prst vss. The plate reset is low, as while the ramp runs.
Vhigh high 0 {vdd}
Xcode0 top0 0 0 0 0 0 0 0 replica_bank
Xcode1 top1 high 0 0 0 0 0 0 replica_bank
Xcode2 top2 0 high 0 0 0 0 0 replica_bank
Xcode3 top3 high high 0 0 0 0 0 replica_bank
Xcode4 top4 0 0 high 0 0 0 0 replica_bank
Xcode5 top5 high 0 high 0 0 0 0 replica_bank
Xcode6 top6 0 high high 0 0 0 0 replica_bank
Xcode7 top7 high high high 0 0 0 0 replica_bank
Xcode8 top8 0 0 0 high 0 0 0 replica_bank
Xcode9 top9 high 0 0 high 0 0 0 replica_bank
Xcode10 top10 0 high 0 high 0 0 0 replica_bank
Xcode11 top11 high high 0 high 0 0 0 replica_bank
Xcode12 top12 0 0 high high 0 0 0 replica_bank
Xcode13 top13 high 0 high high 0 0 0 replica_bank
Xcode14 top14 0 high high high 0 0 0 replica_bank
Xcode15 top15 high high high high 0 0 0 replica_bank
Xcode16 top16 0 0 0 0 high 0 0 replica_bank
Xcode17 top17 high 0 0 0 high 0 0 replica_bank
Xcode18 top18 0 high 0 0 high 0 0 replica_bank
Xcode19 top19 high high 0 0 high 0 0 replica_bank
Xcode20 top20 0 0 high 0 high 0 0 replica_bank
Xcode21 top21 high 0 high 0 high 0 0 replica_bank
Xcode22 top22 0 high high 0 high 0 0 replica_bank
Xcode23 top23 high high high 0 high 0 0 replica_bank
Xcode24 top24 0 0 0 high high 0 0 replica_bank
Xcode25 top25 high 0 0 high high 0 0 replica_bank
Xcode26 top26 0 high 0 high high 0 0 replica_bank
Xcode27 top27 high high 0 high high 0 0 replica_bank
Xcode28 top28 0 0 high high high 0 0 replica_bank
Xcode29 top29 high 0 high high high 0 0 replica_bank
Xcode30 top30 0 high high high high 0 0 replica_bank
Xcode31 top31 high high high high high 0 0 replica_bank

* BARE UNIT
Xunit unit 0 cap_cmim w=12.86u l=12.86u m=1

* RAMP NODE
* Each top is held at 0.175 V, half of vref, with a 1 V AC drive.
Vtop0 top0 0 dc 0.175 ac 1
Vtop1 top1 0 dc 0.175 ac 1
Vtop2 top2 0 dc 0.175 ac 1
Vtop3 top3 0 dc 0.175 ac 1
Vtop4 top4 0 dc 0.175 ac 1
Vtop5 top5 0 dc 0.175 ac 1
Vtop6 top6 0 dc 0.175 ac 1
Vtop7 top7 0 dc 0.175 ac 1
Vtop8 top8 0 dc 0.175 ac 1
Vtop9 top9 0 dc 0.175 ac 1
Vtop10 top10 0 dc 0.175 ac 1
Vtop11 top11 0 dc 0.175 ac 1
Vtop12 top12 0 dc 0.175 ac 1
Vtop13 top13 0 dc 0.175 ac 1
Vtop14 top14 0 dc 0.175 ac 1
Vtop15 top15 0 dc 0.175 ac 1
Vtop16 top16 0 dc 0.175 ac 1
Vtop17 top17 0 dc 0.175 ac 1
Vtop18 top18 0 dc 0.175 ac 1
Vtop19 top19 0 dc 0.175 ac 1
Vtop20 top20 0 dc 0.175 ac 1
Vtop21 top21 0 dc 0.175 ac 1
Vtop22 top22 0 dc 0.175 ac 1
Vtop23 top23 0 dc 0.175 ac 1
Vtop24 top24 0 dc 0.175 ac 1
Vtop25 top25 0 dc 0.175 ac 1
Vtop26 top26 0 dc 0.175 ac 1
Vtop27 top27 0 dc 0.175 ac 1
Vtop28 top28 0 dc 0.175 ac 1
Vtop29 top29 0 dc 0.175 ac 1
Vtop30 top30 0 dc 0.175 ac 1
Vtop31 top31 0 dc 0.175 ac 1
Vunit unit 0 dc 0.175 ac 1


* SOLVER
* KLU: about 40 times faster than the sparse solver on extracted cells, same results.
.options klu
.control
set num_threads=1
ac lin 1 100k 100k

* The sources' currents flow into the bank through their negative terminals.
let omega = 2 * pi * 100e3
let c0 = -imag(i(vtop0)) / omega
let c1 = -imag(i(vtop1)) / omega
let c2 = -imag(i(vtop2)) / omega
let c3 = -imag(i(vtop3)) / omega
let c4 = -imag(i(vtop4)) / omega
let c5 = -imag(i(vtop5)) / omega
let c6 = -imag(i(vtop6)) / omega
let c7 = -imag(i(vtop7)) / omega
let c8 = -imag(i(vtop8)) / omega
let c9 = -imag(i(vtop9)) / omega
let c10 = -imag(i(vtop10)) / omega
let c11 = -imag(i(vtop11)) / omega
let c12 = -imag(i(vtop12)) / omega
let c13 = -imag(i(vtop13)) / omega
let c14 = -imag(i(vtop14)) / omega
let c15 = -imag(i(vtop15)) / omega
let c16 = -imag(i(vtop16)) / omega
let c17 = -imag(i(vtop17)) / omega
let c18 = -imag(i(vtop18)) / omega
let c19 = -imag(i(vtop19)) / omega
let c20 = -imag(i(vtop20)) / omega
let c21 = -imag(i(vtop21)) / omega
let c22 = -imag(i(vtop22)) / omega
let c23 = -imag(i(vtop23)) / omega
let c24 = -imag(i(vtop24)) / omega
let c25 = -imag(i(vtop25)) / omega
let c26 = -imag(i(vtop26)) / omega
let c27 = -imag(i(vtop27)) / omega
let c28 = -imag(i(vtop28)) / omega
let c29 = -imag(i(vtop29)) / omega
let c30 = -imag(i(vtop30)) / omega
let c31 = -imag(i(vtop31)) / omega
let unit = -imag(i(vunit)) / omega
let lsb = (c31 - c0) / 31

* STEP BETWEEN NEIGHBOURING CODES
let dnl = 0
let dnl = max(dnl, abs((c1 - c0) / lsb - 1))
let dnl = max(dnl, abs((c2 - c1) / lsb - 1))
let dnl = max(dnl, abs((c3 - c2) / lsb - 1))
let dnl = max(dnl, abs((c4 - c3) / lsb - 1))
let dnl = max(dnl, abs((c5 - c4) / lsb - 1))
let dnl = max(dnl, abs((c6 - c5) / lsb - 1))
let dnl = max(dnl, abs((c7 - c6) / lsb - 1))
let dnl = max(dnl, abs((c8 - c7) / lsb - 1))
let dnl = max(dnl, abs((c9 - c8) / lsb - 1))
let dnl = max(dnl, abs((c10 - c9) / lsb - 1))
let dnl = max(dnl, abs((c11 - c10) / lsb - 1))
let dnl = max(dnl, abs((c12 - c11) / lsb - 1))
let dnl = max(dnl, abs((c13 - c12) / lsb - 1))
let dnl = max(dnl, abs((c14 - c13) / lsb - 1))
let dnl = max(dnl, abs((c15 - c14) / lsb - 1))
let dnl = max(dnl, abs((c16 - c15) / lsb - 1))
let dnl = max(dnl, abs((c17 - c16) / lsb - 1))
let dnl = max(dnl, abs((c18 - c17) / lsb - 1))
let dnl = max(dnl, abs((c19 - c18) / lsb - 1))
let dnl = max(dnl, abs((c20 - c19) / lsb - 1))
let dnl = max(dnl, abs((c21 - c20) / lsb - 1))
let dnl = max(dnl, abs((c22 - c21) / lsb - 1))
let dnl = max(dnl, abs((c23 - c22) / lsb - 1))
let dnl = max(dnl, abs((c24 - c23) / lsb - 1))
let dnl = max(dnl, abs((c25 - c24) / lsb - 1))
let dnl = max(dnl, abs((c26 - c25) / lsb - 1))
let dnl = max(dnl, abs((c27 - c26) / lsb - 1))
let dnl = max(dnl, abs((c28 - c27) / lsb - 1))
let dnl = max(dnl, abs((c29 - c28) / lsb - 1))
let dnl = max(dnl, abs((c30 - c29) / lsb - 1))
let dnl = max(dnl, abs((c31 - c30) / lsb - 1))

* FIXED PART IN BARE UNITS
* The ramp node at code c holds c switched units and the fixed part, so what
* is left after c bare units is the fixed part with every non-MIM load.
let fixed_units_0 = c0 / unit
let fixed_units_9 = c9 / unit - 9
let fixed_units_16 = c16 / unit - 16
let fixed_units_24 = c24 / unit - 24
let fixed_units_31 = c31 / unit - 31

let c0_pf = c0 * 1e12
let c31_pf = c31 * 1e12
let unit_ff = unit * 1e15
let lsb_ff = lsb * 1e15
let units_16 = c16 / lsb
let bit4_step_lsb = (c16 - c15) / lsb
let bit3_step_lsb = (c8 - c7) / lsb
echo "c0_pf = $&c0_pf"
echo "c31_pf = $&c31_pf"
echo "unit_ff = $&unit_ff"
echo "lsb_ff = $&lsb_ff"
echo "units_16 = $&units_16"
echo "bit4_step_lsb = $&bit4_step_lsb"
echo "bit3_step_lsb = $&bit3_step_lsb"
echo "dnl_lsb = $&dnl"
echo "fixed_units_0 = $&fixed_units_0"
echo "fixed_units_9 = $&fixed_units_9"
echo "fixed_units_16 = $&fixed_units_16"
echo "fixed_units_24 = $&fixed_units_24"
echo "fixed_units_31 = $&fixed_units_31"
.endc

.end
