comparator kickback on the held ramp and cref, against the same comparator driven at zero impedance
.param code=16
.param reference_ohms=1000
.param charge=0
.param stiff_level=0.35
.param stiff_offset=0

* One search step at a 62.5 ns clock, edge 0 at 20 ns. The .control block repeats
* these times, so the two must move together.
.param edge0=20n
.param clock=62.5n

* KLU solves the extracted ladder about 40 times faster than the sparse solver, and
* the held ramp and cref agreed within 0.1 uV through the decision.
.options klu

* SUPPLY AND REFERENCE
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.05
vreference vref_source 0 0.35
rreference vref_source vref {reference_ohms}
xdecap vref 0 cap_cmim w=73u l=73u m=1

* BIAS
xbias vdd 0 ib1 ib2 ib3 ib4 ibramp bias
vota_load vdd ota_load 0
rota1 ib1 ota_load 1k
rota2 ib2 ota_load 1k
rota3 ib3 ota_load 1k
rota4 ib4 ota_load 1k

* SEQUENCE
* The run starts from an operating point with both resets high and the previous
* step's strobe still high, so the latch holds a decision from the start.
venable enable_in 0 {vdd}
vramp_rst ramp_rst_in 0 pwl(0 {vdd} {edge0 + 3 * clock} {vdd} {edge0 + 3 * clock + 0.5n} 0)
vplate_rst plate_rst_in 0 pwl(0 {vdd} {edge0 + 2 * clock} {vdd} {edge0 + 2 * clock + 0.5n} 0)
vhold hold_in 0 pwl(0 {vdd} {edge0 + 4 * clock} {vdd} {edge0 + 4 * clock + 0.5n} 0
+ {edge0 + 12 * clock} 0 {edge0 + 12 * clock + 0.5n} {vdd})
vstrobe strobe_in 0 pwl(0 {vdd} {edge0} {vdd} {edge0 + 0.5n} 0
+ {edge0 + 13 * clock} 0 {edge0 + 13 * clock + 0.5n} {vdd})
xbuf_enable tune_en enable_in vdd 0 sg13g2_buf_2
xbuf_ramp_rst ramp_rst ramp_rst_in vdd 0 sg13g2_buf_2
xbuf_plate_rst plate_rst plate_rst_in vdd 0 sg13g2_buf_2
xbuf_hold hold hold_in vdd 0 sg13g2_buf_2
xbuf_strobe strobe strobe_in vdd 0 sg13g2_buf_2

* CODE
vcode0 code0_in 0 {vdd * (code - 2 * floor(code / 2))}
vcode1 code1_in 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode2 code2_in 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode3 code3_in 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vcode4 code4_in 0 {vdd * floor(code / 16)}
xbuf_code0 code0 code0_in vdd 0 sg13g2_buf_2
xbuf_code1 code1 code1_in vdd 0 sg13g2_buf_2
xbuf_code2 code2 code2_in vdd 0 sg13g2_buf_2
xbuf_code3 code3 code3_in vdd 0 sg13g2_buf_2
xbuf_code4 code4 code4_in vdd 0 sg13g2_buf_2

* FRONT END
* As in spice/tuning.spice, with Rref from the ladder array
xramp vref ibramp tune_en ramp_rst hold ramp rref cref vdd 0 ramp
xreplica ramp code0 code1 code2 code3 code4 plate_rst 0 replica_bank
xtwin cref code0 code1 code2 code3 code4 plate_rst 0 replica_bank
xcompare ramp cref strobe cmp vdd 0 comparator
xladder common common common common common common common common common common common common
+ common common common common common common rref 0 ladder
vcommon common 0 0.35

* WIRE LOADS
* Between the cells as in lpf_top, and the gates of the eight filter banks on each code line
cw_ramp ramp 0 60f
cw_cref cref 0 60f
cw_rref rref 0 100f
cw_strobe strobe 0 40f
cw_cmp cmp 0 20f
cw_ramp_rst ramp_rst 0 40f
cw_plate_rst plate_rst 0 40f
cw_hold hold 0 40f
cw_enable tune_en 0 40f
cload0 code0 0 0.45p
cload1 code1 0 0.9p
cload2 code2 0 1.8p
cload3 code3 0 3.5p
cload4 code4 0 7p

