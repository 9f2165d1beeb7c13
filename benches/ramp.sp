Ramp converter: loop gain, mirror ratio, integrate and hold, reset switch and reference RC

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

* RREF
* Drawn in the ladder array: 19 unit segments (w = 1 um, l = 12 um) and one of 6.895 um,
* 61.73 kOhm at typical with 260 ohm/sq and 35 ohm a contact head. The wire from the
* array to the sense port is estimated at 100 fF.
.subckt rref_chain top
Xs0 top n1 0 rppd w=1u l=12u m=1 b=0
Xs1 n1 n2 0 rppd w=1u l=12u m=1 b=0
Xs2 n2 n3 0 rppd w=1u l=12u m=1 b=0
Xs3 n3 n4 0 rppd w=1u l=12u m=1 b=0
Xs4 n4 n5 0 rppd w=1u l=12u m=1 b=0
Xs5 n5 n6 0 rppd w=1u l=12u m=1 b=0
Xs6 n6 n7 0 rppd w=1u l=12u m=1 b=0
Xs7 n7 n8 0 rppd w=1u l=12u m=1 b=0
Xs8 n8 n9 0 rppd w=1u l=12u m=1 b=0
Xs9 n9 n10 0 rppd w=1u l=12u m=1 b=0
Xs10 n10 n11 0 rppd w=1u l=12u m=1 b=0
Xs11 n11 n12 0 rppd w=1u l=12u m=1 b=0
Xs12 n12 n13 0 rppd w=1u l=12u m=1 b=0
Xs13 n13 n14 0 rppd w=1u l=12u m=1 b=0
Xs14 n14 n15 0 rppd w=1u l=12u m=1 b=0
Xs15 n15 n16 0 rppd w=1u l=12u m=1 b=0
Xs16 n16 n17 0 rppd w=1u l=12u m=1 b=0
Xs17 n17 n18 0 rppd w=1u l=12u m=1 b=0
Xs18 n18 n19 0 rppd w=1u l=12u m=1 b=0
Xs19 n19 0 0 rppd w=1u l=6.895u m=1 b=0
cw_sense top 0 100f
.ends rref_chain

* INTEGRATE AND HOLD
* One search step from its opening edge at 4.2 us, 4 us after enable: rst falls at edge 3,
* hold falls at edge 4 and rises at edge 12 (62.5 ns clock), and the read is 125 ns later.
Vidd vdd vdd_ramp 0
Venable enable_source 0 PULSE(0 {vdd} 0.2u 1n 1n 10u 20u)
Renable enable_source enable 100
Vreset reset_source 0 PULSE({vdd} 0 4.3875u 1n 1n 10u 20u)
Rreset reset_source reset 100
Vhold hold_source 0 PULSE({vdd} 0 4.45u 1n 1n 499n 20u)
Rhold hold_source hold 100
Xramp vref ibias_ramp enable reset hold ramp sense cref vdd_ramp 0 ramp
Xrref sense rref_chain
Xload ramp 0 cap_cmim w=73u l=73u m=1 ; 8.0 pF with the fringe term

* LOOP GAIN
* Blackman's formula at the amplifier output, T = Z(open)/Z(closed) - 1, loop opened by 1 F on the sense port.
Venable_static enable_static 0 {vdd}
Vreset_static reset_static 0 0
Vhold_low hold_low 0 0
Vout_closed out_closed 0 0.35
Vout_open out_open 0 0.35
Xclosed vref ibias_closed enable_static reset_static hold_low out_closed sense_closed cref_closed vdd 0 ramp
Xrref_closed sense_closed rref_chain
Xopen vref ibias_open enable_static reset_static hold_low out_open sense_open cref_open vdd 0 ramp
Xrref_open sense_open rref_chain
Cbreak sense_open 0 1
Iinject_closed vdd xclosed.control dc 0 ac 1
Iinject_open vdd xopen.control dc 0 ac 1

* MIRROR RATIO, RAMP NODE CAPACITANCE AND REFERENCE RC
* Rref's current is read on a 0 V source at the sense port.
Vout_ratio out_ratio 0 dc 0.35 ac 0
Xratio vref ibias_ratio enable_static reset_static hold_low out_ratio sense_ratio cref_ratio vdd 0 ramp
Vmeter sense_ratio meter 0
Xrref_ratio meter rref_chain
Xtwin_ratio cref_ratio 0 cap_cmim w=73u l=73u m=1 ; 8.0 pF in place of the twin replica bank

* RESET SWITCH
Vreset_switch reset_switch 0 {vdd}
Vhold_switch hold_switch 0 {vdd}
Iswitch 0 switch 100u
Xswitch vref ibias_switch 0 reset_switch hold_switch switch sense_switch cref_switch vdd 0 ramp
Xrref_switch sense_switch rref_chain


