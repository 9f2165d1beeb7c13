tuning loop with comparator and sar_logic against a bench ramp
.param vdd=1.2
.param vref_level=0.35
.param iramp0=8.19u
.param ilsb=0.19u

.include $ROOT/spice/sar_logic.spice

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vss vss 0 0
vref vref_source vss {vref_level}
rvref vref_source vref 1k
* Decouple vref as heavily as the ramp node, because the pair's kickback at the strobe edge
* otherwise moves vref against the ramp by more than 10 mV.
xcvref vref vss cap_cmim w=73e-6 l=73e-6 m=1

* CLOCK AND RESET
* The clock is offset by a quarter period so that rst_n rises between two edges.
vclk clk_source vss pulse(0 {vdd} 15.625n 1n 1n 30.25n 62.5n)
rclk clk_source clk 50
vrst rst_source vss pwl(0 0 1u 0 1.001u {vdd})
rrst rst_source rst_n 50

* LOGIC AND COMPARATOR
xlogic clk rst_n cmp code0 code1 code2 code3 code4 strobe ramp_rst plate_rst hold tune_en done vdd vss sar_logic
xcmp ramp vref strobe cmp vdd vss comparator

* CODE LOADS
* Switch gates of the eight filter banks and the replica, one device a line, and the route.
xgate0 vss code0 vss vss sg13_lv_nmos w=32.5u l=1u ng=4 m=1
xgate1 vss code1 vss vss sg13_lv_nmos w=65u l=1u ng=8 m=1
xgate2 vss code2 vss vss sg13_lv_nmos w=130u l=1u ng=16 m=1
xgate3 vss code3 vss vss sg13_lv_nmos w=260u l=1u ng=32 m=1
xgate4 vss code4 vss vss sg13_lv_nmos w=520u l=1u ng=64 m=1
cw_code0 code0 vss 100f
cw_code1 code1 vss 100f
cw_code2 code2 vss 100f
cw_code3 code3 vss 100f
cw_code4 code4 vss 100f

* CONTROL LOADS
* Estimated gate loads of the replica's plate switches and the ramp's steering pair.
xgate_plate vss plate_rst vss vss sg13_lv_nmos w=16u l=1u ng=4 m=1
xgate_hold vdd hold vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 m=1
cw_plate_rst plate_rst vss 40f
cw_hold hold vss 40f
cw_ramp_rst ramp_rst vss 40f

* BENCH RAMP
* The charging current falls by ilsb per code step, so at the end of the window the ramp
* stands at vref between codes 13 and 14 at typ and the search has a known answer. The
* current flows only while hold is low, and the node then holds its voltage until the
* next reset.
bramp vdd ramp i = v(tune_en) / {vdd} * (1 - v(hold) / {vdd}) * ({iramp0} - {ilsb} * (v(code0) + 2 * v(code1)
+ + 4 * v(code2) + 8 * v(code3) + 16 * v(code4)) / {vdd})
xcramp ramp vss cap_cmim w=73e-6 l=73e-6 m=1
xreset ramp ramp_rst vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1

* OFFSET COMPARATOR
* A second comparator on the free-running clock sees a slow ramp across vref.
xclock clock_buffered clk vdd vss sg13g2_buf_2
voffset offset_source vss pwl(0 {vref_level - 6m} 10.2u {vref_level + 6m})
roffset offset_source offset_inp 1k
voffref offset_ref_source vss {vref_level}
roffref offset_ref_source offset_inn 1k
xoffset offset_inp offset_inn clock_buffered offset_out vdd vss comparator

* OVERDRIVE COMPARATOR
* The input steps between -2 mV and +2 mV during the reset phase, so the output toggles every clock.
vstep step_source vss pulse({vref_level - 2m} {vref_level + 2m} 58n 1n 1n 61.5n 125n)
rstep step_source step_inp 1k
vstepref step_ref_source vss {vref_level}
rstepref step_ref_source step_inn 1k
xstep step_inp step_inn clock_buffered step_out vdd vss comparator


* SOLVER
* KLU: about 40 times faster than the sparse solver on extracted cells, same results.
.options klu
.control
set num_threads=1
option method=gear reltol=1e-4
save v(ramp) v(vref) v(ramp_rst) v(plate_rst) v(hold) v(strobe) v(cmp) v(done) v(tune_en) v(code0) v(code1)
+ v(code2) v(code3) v(code4) v(clock_buffered) v(offset_out) v(offset_source) v(offset_ref_source) v(step_out) v(vdd)
tran 0.2n 10.2u

let last = length(time) - 1
let half = v(vdd)[last] / 2
let code = (v(code0)[last] gt half) + 2 * (v(code1)[last] gt half) + 4 * (v(code2)[last] gt half)
+ + 8 * (v(code3)[last] gt half) + 16 * (v(code4)[last] gt half)
let done_flag = v(done)[last] gt half

* DECISIONS
* Every step is checked against the ramp and vref at the strobe edge, before the pair kicks back.
* hold first rises in the wait, so a step's rise is the one after its number.
let decision_errors = 0
let worst_margin_mv = 1000
let worst_droop_mv = 0
let weight = 16
foreach edge 1 2 3 4 5
  meas tran strobe_time when v(strobe)=$&half rise=$edge
  meas tran ramp_seen find v(ramp) at=strobe_time
  let hold_edge = $edge + 1
  meas tran hold_time when v(hold)=$&half rise=$&hold_edge
  let held_at = hold_time + 2n
  meas tran ramp_held find v(ramp) at=$&held_at
  let droop_mv = abs(ramp_seen - ramp_held) * 1000
  if droop_mv gt worst_droop_mv
    let worst_droop_mv = droop_mv
  end
  meas tran vref_seen find v(vref) at=strobe_time
  let margin_mv = (ramp_seen - vref_seen) * 1000
  let kept = floor(code / weight) - 2 * floor(code / (2 * weight))
  let decision_errors = decision_errors + ((margin_mv gt 0) ne kept)
  if abs(margin_mv) lt worst_margin_mv
    let worst_margin_mv = abs(margin_mv)
  end
  let weight = weight / 2
end

* COMPARATOR ALONE
meas tran offset_flip when v(offset_out)=$&half rise=last
* Read the sources, not the pins, because the kickback spike is still on the pins at the flip.
meas tran offset_plus find v(offset_source) at=offset_flip
meas tran offset_minus find v(offset_ref_source) at=offset_flip
meas tran delay_rise trig v(clock_buffered) val=$&half rise=40 targ v(step_out) val=$&half rise=1 td=2.45u
meas tran delay_fall trig v(clock_buffered) val=$&half rise=41 targ v(step_out) val=$&half fall=1 td=2.51u
let cmp_offset_mv = (offset_plus - offset_minus) * 1000
let cmp_delay_ns = 1e9 * delay_rise
if delay_fall > delay_rise
  let cmp_delay_ns = 1e9 * delay_fall
end

echo "code = $&code"
echo "done = $&done_flag"
echo "decision_errors = $&decision_errors"
echo "worst_margin_mv = $&worst_margin_mv"
echo "hold_droop_mv = $&worst_droop_mv"
echo "cmp_offset_mv = $&cmp_offset_mv"
echo "cmp_delay_ns = $&cmp_delay_ns"
.endc
.end