* TEST CHARGE
* charge (fC) enters the ramp node over 21 ns, from 10 ns after hold rises to 30 ns
* ahead of the strobe, so the node has settled when the comparator samples it.
iinject 0 ramp pulse(0 {charge * 1e-15 / 21n} {edge0 + 12 * clock + 10n} 1n 1n 20n 1)

* ZERO-IMPEDANCE COMPARATOR
* Its inputs sit stiff_offset (mV) apart about stiff_level. inp starts 100 mV low, so
* that its operating point holds a clear decision too.
vstiff_inn stiff_inn 0 {stiff_level}
vstiff_inp stiff_inp 0 pwl(0 {stiff_level - 0.1} {edge0 + clock} {stiff_level - 0.1}
+ {edge0 + clock + 1n} {stiff_level + stiff_offset * 1m})
xbuf_stiff stiff_strobe strobe_in vdd 0 sg13g2_buf_2
xstiff stiff_inp stiff_inn stiff_strobe stiff_cmp vdd 0 comparator
cw_stiff_strobe stiff_strobe 0 40f
cw_stiff_cmp stiff_cmp 0 20f

.nodeset v(xbias.nbias)=0.5 v(xbias.pbias)=0.6 v(rref)=0.35 v(cref)=0.35

.control
set num_threads=1
save v(vdd) v(ramp) v(cref) v(cmp) v(stiff_cmp) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(xcompare.outp) v(xcompare.outn)

* TIMES
* Both sides of the strobe are read 1 ns off its source edge, the decision at edge 15.
let strobe_at = 20n + 13 * 62.5n
let before = strobe_at - 1n
let read = 20n + 15 * 62.5n
let stop = read + 1n
set strobe_at = $&strobe_at
set before = $&before
set read = $&read
set stop = $&stop
set span = 20

* FREE HELD RAMP
tran 1n $stop
let half = v(vdd)[0] / 2
let last = length(time) - 1
let bus = (v(code0)[last] gt half) + 2 * (v(code1)[last] gt half) + 4 * (v(code2)[last] gt half)
+ + 8 * (v(code3)[last] gt half) + 16 * (v(code4)[last] gt half)
meas tran held_free find v(ramp) at=$before
meas tran cref_free find v(cref) at=$before
let neighbour = bus + 1 - 2 * (bus eq 31)
unset code neighbour held cref
set code = $&bus
set neighbour = $&neighbour
set held = $&held_free
set cref = $&cref_free
if $?held eq 0
  echo "error: no held ramp"
  quit 1
end
if $?cref eq 0
  echo "error: no cref"
  quit 1
end

* CHARGE RESPONSE
* A trial charge toward cref gives the held ramp's move per fC, from which the
* search is centred on cref and spans span mV either side.
let trial = 500 * (2 * ($cref gt $held) - 1)
set trial = $&trial
alterparam charge = $trial
alterparam stiff_level = $cref
reset
tran 1n $stop
meas tran held_trial find v(ramp) at=$before
let gain = (held_trial - $held) / $trial
let centre = ($cref - $held) / gain
let reach = $span * 1m / gain
unset centre reach
set centre = $&centre
set reach = $&reach
if $?reach eq 0
  echo "error: no charge response"
  quit 1
end