* SOLVER
* KLU: about 40 times faster than the sparse solver on extracted cells, same results.
.options klu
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

* RAMP NODE CAPACITANCE
* The cell's own load on the ramp node while it integrates, from its admittance at 1 MHz.
alter @iinject_closed[acmag] = 0
alter @iinject_open[acmag] = 0
alter @vout_ratio[acmag] = 1
ac lin 1 1meg 1meg
let ramp_cap_ff = abs(imag(i(vout_ratio))) / (2 * pi * 1e6) * 1e15
echo "ramp_cap_ff = $&ramp_cap_ff"

* REFERENCE RC
* A single pole from its phase at 1 MHz, where it lags about 30 degrees.
alter @vout_ratio[acmag] = 0
alter @vreference[acmag] = 1
ac lin 1 1meg 1meg
let cref_tau_ns = tan(-cph(v(cref_ratio) / v(vref))) / (2 * pi * 1e6) * 1e9
echo "cref_tau_ns = $&cref_tau_ns"

* MIRROR RATIO AND RESET SWITCH
op
let iout = i(vout_ratio)
let ron = v(switch) / 100e-6
set iout_vref = $&iout
set iref_vref = $&i(vmeter)
set sense_vref = $&v(sense_ratio)
set rst_ohm = $&ron
alter vout_ratio dc=0
op
let iout = i(vout_ratio)
set iout_0v = $&iout
set iref_0v = $&i(vmeter)
alter vout_ratio dc=0.5
op
let iout = i(vout_ratio)
set iout_0v5 = $&iout
set iref_0v5 = $&i(vmeter)
let mirror_ratio_0v = $iout_0v / $iref_0v
let mirror_ratio_vref = $iout_vref / $iref_vref
let mirror_ratio_0v5 = $iout_0v5 / $iref_0v5
let rref_kohm = $sense_vref / $iref_vref / 1e3
let iref_ua = $iref_vref * 1e6
echo "mirror_ratio_0v = $&mirror_ratio_0v"
echo "mirror_ratio_vref = $&mirror_ratio_vref"
echo "mirror_ratio_0v5 = $&mirror_ratio_0v5"
echo "rref_kohm = $&rref_kohm"
echo "iref_ua = $&iref_ua"
echo "rst_ohm = $rst_ohm"

* INTEGRATE AND HOLD
save v(vdd) v(ramp) v(hold) v(cref) v(xramp.integrate) i(vidd)
tran 0.1n 5.2u 0 0.5n
let half = v(vdd)[0] / 2
meas tran hold_fall when v(hold)=$&half fall=1 td=4u
meas tran hold_rise when v(hold)=$&half rise=1 td=4u
meas tran closing when v(xramp.integrate)=$&half rise=1 td=4u
meas tran opening when v(xramp.integrate)=$&half fall=1 td=4u

* The ramp's line after the switch closes, extrapolated back to the closing.
let first = closing + 20n
let second = closing + 100n
meas tran ramp_first find v(ramp) at=$&first
meas tran ramp_second find v(ramp) at=$&second
let start_step_mv = (ramp_first - (ramp_second - ramp_first) / 80n * 20n) * 1e3

* The ramp's line before the switch opens, against the held voltage 2 ns after it.
let early = opening - 20n
let late = opening - 2n
let after = opening + 2n
let read = opening + 127n
meas tran ramp_early find v(ramp) at=$&early
meas tran ramp_late find v(ramp) at=$&late
meas tran ramp_after find v(ramp) at=$&after
meas tran ramp_read find v(ramp) at=$&read
meas tran cref_read find v(cref) at=$&read
let line = ramp_late + (ramp_late - ramp_early) / 18n * 2n
let hold_step_mv = (ramp_after - line) * 1e3
let droop_mv = (ramp_read - ramp_after) * 1e3

* The window over the held ramp against cref: the time the ramp would take to reach vref.
let ramp_time_ns = (hold_rise - hold_fall) * cref_read / ramp_read * 1e9
let ramp_held_v = ramp_read
echo "ramp_held_v = $&ramp_held_v"
echo "ramp_time_ns = $&ramp_time_ns"
echo "start_step_mv = $&start_step_mv"
echo "hold_step_mv = $&hold_step_mv"
echo "droop_mv = $&droop_mv"

* idle before enable, running before the step opens
meas tran idd_off avg i(vidd) from=50n to=150n
meas tran idd_on avg i(vidd) from=3.8u to=4.1u
let idd_off_ua = idd_off * 1e6
let idd_on_ua = idd_on * 1e6
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_ua = $&idd_off_ua"
.endc

.end
