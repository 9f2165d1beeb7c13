Ramp converter: loop gain, mirror ratio, ramp time and reset switch

* SUPPLY AND REFERENCE
Vsupply vdd 0 {vdd}
Vreference vref_source 0 0.35
Rreference vref_source vref 1k
Xdecouple vref 0 cap_cmim w=50u l=50u m=1

* BIAS SINKS
* A 10 uA bench source is copied by NMOS sinks, as in the bias block, so that a disabled
* block lets its ibias pin fall to vss instead of being forced by an ideal source.
Ireference vdd bench_gate 10u
Xreference bench_gate bench_gate 0 0 sg13_lv_nmos w=16u l=8u ng=1 m=1
Xsink_ramp ibias_ramp bench_gate 0 0 sg13_lv_nmos w=16u l=8u ng=1 m=1
Xsink_closed ibias_closed bench_gate 0 0 sg13_lv_nmos w=16u l=8u ng=1 m=1
Xsink_open ibias_open bench_gate 0 0 sg13_lv_nmos w=16u l=8u ng=1 m=1
Xsink_ratio ibias_ratio bench_gate 0 0 sg13_lv_nmos w=16u l=8u ng=1 m=1
Xsink_switch ibias_switch bench_gate 0 0 sg13_lv_nmos w=16u l=8u ng=1 m=1

* RAMP FROM RESET RELEASE
Vsense vdd vdd_ramp 0
Venable enable_source 0 PULSE(0 {vdd} 0.2u 1n 1n 10u 20u)
Renable enable_source enable 100
Vreset reset_source 0 PULSE({vdd} 0 4.2u 1n 1n 10u 20u)
Rreset reset_source reset 100
Xramp vref ibias_ramp enable reset ramp vdd_ramp 0 ramp
Xload ramp 0 cap_cmim w=73u l=73u m=1 ; 8.0 pF with the fringe term

* LOOP GAIN
* Blackman's formula at the amplifier output, T = Z(open)/Z(closed) - 1, loop opened by 1 F on the amplifier input.
Venable_static enable_static 0 {vdd}
Vreset_static reset_static 0 0
Vhold_closed hold_closed 0 0.35
Vhold_open hold_open 0 0.35
Xclosed vref ibias_closed enable_static reset_static hold_closed vdd 0 ramp
Xopen vref ibias_open enable_static reset_static hold_open vdd 0 ramp
Cbreak xopen.sense 0 1
Iinject_closed vdd xclosed.control dc 0 ac 1
Iinject_open vdd xopen.control dc 0 ac 1

* MIRROR RATIO
* Rref is measured in place, with the block disabled and a bench current forced into it.
Venable_ratio enable_ratio 0 {vdd}
Vhold_ratio hold_ratio 0 0.35
Xratio vref ibias_ratio enable_ratio reset_static hold_ratio vdd 0 ramp
Iforce 0 xratio.sense 0

* RESET SWITCH
Vreset_switch reset_switch 0 {vdd}
Iswitch 0 switch 100u
Xswitch vref ibias_switch 0 reset_switch switch vdd 0 ramp

.control
set num_threads=1

* LOOP GAIN
ac dec 40 1k 1g
let loop = v(xopen.control) / v(xclosed.control) - 1
let loop_mag = abs(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac crossover_hz when loop_mag=1 fall=1
meas ac crossover_phase find loop_phase when loop_mag=1 fall=1
let pm_deg = 180 + crossover_phase
echo "pm_deg = $&pm_deg"

* MIRROR RATIO AND RESET SWITCH
op
let iout = i(vhold_ratio)
let ron = v(switch) / 100e-6
set iout_vref = $&iout
set sense_vref = $&v(xratio.sense)
set rst_ohm = $&ron
alter vhold_ratio dc=0
op
let iout = i(vhold_ratio)
set iout_0v = $&iout
set sense_0v = $&v(xratio.sense)
alter vhold_ratio dc=0.6
op
let iout = i(vhold_ratio)
set iout_0v6 = $&iout
set sense_0v6 = $&v(xratio.sense)
alter venable_ratio dc=0
alter iforce dc=$iout_vref
op
let rref = v(xratio.sense) / $iout_vref
let mirror_ratio_0v = $iout_0v * rref / $sense_0v
let mirror_ratio_vref = $iout_vref * rref / $sense_vref
let mirror_ratio_0v6 = $iout_0v6 * rref / $sense_0v6
let rref_kohm = rref / 1e3
let iref_ua = $sense_vref / rref * 1e6
echo "mirror_ratio_0v = $&mirror_ratio_0v"
echo "mirror_ratio_vref = $&mirror_ratio_vref"
echo "mirror_ratio_0v6 = $&mirror_ratio_0v6"
echo "rref_kohm = $&rref_kohm"
echo "iref_ua = $&iref_ua"
echo "rst_ohm = $rst_ohm"

* RAMP TIME AND SUPPLY CURRENT
save v(vdd) v(ramp) v(reset) i(vsense)
tran 0.5n 5.4u
linearize v(vdd) v(ramp) v(reset) i(vsense)
let half = v(vdd)[0] / 2
let points = length(time)
let step = time[1] - time[0]

* The ramp sits near 0 V in reset and crosses vref once, so a count of the samples
* below each threshold gives the index of the crossing.
let above = v(reset) gt half
let index = mean(above) * points
let release = time[index - 1] + (v(reset)[index - 1] - half) / (v(reset)[index - 1] - v(reset)[index]) * step
let below = v(ramp) lt 0.35
let index = mean(below) * points
let crossing = time[index - 1] + (0.35 - v(ramp)[index - 1]) / (v(ramp)[index] - v(ramp)[index - 1]) * step
let ramp_time_ns = (crossing - release) * 1e9

* idle before enable, running before reset release
let supply = i(vsense)
let idd_off_ua = mean(supply[100,300]) * 1e6
let idd_on_ua = mean(supply[7600,8200]) * 1e6
echo "ramp_time_ns = $&ramp_time_ns"
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_ua = $&idd_off_ua"
.endc

.end