* THRESHOLD SEARCH
* Both comparators are bisected at once, the front end over the test charge and the
* stiff comparator over its input offset. The two ends are run first and must decide
* below and above. The code on the bus is checked in every run.
let charge_low = $centre - $reach
let charge_high = $centre + $reach
set charge_low = $&charge_low
set charge_high = $&charge_high
let negative = -$span
set stiff_low = $&negative
set stiff_high = $span
set pass = 0
repeat 14
  if $pass eq 0
    set charge_try = $charge_low
    set stiff_try = $stiff_low
  else
    if $pass eq 1
      set charge_try = $charge_high
      set stiff_try = $stiff_high
    else
      let middle = ($charge_low + $charge_high) / 2
      set charge_try = $&middle
      let middle = ($stiff_low + $stiff_high) / 2
      set stiff_try = $&middle
    end
  end
  alterparam charge = $charge_try
  alterparam stiff_offset = $stiff_try
  reset
  tran 1n $stop
  let half = v(vdd)[0] / 2
  let last = length(time) - 1
  let bus = (v(code0)[last] gt half) + 2 * (v(code1)[last] gt half) + 4 * (v(code2)[last] gt half)
  + + 8 * (v(code3)[last] gt half) + 16 * (v(code4)[last] gt half)
  if bus ne $code
    echo "error: code $&bus on the bus in place of $code"
    quit 1
  end
  meas tran front_out find v(cmp) at=$read
  meas tran stiff_out find v(stiff_cmp) at=$read

  * The kick is read 2 ns after the latch's outputs part by half the supply.
  let split = abs(v(xcompare.outp) - v(xcompare.outn))
  meas tran decision when split=$&half rise=1 td=$before
  let after = decision + 2n
  meas tran ramp_before find v(ramp) at=$before
  meas tran ramp_after find v(ramp) at=$&after
  meas tran cref_before find v(cref) at=$before
  meas tran cref_after find v(cref) at=$&after
  let front_above = front_out gt half
  let stiff_above = stiff_out gt half
  let input_mv = (ramp_before - cref_before) * 1e3
  let kick_ramp_mv = (ramp_after - ramp_before) * 1e3
  let kick_cref_mv = (cref_after - cref_before) * 1e3
  let decision_ns = (decision - $strobe_at) * 1e9
  unset front_above stiff_above input held_try kick_ramp kick_cref decision_ns
  set front_above = $&front_above
  set stiff_above = $&stiff_above
  set input = $&input_mv
  set held_try = $&ramp_before
  set kick_ramp = $&kick_ramp_mv
  set kick_cref = $&kick_cref_mv
  set decision_ns = $&decision_ns
  if $?front_above eq 0 or $?stiff_above eq 0 or $?input eq 0 or $?held_try eq 0 or $?kick_ramp eq 0 or $?kick_cref eq 0 or $?decision_ns eq 0
    echo "error: a measure failed at pass $pass"
    quit 1
  end
  echo "pass $pass: charge $charge_try fC, input $input mV, stiff $stiff_try mV, decisions $front_above $stiff_above, decided after $decision_ns ns"

  if $pass eq 0
    if $front_above eq 1
      echo "error: front end decides above at $input mV"
      quit 1
    end
    if $stiff_above eq 1
      echo "error: stiff comparator decides above at $stiff_try mV"
      quit 1
    end
    set input_low = $input
  else
    if $pass eq 1
      if $front_above eq 0
        echo "error: front end decides below at $input mV"
        quit 1
      end
      if $stiff_above eq 0
        echo "error: stiff comparator decides below at $stiff_try mV"
        quit 1
      end
      set input_high = $input
    else
      if $front_above eq 1
        set charge_high = $charge_try
        set input_high = $input
      else
        set charge_low = $charge_try
        set input_low = $input
      end
      if $stiff_above eq 1
        set stiff_high = $stiff_try
      else
        set stiff_low = $stiff_try
      end
    end
  end
  let next = $pass + 1
  set pass = $&next
end

* CODE STEP
* One code toward mid-scale with the last test charge, so that the LSB is the held
* ramp's step where the comparator decides.
alterparam code = $neighbour
reset
tran 1n $stop
meas tran held_neighbour find v(ramp) at=$before
let lsb_mv = abs($held_try - held_neighbour) * 1e3
unset lsb
set lsb = $&lsb_mv
if $?lsb eq 0
  echo "error: no code step"
  quit 1
end

* FIGURES
* A positive shift is a ramp that must stand further above cref than the stiff
* comparator's inp above its inn before the decision turns.
let held_mv = $held * 1e3
let cref_mv = $cref * 1e3
let threshold_mv = ($input_low + $input_high) / 2
let stiff_threshold_mv = ($stiff_low + $stiff_high) / 2
let resolution_mv = $input_high - $input_low
let kick_mv = $kick_ramp - $kick_cref
let shift_mv = threshold_mv - stiff_threshold_mv
let shift_lsb = shift_mv / $lsb
echo "code = $code"
echo "held_mv = $&held_mv"
echo "cref_mv = $&cref_mv"
echo "lsb_mv = $lsb"
echo "decision_ns = $decision_ns"
echo "kick_ramp_mv = $kick_ramp"
echo "kick_cref_mv = $kick_cref"
echo "kick_mv = $&kick_mv"
echo "threshold_mv = $&threshold_mv"
echo "stiff_threshold_mv = $&stiff_threshold_mv"
echo "resolution_mv = $&resolution_mv"
echo "shift_mv = $&shift_mv"
echo "shift_lsb = $&shift_lsb"
.endc

.end
