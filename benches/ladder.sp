Ladder array: every chain's resistance and its ratio to Rref

* BIAS
* Every node sits at the ladder's 0.35 V common mode. Each resistor gets its own
* copy of the array with 10 mV across it, from its state end to a sense source at
* its virtual ground, so that no other resistor's current reaches that source.
* Rref runs from 0.35 V to vss, as in the ramp.
Vcommon common 0 0.35
Vdrive drive 0 0.36
Vrref rref_top 0 0.35

* ONE ARRAY A RESISTOR
* Ports: inp inn g1p g1n g2p g2n g3p g3n g4p g4n v1p v1n i2p i2n v3p v3n outp outn rref vss.
Xrin1p drive common sense_rin1p common common common common common common common common common common common common common common common common 0 ladder
Xrin1n common drive common sense_rin1n common common common common common common common common common common common common common common common 0 ladder
Xr11p common common common sense_r11p common common common common common common drive common common common common common common common common 0 ladder
Xr11n common common sense_r11n common common common common common common common common drive common common common common common common common 0 ladder
Xr12p common common common sense_r12p common common common common common common common common drive common common common common common common 0 ladder
Xr12n common common sense_r12n common common common common common common common common common common drive common common common common common 0 ladder
Xr21p common common common common sense_r21p common common common common common drive common common common common common common common common 0 ladder
Xr21n common common common common common sense_r21n common common common common common drive common common common common common common common 0 ladder
Xr23p common common common common common sense_r23p common common common common common common common common drive common common common common 0 ladder
Xr23n common common common common sense_r23n common common common common common common common common common common drive common common common 0 ladder
Xr32p common common common common common common sense_r32p common common common common common drive common common common common common common 0 ladder
Xr32n common common common common common common common sense_r32n common common common common common drive common common common common common 0 ladder
Xr34p common common common common common common common sense_r34p common common common common common common common common drive common common 0 ladder
Xr34n common common common common common common sense_r34n common common common common common common common common common common drive common 0 ladder
Xr43p common common common common common common common common sense_r43p common common common common common drive common common common common 0 ladder
Xr43n common common common common common common common common common sense_r43n common common common common common drive common common common 0 ladder
Xr44p common common common common common common common common common sense_r44p common common common common common common drive common common 0 ladder
Xr44n common common common common common common common common sense_r44n common common common common common common common common drive common 0 ladder
Xrref common common common common common common common common common common common common common common common common common common rref_top 0 ladder

Vsense_rin1p sense_rin1p 0 0.35
Vsense_rin1n sense_rin1n 0 0.35
Vsense_r11p sense_r11p 0 0.35
Vsense_r11n sense_r11n 0 0.35
Vsense_r12p sense_r12p 0 0.35
Vsense_r12n sense_r12n 0 0.35
Vsense_r21p sense_r21p 0 0.35
Vsense_r21n sense_r21n 0 0.35
Vsense_r23p sense_r23p 0 0.35
Vsense_r23n sense_r23n 0 0.35
Vsense_r32p sense_r32p 0 0.35
Vsense_r32n sense_r32n 0 0.35
Vsense_r34p sense_r34p 0 0.35
Vsense_r34n sense_r34n 0 0.35
Vsense_r43p sense_r43p 0 0.35
Vsense_r43n sense_r43n 0 0.35
Vsense_r44p sense_r44p 0 0.35
Vsense_r44n sense_r44n 0 0.35


* SOLVER
* KLU: about 40 times faster than the sparse solver on extracted cells, same results.
.options klu
.control
set num_threads=1
op

* TARGETS
* Chains at typical, 25 C, from lpf/ladder.py.
let target_rin1p = 25025.87
let target_rin1n = 25025.87
let target_r11p = 35873.18
let target_r11n = 35873.18
let target_r12p = 25602.76
let target_r12n = 25602.76
let target_r21p = 35659.42
let target_r21n = 35659.42
let target_r23p = 39693.97
let target_r23n = 39693.97
let target_r32p = 32373.98
let target_r32n = 32373.98
let target_r34p = 47588.63
let target_r34n = 47588.63
let target_r43p = 19185.01
let target_r43n = 19185.01
let target_r44p = 35875.62
let target_r44n = 35875.62
let target_rref = 61731.25

