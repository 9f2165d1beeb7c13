integrator loop gains in the INT3 slot, codes 0 and 31
.include $ROOT/spice/integrator.spice

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vrefsrc vref_src 0 dc 0.35 ac 0
rref vref_src vref 1k
vfar far 0 dc 0.35
vlow low 0 dc 0

* INT3 SLOT LOAD
* Resistors come in from INT2 and INT4 and the outputs feed both of their
* virtual grounds. Every far end sits on the 0.35 V bench node.
.subckt slot gp gn op on far vss
xr32p far gp vss rppd w=1u l=126.55u b=0 m=1
xr32n far gn vss rppd w=1u l=126.55u b=0 m=1
xr34p far gp vss rppd w=1u l=186.15u b=0 m=1
xr34n far gn vss rppd w=1u l=186.15u b=0 m=1
xr23p op far vss rppd w=1u l=155.23u b=0 m=1
xr23n on far vss rppd w=1u l=155.23u b=0 m=1
xr43p op far vss rppd w=1u l=74.88u b=0 m=1
xr43n on far vss rppd w=1u l=74.88u b=0 m=1
cwgp gp vss 20f
cwgn gn vss 20f
cwop op vss 40f
cwon on vss 40f
.ends slot

* INTEGRATORS AT CODE 0 AND CODE 31
xint0 g0p g0n o0p o0n vref ib0 low low low low low vdd 0 integrator
xload0 g0p g0n o0p o0n far 0 slot
ibias0 ib0 0 dc 10u
xint31 g31p g31n o31p o31n vref ib31 vdd vdd vdd vdd vdd vdd 0 integrator
xload31 g31p g31n o31p o31n far 0 slot
ibias31 ib31 0 dc 10u

* OPENED COPIES FOR THE DIFFERENTIAL LOOP
* The integrator is rebuilt from its ota and banks so that Tian probes can
* sit between the OTA outputs and the bank tops. The CMFB sense stays inside
* the ota, so the common-mode loop is taken on xint0 and xint31 instead.
xota0 h0p h0n a0p a0n vref ih0 vdd 0 ota
vz0p k0p a0p dc 0 ac 0
vz0n k0n a0n dc 0 ac 0
ii0p 0 k0p dc 0 ac 0
ii0n 0 k0n dc 0 ac 0
xbank0p k0p h0n low low low low low 0 bank
xbank0n k0n h0p low low low low low 0 bank
xloadh0 h0p h0n k0p k0n far 0 slot
ibiash0 ih0 0 dc 10u

xota31 h31p h31n a31p a31n vref ih31 vdd 0 ota
vz31p k31p a31p dc 0 ac 0
vz31n k31n a31n dc 0 ac 0
ii31p 0 k31p dc 0 ac 0
ii31n 0 k31n dc 0 ac 0
xbank31p k31p h31n vdd vdd vdd vdd vdd 0 bank
xbank31n k31n h31p vdd vdd vdd vdd vdd 0 bank
xloadh31 h31p h31n k31p k31n far 0 slot
ibiash31 ih31 0 dc 10u

.control
set num_threads=1
op

* HEADROOM AND CURRENT
let tail_vsd_v = v(vdd) - max(v(xint0.xota.tail), v(xint31.xota.tail))
let cmfb_tail_vsd_v = v(vdd) - max(max(v(xint0.xota.cmtail), v(xint0.xota.reftail)), max(v(xint31.xota.cmtail), v(xint31.xota.reftail)))
let cascode_vds_v = min(v(xint0.xota.firstp) - v(xint0.xota.loadp), v(xint31.xota.firstp) - v(xint31.xota.loadp))
let load_vds_v = min(min(v(xint0.xota.loadp), v(xint31.xota.loadp)), v(vdd) - max(v(o0p), v(o31p)))
let ota_idd_ma = -i(vsupply) / 4 * 1000
let cm_offset_mv = ((v(o0p) + v(o0n)) / 2 - v(vref)) * 1000
echo "tail_vsd_v = $&tail_vsd_v"
echo "cmfb_tail_vsd_v = $&cmfb_tail_vsd_v"
echo "cascode_vds_v = $&cascode_vds_v"
echo "load_vds_v = $&load_vds_v"
echo "ota_idd_ma = $&ota_idd_ma"
echo "cm_offset_mv = $&cm_offset_mv"

* VOLTAGE INJECTION, DIFFERENTIAL
alter @vz0p[acmag] = 0.5
alter @vz0n[acmag] = 0.5
alter @vz0n[acphase] = 180
alter @vz31p[acmag] = 0.5
alter @vz31n[acmag] = 0.5
alter @vz31n[acphase] = 180
ac dec 40 1k 10g

