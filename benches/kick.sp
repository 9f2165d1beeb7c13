comparator kickback on the ramp node against a zero-impedance drive, at one replica code
.param code=16
.param release=160
.param cross=500
.param slope=0.7
.param shift=10000
.param shift_ideal=10000

* Times are in ns and slopes in mV/ns, because the search carries them through
* ngspice variables, which keep six digits.

* SUPPLY AND BIAS SINK
vsupply vdd 0 {vdd}
ireference vdd bench_gate 10u
xreference bench_gate bench_gate 0 0 sg13_lv_nmos w=16u l=8u ng=1 m=1
xsink ibias bench_gate 0 0 sg13_lv_nmos w=16u l=8u ng=1 m=1

* REFERENCE
vreference vref_source 0 0.35
rreference vref_source vref 1k
xdecap vref 0 cap_cmim w=73u l=73u m=1

* LOGIC OUTPUTS
* One strobe before the ramp sets the latch as a previous step would. The strobe under
* test rises shift ns after the ramp's own crossing, and stays off while shift is large.
vcode0 code0 0 {vdd * (code - 2 * floor(code / 2))}
vcode1 code1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode2 code2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode3 code3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vcode4 code4 0 {vdd * floor(code / 16)}
venable tune_en 0 {vdd}
vreset reset_in 0 pwl(0 {vdd} {release * 1n} {vdd} {release * 1n + 0.5n} 0)
vstrobe strobe_in 0 pwl(0 0 10n 0 10.5n {vdd} 60n {vdd} 60.5n 0
+ {(release + cross + shift) * 1n} 0 {(release + cross + shift) * 1n + 0.5n} {vdd})
xreset ramp_rst reset_in vdd 0 sg13g2_buf_2
xstrobe strobe strobe_in vdd 0 sg13g2_buf_2

* FRONT END
xramp vref ibias tune_en ramp_rst ramp vdd 0 ramp
xreplica ramp code0 code1 code2 code3 code4 0 replica_bank
xcompare ramp vref strobe cmp vdd 0 comparator

* ESTIMATED WIRE LOADS
cw_ramp ramp 0 60f
cw_strobe strobe 0 40f
cw_cmp cmp 0 20f
cw_rst ramp_rst 0 40f

* ZERO-IMPEDANCE TWIN
* The same comparator sees a straight ramp with the front end's slope and crossing time,
* and a stiff vref, so its kickback moves neither input.
vramp_ideal ramp_ideal 0 pwl(0 {0.35 - 0.06 * slope} {(release + cross - 60) * 1n} {0.35 - 0.06 * slope}
+ {(release + cross + 300) * 1n} {0.35 + 0.3 * slope})
vref_ideal vref_ideal 0 0.35
vstrobe_ideal strobe_ideal_in 0 pwl(0 0 10n 0 10.5n {vdd} 60n {vdd} 60.5n 0
+ {(release + cross + shift_ideal) * 1n} 0 {(release + cross + shift_ideal) * 1n + 0.5n} {vdd})
xstrobe_ideal strobe_ideal strobe_ideal_in vdd 0 sg13g2_buf_2
xcompare_ideal ramp_ideal vref_ideal strobe_ideal cmp_ideal vdd 0 comparator
cw_strobe_ideal strobe_ideal 0 40f
cw_cmp_ideal cmp_ideal 0 20f

.control
set num_threads=1
save v(vdd) v(ramp) v(vref) v(ramp_rst) v(cmp) v(cmp_ideal) v(code0) v(code1) v(code2) v(code3) v(code4)
* In ns, with release equal to its parameter
set release = 160
set span = 40
set read = 125
set step = 1n

* FREE RAMP
* The crossing is taken with the strobe held off. The code is read back from the bus,
* because the search restores it by alterparam.
tran $step 1.6u
let half = v(vdd)[0] / 2
let last = length(time) - 1
let code = (v(code0)[last] gt half) + 2 * (v(code1)[last] gt half) + 4 * (v(code2)[last] gt half)
+ + 8 * (v(code3)[last] gt half) + 16 * (v(code4)[last] gt half)
meas tran reset_fall when v(ramp_rst)=$&half fall=1
meas tran cross_at when v(ramp)=v(vref) rise=1 td=$&reset_fall
let before = cross_at - 5n
let after = cross_at + 5n
meas tran ramp_before find v(ramp) at=$&before
meas tran ramp_after find v(ramp) at=$&after
let cross_ns = (cross_at - $release * 1n) * 1e9
let t_cross_ns = (cross_at - reset_fall) * 1e9
let slope_mv_ns = (ramp_after - ramp_before) * 1e3 / 10
let reference = v(vref)[last]
let stop = cross_at + 20n
let neighbour = code + 1 - 2 * (code eq 31)
set code = $&code
set cross = $&cross_ns
set t_cross = $&t_cross_ns
set slope = $&slope_mv_ns
set cross_time = $&cross_at
set reference = $&reference
set stop = $&stop
set neighbour = $&neighbour