* RESISTANCES
let rref = 0.35 / abs(i(vrref))
let rin1p = 0.01 / abs(i(vsense_rin1p))
let rin1n = 0.01 / abs(i(vsense_rin1n))
let r11p = 0.01 / abs(i(vsense_r11p))
let r11n = 0.01 / abs(i(vsense_r11n))
let r12p = 0.01 / abs(i(vsense_r12p))
let r12n = 0.01 / abs(i(vsense_r12n))
let r21p = 0.01 / abs(i(vsense_r21p))
let r21n = 0.01 / abs(i(vsense_r21n))
let r23p = 0.01 / abs(i(vsense_r23p))
let r23n = 0.01 / abs(i(vsense_r23n))
let r32p = 0.01 / abs(i(vsense_r32p))
let r32n = 0.01 / abs(i(vsense_r32n))
let r34p = 0.01 / abs(i(vsense_r34p))
let r34n = 0.01 / abs(i(vsense_r34n))
let r43p = 0.01 / abs(i(vsense_r43p))
let r43n = 0.01 / abs(i(vsense_r43n))
let r44p = 0.01 / abs(i(vsense_r44p))
let r44n = 0.01 / abs(i(vsense_r44n))

* WORST RATIO ERROR
let worst = 0
let worst = max(worst, abs((rin1p / rref) / (target_rin1p / target_rref) - 1))
let worst = max(worst, abs((rin1n / rref) / (target_rin1n / target_rref) - 1))
let worst = max(worst, abs((r11p / rref) / (target_r11p / target_rref) - 1))
let worst = max(worst, abs((r11n / rref) / (target_r11n / target_rref) - 1))
let worst = max(worst, abs((r12p / rref) / (target_r12p / target_rref) - 1))
let worst = max(worst, abs((r12n / rref) / (target_r12n / target_rref) - 1))
let worst = max(worst, abs((r21p / rref) / (target_r21p / target_rref) - 1))
let worst = max(worst, abs((r21n / rref) / (target_r21n / target_rref) - 1))
let worst = max(worst, abs((r23p / rref) / (target_r23p / target_rref) - 1))
let worst = max(worst, abs((r23n / rref) / (target_r23n / target_rref) - 1))
let worst = max(worst, abs((r32p / rref) / (target_r32p / target_rref) - 1))
let worst = max(worst, abs((r32n / rref) / (target_r32n / target_rref) - 1))
let worst = max(worst, abs((r34p / rref) / (target_r34p / target_rref) - 1))
let worst = max(worst, abs((r34n / rref) / (target_r34n / target_rref) - 1))
let worst = max(worst, abs((r43p / rref) / (target_r43p / target_rref) - 1))
let worst = max(worst, abs((r43n / rref) / (target_r43n / target_rref) - 1))
let worst = max(worst, abs((r44p / rref) / (target_r44p / target_rref) - 1))
let worst = max(worst, abs((r44n / rref) / (target_r44n / target_rref) - 1))
let ratio_error_pct = 100 * worst

let rin1p_kohm = rin1p / 1000
echo "rin1p_kohm = $&rin1p_kohm"
let rin1n_kohm = rin1n / 1000
echo "rin1n_kohm = $&rin1n_kohm"
let r11p_kohm = r11p / 1000
echo "r11p_kohm = $&r11p_kohm"
let r11n_kohm = r11n / 1000
echo "r11n_kohm = $&r11n_kohm"
let r12p_kohm = r12p / 1000
echo "r12p_kohm = $&r12p_kohm"
let r12n_kohm = r12n / 1000
echo "r12n_kohm = $&r12n_kohm"
let r21p_kohm = r21p / 1000
echo "r21p_kohm = $&r21p_kohm"
let r21n_kohm = r21n / 1000
echo "r21n_kohm = $&r21n_kohm"
let r23p_kohm = r23p / 1000
echo "r23p_kohm = $&r23p_kohm"
let r23n_kohm = r23n / 1000
echo "r23n_kohm = $&r23n_kohm"
let r32p_kohm = r32p / 1000
echo "r32p_kohm = $&r32p_kohm"
let r32n_kohm = r32n / 1000
echo "r32n_kohm = $&r32n_kohm"
let r34p_kohm = r34p / 1000
echo "r34p_kohm = $&r34p_kohm"
let r34n_kohm = r34n / 1000
echo "r34n_kohm = $&r34n_kohm"
let r43p_kohm = r43p / 1000
echo "r43p_kohm = $&r43p_kohm"
let r43n_kohm = r43n / 1000
echo "r43n_kohm = $&r43n_kohm"
let r44p_kohm = r44p / 1000
echo "r44p_kohm = $&r44p_kohm"
let r44n_kohm = r44n / 1000
echo "r44n_kohm = $&r44n_kohm"
let rref_kohm = rref / 1000
echo "rref_kohm = $&rref_kohm"
echo "ratio_error_pct = $&ratio_error_pct"
.endc

.end