* CURRENT INJECTION, DIFFERENTIAL
alter @vz0p[acmag] = 0
alter @vz0n[acmag] = 0
alter @vz31p[acmag] = 0
alter @vz31n[acmag] = 0
alter @ii0p[acmag] = 0.5
alter @ii0n[acmag] = 0.5
alter @ii0n[acphase] = 180
alter @ii31p[acmag] = 0.5
alter @ii31n[acmag] = 0.5
alter @ii31n[acphase] = 180
ac dec 40 1k 10g

* REFERENCE INJECTION, COMMON MODE
alter @ii0p[acmag] = 0
alter @ii0n[acmag] = 0
alter @ii31p[acmag] = 0
alter @ii31n[acmag] = 0
alter @vrefsrc[acmag] = 1
ac dec 40 1k 10g

* LOOP GAINS
* Differential loop by Tian double injection at the OTA outputs. Common-mode
* loop by Middlebrook voltage injection at the CMFB reference gate, which
* equals an injection at the sense gate only while the CMFB pair rejects its
* own common mode, so it reads conservatively where the CMFB tail is soft.
let tv0 = -(ac1.v(a0p) - ac1.v(a0n)) / (ac1.v(k0p) - ac1.v(k0n))
let id0 = ac2.i(vz0n) - ac2.i(vz0p)
let ti0 = -id0 / (id0 + 1)
let loop0 = (tv0 * ti0 - 1) / (tv0 + ti0 + 2)
let beta0 = (ac1.v(h0p) - ac1.v(h0n)) / (ac1.v(k0p) - ac1.v(k0n))
let tv31 = -(ac1.v(a31p) - ac1.v(a31n)) / (ac1.v(k31p) - ac1.v(k31n))
let id31 = ac2.i(vz31n) - ac2.i(vz31p)
let ti31 = -id31 / (id31 + 1)
let loop31 = (tv31 * ti31 - 1) / (tv31 + ti31 + 2)
let beta31 = (ac1.v(h31p) - ac1.v(h31n)) / (ac1.v(k31p) - ac1.v(k31n))
let cmloop0 = ac3.v(xint0.xota.sense) / (ac3.v(vref) - ac3.v(xint0.xota.sense))
let cmloop31 = ac3.v(xint31.xota.sense) / (ac3.v(vref) - ac3.v(xint31.xota.sense))

* The OTA gain as loaded is the loop gain over the bank's feedback factor.
let gain0 = mag(loop0 / beta0)
let gain31 = mag(loop31 / beta31)
let mag0 = mag(loop0)
let mag31 = mag(loop31)
let phase0 = 180 / pi * ph(loop0)
let phase31 = 180 / pi * ph(loop31)
let cmmag0 = mag(cmloop0)
let cmmag31 = mag(cmloop31)
let cmphase0 = 180 / pi * ph(cmloop0)
let cmphase31 = 180 / pi * ph(cmloop31)

meas ac unity_code0 when gain0=1 fall=last
meas ac unity_code31 when gain31=1 fall=last
meas ac gain_code0 find gain0 at=10k
meas ac gain_code31 find gain31 at=10k
meas ac onepole_code0 find gain0 at=10meg
meas ac onepole_code31 find gain31 at=10meg
meas ac cross_code0 when mag0=1 fall=last
meas ac cross_code31 when mag31=1 fall=last
meas ac phase_code0 find phase0 at=cross_code0
meas ac phase_code31 find phase31 at=cross_code31
meas ac cm_cross_code0 when cmmag0=1 fall=last
meas ac cm_cross_code31 when cmmag31=1 fall=last
meas ac cm_phase_code0 find cmphase0 at=cm_cross_code0
meas ac cm_phase_code31 find cmphase31 at=cm_cross_code31

* FIGURES
* gbw_mhz extrapolates the one-pole slope from 10 MHz, which is what the
* integrator's excess phase near the cutoff follows.
let ugbw_mhz = min(unity_code0, unity_code31) / 1e6
let gbw_mhz = min(onepole_code0, onepole_code31) * 10
let dc_gain_db = 20 * log10(min(gain_code0, gain_code31))
let pm_deg = 180 + min(phase_code0, phase_code31)
let cmfb_pm_deg = 180 + min(cm_phase_code0, cm_phase_code31)
echo "ugbw_mhz = $&ugbw_mhz"
echo "gbw_mhz = $&gbw_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "pm_deg = $&pm_deg"
echo "cmfb_pm_deg = $&cmfb_pm_deg"
.endc
.end