* CODE STEP
* One code toward mid-scale, read as the ramp's move at the crossing time.
alterparam code = $neighbour
reset
tran $step $stop
meas tran ramp_step find v(ramp) at=$cross_time
let lsb_mv = abs(ramp_step - $reference) * 1e3
set lsb = $&lsb_mv
alterparam code = $code
alterparam cross = $cross
alterparam slope = $slope

* THRESHOLD SEARCH
* Both comparators are bisected at once over strobe times within span ns of the crossing.
* The two ends are run first and must decide below and above.
let stop = ($release + $cross + $span + $read + 5) * 1n
set stop = $&stop
let negative = -$span
set kick_low = $&negative
set kick_high = $span
set ideal_low = $&negative
set ideal_high = $span
set pass = 0
repeat 14
  if $pass eq 0
    set kick_try = $kick_low
    set ideal_try = $ideal_low
  else
    if $pass eq 1
      set kick_try = $kick_high
      set ideal_try = $ideal_high
    else
      let middle = ($kick_low + $kick_high) / 2
      set kick_try = $&middle
      let middle = ($ideal_low + $ideal_high) / 2
      set ideal_try = $&middle
    end
  end
  alterparam shift = $kick_try
  alterparam shift_ideal = $ideal_try
  reset
  tran $step $stop
  let half = v(vdd)[0] / 2
  let last = length(time) - 1
  let bus = (v(code0)[last] gt half) + 2 * (v(code1)[last] gt half) + 4 * (v(code2)[last] gt half)
  + + 8 * (v(code3)[last] gt half) + 16 * (v(code4)[last] gt half)
  if bus ne $code
    echo "error: code $&bus on the bus in place of $code"
    quit 1
  end
  let read_kick = ($release + $cross + $kick_try + $read) * 1n
  let read_ideal = ($release + $cross + $ideal_try + $read) * 1n
  meas tran kick_out find v(cmp) at=$&read_kick
  meas tran ideal_out find v(cmp_ideal) at=$&read_ideal
  let kick_above = kick_out gt half
  let ideal_above = ideal_out gt half
  set kick_above = $&kick_above
  set ideal_above = $&ideal_above
  if $pass eq 0
    if $kick_above eq 1
      echo "error: front end decides above at $kick_try ns"
      quit 1
    end
    if $ideal_above eq 1
      echo "error: twin decides above at $ideal_try ns"
      quit 1
    end
  else
    if $pass eq 1
      if $kick_above eq 0
        echo "error: front end decides below at $kick_try ns"
        quit 1
      end
      if $ideal_above eq 0
        echo "error: twin decides below at $ideal_try ns"
        quit 1
      end
    else
      if $kick_above eq 1
        set kick_high = $kick_try
      else
        set kick_low = $kick_try
      end
      if $ideal_above eq 1
        set ideal_high = $ideal_try
      else
        set ideal_low = $ideal_try
      end
    end
  end
  let next = $pass + 1
  set pass = $&next
end

* FIGURES
* A positive offset is a ramp that must rise that much further above vref than the
* twin's before the decision turns.
let threshold_ns = ($kick_low + $kick_high) / 2
let own_threshold_ns = ($ideal_low + $ideal_high) / 2
let resolution_ns = $kick_high - $kick_low
let shift_ns = threshold_ns - own_threshold_ns
let offset_mv = shift_ns * $slope
let offset_lsb = offset_mv / $lsb
echo "code = $code"
echo "t_cross_ns = $t_cross"
echo "slope_mv_ns = $slope"
echo "lsb_mv = $lsb"
echo "threshold_ns = $&threshold_ns"
echo "own_threshold_ns = $&own_threshold_ns"
echo "resolution_ns = $&resolution_ns"
echo "shift_ns = $&shift_ns"
echo "offset_mv = $&offset_mv"
echo "offset_lsb = $&offset_lsb"
.endc

.end
