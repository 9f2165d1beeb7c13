Bias start-up from a supply ramp with every node at zero

* SUPPLY
Vsupply vdd 0 PWL(0 0 10u {vdd})
Vsense vdd vdd_bias 0

* BIAS
Xbias vdd_bias 0 ib_ota1 ib_ota2 ib_ota3 ib_ota4 ib_ramp bias

* PMOS DIODE LOADS
Vprobe load1 ib_ota1 0
Xload1 load1 load1 vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=1
Xload2 ib_ota2 ib_ota2 vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=1
Xload3 ib_ota3 ib_ota3 vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=1
Xload4 ib_ota4 ib_ota4 vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=1
Xload5 ib_ramp ib_ramp vdd vdd sg13_lv_pmos w=10u l=2u ng=1 m=1

.control
set num_threads=1
save i(vprobe) i(vsense)

* uic skips the operating point, so the run starts from zero on every node.
tran 10n 40u uic

* SETTLING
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
echo "settle_us = $&settle_us"
echo "ib_ua = $&ib_ua"
echo "idd_ua = $&idd_ua"
.endc

.end
