comparator offset from a slow ramp across vref, up and down
.param vref_level=0.35
.param span=8m
.param sweep_us=8

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vref_source reference_source 0 {vref_level}
rreference reference_source inn 1k
xdecouple inn 0 cap_cmim w=73u l=73u m=1

* RAMP INPUT
* The ramp node carries about 8 pF of replica. Driven here through 1 kOhm, its kickback
* settles well inside the 62 ns reset phase.
vramp ramp_source 0 pwl(0 {vref_level - span} 1u {vref_level - span}
+ {1u + sweep_us * 1u} {vref_level + span} {1u + 2 * sweep_us * 1u} {vref_level - span})
rramp ramp_source inp 1k
xramp_load inp 0 cap_cmim w=73u l=73u m=1
cw_ramp inp 0 60f

* STROBE
* 8 MHz, driven by the logic's output buffer. Decisions fall half a ramp step (0.125 mV)
* off vref, so that a zero offset does not land on a decision.
vclock clock_source 0 pulse(0 {vdd} 0.5625u 1n 1n 61.5n 125n)
rclock clock_source clock_in 50
xbuffer strobe clock_in vdd 0 sg13g2_buf_2
cw_strobe strobe 0 40f

* COMPARATOR
xdut inp inn strobe cmp vdd 0 comparator
cw_cmp cmp 0 20f


* SOLVER
* KLU: about 40 times faster than the sparse solver on extracted cells, same results.
.options klu
.control
set num_threads=1
save v(vdd) v(cmp) v(strobe) v(ramp_source) v(reference_source) v(inn)
tran 1n 17.5u

* FLIP POINTS
* The input is read at the sources, because the kickback is still on the pins at the flip.
* Each flip lands up to one decision step (0.25 mV) past the threshold, in opposite
* directions up and down, so their mean is the offset and the step is taken off the hysteresis.
let half = v(vdd)[0] / 2
meas tran flip_up when v(cmp)=$&half rise=1 td=1.5u
meas tran flip_down when v(cmp)=$&half fall=1 td=9.5u
meas tran ramp_up find v(ramp_source) at=flip_up
meas tran ramp_down find v(ramp_source) at=flip_down
meas tran reference_up find v(reference_source) at=flip_up
meas tran reference_down find v(reference_source) at=flip_down

let offset_up_mv = (ramp_up - reference_up) * 1000
let offset_down_mv = (ramp_down - reference_down) * 1000
let offset_mv = (offset_up_mv + offset_down_mv) / 2
let hysteresis_mv = offset_up_mv - offset_down_mv - 0.25

* DECISION DELAY
let edge_search = flip_up - 125n
meas tran delay_rise trig v(strobe) val=$&half rise=1 td=$&edge_search targ v(cmp) val=$&half rise=1 td=$&edge_search
let delay_ns = delay_rise * 1e9

* KICKBACK ON VREF
meas tran kick pp v(inn) from=1.5u to=17u
let kick_mv = kick * 1000

echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "delay_ns = $&delay_ns"
echo "kick_mv = $&kick_mv"
.endc
.end
