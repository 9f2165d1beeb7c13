Bias start-up from a supply ramp and from a supply step, every node at zero

* SUPPLIES
* The ramp ends at 10 us. The step rises in 10 ns, and its settling is timed
* from its start, so a slow start shows in full.
Vsupply vdd 0 PWL(0 0 10u {vdd})
Vsense vdd vdd_bias 0
Vstep vdd_step 0 PWL(0 0 10n {vdd})

* BIAS ON THE RAMP
Xbias vdd_bias 0 ib_ota1 ib_ota2 ib_ota3 ib_ota4 ib_ramp bias

* PMOS DIODE LOADS
Vprobe load1 ib_ota1 0
Xload1 load1 load1 vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=1
Xload2 ib_ota2 ib_ota2 vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=1
Xload3 ib_ota3 ib_ota3 vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=1
Xload4 ib_ota4 ib_ota4 vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=1
Xload5 ib_ramp ib_ramp vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=1

* BIAS ON THE STEP
Xbias_step vdd_step 0 sb_ota1 sb_ota2 sb_ota3 sb_ota4 sb_ramp bias
Vprobe_step step1 sb_ota1 0
Xstep1 step1 step1 vdd_step vdd_step sg13_lv_pmos w=10u l=2u ng=1 m=1
Xstep2 sb_ota2 sb_ota2 vdd_step vdd_step sg13_lv_pmos w=10u l=2u ng=1 m=1
Xstep3 sb_ota3 sb_ota3 vdd_step vdd_step sg13_lv_pmos w=10u l=2u ng=1 m=1
Xstep4 sb_ota4 sb_ota4 vdd_step vdd_step sg13_lv_pmos w=10u l=2u ng=1 m=1
Xstep5 sb_ramp sb_ramp vdd_step vdd_step sg13_lv_pmos w=10u l=2u ng=1 m=1


* SOLVER
* KLU: about 40 times faster than the sparse solver on extracted cells, same results.
.options klu
.control
set num_threads=1
save i(vprobe) i(vsense) i(vprobe_step)

* uic skips the operating point, so the run starts from zero on every node.
tran 10n 40u uic

* SETTLING AFTER THE RAMP
* Settling before the ramp ends reads as zero, because the row times from the
* ramp's end.
let ib = i(vprobe)
let points = length(ib)
let final = ib[points - 1]
let outside = abs(ib - final) gt 0.02 * abs(final)
let last_outside = vecmax(time * outside)
let settle_us = (last_outside - 10e-6) * 1e6
if settle_us < 0
  let settle_us = 0
end
let ib_ua = final * 1e6
let supply = i(vsense)
let idd_ua = supply[points - 1] * 1e6

* SETTLING AFTER THE STEP
let sb = i(vprobe_step)
let final_step = sb[points - 1]
let outside_step = abs(sb - final_step) gt 0.02 * abs(final_step)
let settle_step_us = vecmax(time * outside_step) * 1e6
let ib_step_ua = final_step * 1e6

echo "settle_us = $&settle_us"
echo "ib_ua = $&ib_ua"
echo "idd_ua = $&idd_ua"
echo "settle_step_us = $&settle_step_us"
echo "ib_step_ua = $&ib_step_ua"
.endc

.end
