integrator loop gains in every ladder slot, codes 0 and 31

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vrefsrc vref_src 0 dc 0.35
rref vref_src vref 1k
vfar far 0 dc 0.35
vlow low 0 dc 0
.param dmv=0 dmi=0 cmv=0 cmi=0 kcv=0 kci=0

* SLOT LOADS
* Each slot carries its ladder resistors and wire loads as in the filter. The
* far end of every resistor to another integrator sits on the 0.35 V bench
* node, and the output side of each slot hangs on the bank tops, behind the
* loop break, so that the probes see every path.
.subckt slot1 gp gn op on far vss
xrinp far gp vss rppd w=1u l=96.56u b=0 m=1
xrinn far gn vss rppd w=1u l=96.56u b=0 m=1
xr11p op gn vss rppd w=1u l=138.53u b=0 m=1
xr11n on gp vss rppd w=1u l=138.53u b=0 m=1
xr12p far gn vss rppd w=1u l=98.79u b=0 m=1
xr12n far gp vss rppd w=1u l=98.79u b=0 m=1
xr21p op far vss rppd w=1u l=137.70u b=0 m=1
xr21n on far vss rppd w=1u l=137.70u b=0 m=1
cwgp gp vss 20f
cwgn gn vss 20f
cwop op vss 40f
cwon on vss 40f
.ends slot1

.subckt slot2 gp gn op on far vss
xr21p far gp vss rppd w=1u l=137.70u b=0 m=1
xr21n far gn vss rppd w=1u l=137.70u b=0 m=1
xr23p far gn vss rppd w=1u l=153.31u b=0 m=1
xr23n far gp vss rppd w=1u l=153.31u b=0 m=1
xr12p op far vss rppd w=1u l=98.79u b=0 m=1
xr12n on far vss rppd w=1u l=98.79u b=0 m=1
xr32p op far vss rppd w=1u l=124.99u b=0 m=1
xr32n on far vss rppd w=1u l=124.99u b=0 m=1
cwgp gp vss 20f
cwgn gn vss 20f
cwop op vss 40f
cwon on vss 40f
.ends slot2

.subckt slot3 gp gn op on far vss
xr32p far gp vss rppd w=1u l=124.99u b=0 m=1
xr32n far gn vss rppd w=1u l=124.99u b=0 m=1
xr34p far gn vss rppd w=1u l=183.86u b=0 m=1
xr34n far gp vss rppd w=1u l=183.86u b=0 m=1
xr23p op far vss rppd w=1u l=153.31u b=0 m=1
xr23n on far vss rppd w=1u l=153.31u b=0 m=1
xr43p op far vss rppd w=1u l=73.96u b=0 m=1
xr43n on far vss rppd w=1u l=73.96u b=0 m=1
cwgp gp vss 20f
cwgn gn vss 20f
cwop op vss 40f
cwon on vss 40f
.ends slot3

* INT4 also drives the filter's output load, 1 pF a side and 100 kOhm.
.subckt slot4 gp gn op on far vss
xr43p far gp vss rppd w=1u l=73.96u b=0 m=1
xr43n far gn vss rppd w=1u l=73.96u b=0 m=1
xr44p op gn vss rppd w=1u l=138.54u b=0 m=1
xr44n on gp vss rppd w=1u l=138.54u b=0 m=1
xr34p op far vss rppd w=1u l=183.86u b=0 m=1
xr34n on far vss rppd w=1u l=183.86u b=0 m=1
cloadp op vss 1p
cloadn on vss 1p
rload op on 100k
cwgp gp vss 20f
cwgn gn vss 20f
cwop op vss 40f
cwon on vss 40f
.ends slot4

* BIAS
* One bias cell feeds the four integrators of each code, as on the chip.
xbias0 vdd 0 ib1c0 ib2c0 ib3c0 ib4c0 ibr0 bias
xbias31 vdd 0 ib1c31 ib2c31 ib3c31 ib4c31 ibr31 bias
vramp0 vdd ibr0 dc 0
vramp31 vdd ibr31 dc 0

* OPENED INTEGRATORS
* Every slot at code 0 and code 31, each opened by a Tian probe between its OTA
* outputs (a) and its bank tops (k), and by another between its common-mode
* sense (s) and its CMFB gate (m). The injections are set by the parameters
* dmv and dmi (differential, at the tops), cmv and cmi (at the CMFB gate) and
* kcv and kci (common mode, at the tops), one analysis each.

x1c0 g1c0p g1c0n a1c0p a1c0n k1c0p k1c0n s1c0 m1c0 vref ib1c0 low low low low low vdd 0 integrator
vz1c0p k1c0p a1c0p dc 0 ac {dmv+kcv}
vz1c0n k1c0n a1c0n dc 0 ac {kcv-dmv}
ii1c0p 0 k1c0p dc 0 ac {dmi+kci}
ii1c0n 0 k1c0n dc 0 ac {kci-dmi}
vc1c0 m1c0 s1c0 dc 0 ac {cmv}
ic1c0 0 m1c0 dc 0 ac {cmi}
xs1c0 g1c0p g1c0n k1c0p k1c0n far 0 slot1

x1c31 g1c31p g1c31n a1c31p a1c31n k1c31p k1c31n s1c31 m1c31 vref ib1c31 vdd vdd vdd vdd vdd vdd 0 integrator
vz1c31p k1c31p a1c31p dc 0 ac {dmv+kcv}
vz1c31n k1c31n a1c31n dc 0 ac {kcv-dmv}
ii1c31p 0 k1c31p dc 0 ac {dmi+kci}
ii1c31n 0 k1c31n dc 0 ac {kci-dmi}
vc1c31 m1c31 s1c31 dc 0 ac {cmv}
ic1c31 0 m1c31 dc 0 ac {cmi}
xs1c31 g1c31p g1c31n k1c31p k1c31n far 0 slot1

x2c0 g2c0p g2c0n a2c0p a2c0n k2c0p k2c0n s2c0 m2c0 vref ib2c0 low low low low low vdd 0 integrator
vz2c0p k2c0p a2c0p dc 0 ac {dmv+kcv}
vz2c0n k2c0n a2c0n dc 0 ac {kcv-dmv}
ii2c0p 0 k2c0p dc 0 ac {dmi+kci}
ii2c0n 0 k2c0n dc 0 ac {kci-dmi}
vc2c0 m2c0 s2c0 dc 0 ac {cmv}
ic2c0 0 m2c0 dc 0 ac {cmi}
xs2c0 g2c0p g2c0n k2c0p k2c0n far 0 slot2

x2c31 g2c31p g2c31n a2c31p a2c31n k2c31p k2c31n s2c31 m2c31 vref ib2c31 vdd vdd vdd vdd vdd vdd 0 integrator
vz2c31p k2c31p a2c31p dc 0 ac {dmv+kcv}
vz2c31n k2c31n a2c31n dc 0 ac {kcv-dmv}
ii2c31p 0 k2c31p dc 0 ac {dmi+kci}
ii2c31n 0 k2c31n dc 0 ac {kci-dmi}
vc2c31 m2c31 s2c31 dc 0 ac {cmv}
ic2c31 0 m2c31 dc 0 ac {cmi}
xs2c31 g2c31p g2c31n k2c31p k2c31n far 0 slot2

x3c0 g3c0p g3c0n a3c0p a3c0n k3c0p k3c0n s3c0 m3c0 vref ib3c0 low low low low low vdd 0 integrator
vz3c0p k3c0p a3c0p dc 0 ac {dmv+kcv}
vz3c0n k3c0n a3c0n dc 0 ac {kcv-dmv}
ii3c0p 0 k3c0p dc 0 ac {dmi+kci}
ii3c0n 0 k3c0n dc 0 ac {kci-dmi}
vc3c0 m3c0 s3c0 dc 0 ac {cmv}
ic3c0 0 m3c0 dc 0 ac {cmi}
xs3c0 g3c0p g3c0n k3c0p k3c0n far 0 slot3

x3c31 g3c31p g3c31n a3c31p a3c31n k3c31p k3c31n s3c31 m3c31 vref ib3c31 vdd vdd vdd vdd vdd vdd 0 integrator
vz3c31p k3c31p a3c31p dc 0 ac {dmv+kcv}
vz3c31n k3c31n a3c31n dc 0 ac {kcv-dmv}
ii3c31p 0 k3c31p dc 0 ac {dmi+kci}
ii3c31n 0 k3c31n dc 0 ac {kci-dmi}
vc3c31 m3c31 s3c31 dc 0 ac {cmv}
ic3c31 0 m3c31 dc 0 ac {cmi}
xs3c31 g3c31p g3c31n k3c31p k3c31n far 0 slot3

x4c0 g4c0p g4c0n a4c0p a4c0n k4c0p k4c0n s4c0 m4c0 vref ib4c0 low low low low low vdd 0 integrator
vz4c0p k4c0p a4c0p dc 0 ac {dmv+kcv}
vz4c0n k4c0n a4c0n dc 0 ac {kcv-dmv}
ii4c0p 0 k4c0p dc 0 ac {dmi+kci}
ii4c0n 0 k4c0n dc 0 ac {kci-dmi}
vc4c0 m4c0 s4c0 dc 0 ac {cmv}
ic4c0 0 m4c0 dc 0 ac {cmi}
xs4c0 g4c0p g4c0n k4c0p k4c0n far 0 slot4

x4c31 g4c31p g4c31n a4c31p a4c31n k4c31p k4c31n s4c31 m4c31 vref ib4c31 vdd vdd vdd vdd vdd vdd 0 integrator
vz4c31p k4c31p a4c31p dc 0 ac {dmv+kcv}
vz4c31n k4c31n a4c31n dc 0 ac {kcv-dmv}
ii4c31p 0 k4c31p dc 0 ac {dmi+kci}
ii4c31n 0 k4c31n dc 0 ac {kci-dmi}
vc4c31 m4c31 s4c31 dc 0 ac {cmv}
ic4c31 0 m4c31 dc 0 ac {cmi}
xs4c31 g4c31p g4c31n k4c31p k4c31n far 0 slot4

* STARTING POINT
* Newton from zero needs gmin stepping, about a minute on the extracted cells
* for each of the seven operating points. The bias and OTA nodes are started
* near their running state and the ladder nodes at the common mode.
.nodeset v(xbias0.nbias)=0.33 v(xbias0.pbias)=0.6 v(xbias31.nbias)=0.33 v(xbias31.pbias)=0.6
.nodeset v(x1c0.xota.tail)=0.88 v(x1c0.xota.cmtail)=0.88 v(x1c0.xota.reftail)=0.88 v(x1c0.xota.firstp)=0.44 v(x1c0.xota.firstn)=0.44 v(x1c0.xota.loadp)=0.15 v(x1c0.xota.loadn)=0.15 v(x1c0.xota.vcas)=0.59
.nodeset v(x1c31.xota.tail)=0.88 v(x1c31.xota.cmtail)=0.88 v(x1c31.xota.reftail)=0.88 v(x1c31.xota.firstp)=0.44 v(x1c31.xota.firstn)=0.44 v(x1c31.xota.loadp)=0.15 v(x1c31.xota.loadn)=0.15 v(x1c31.xota.vcas)=0.59
.nodeset v(x2c0.xota.tail)=0.88 v(x2c0.xota.cmtail)=0.88 v(x2c0.xota.reftail)=0.88 v(x2c0.xota.firstp)=0.44 v(x2c0.xota.firstn)=0.44 v(x2c0.xota.loadp)=0.15 v(x2c0.xota.loadn)=0.15 v(x2c0.xota.vcas)=0.59
.nodeset v(x2c31.xota.tail)=0.88 v(x2c31.xota.cmtail)=0.88 v(x2c31.xota.reftail)=0.88 v(x2c31.xota.firstp)=0.44 v(x2c31.xota.firstn)=0.44 v(x2c31.xota.loadp)=0.15 v(x2c31.xota.loadn)=0.15 v(x2c31.xota.vcas)=0.59
.nodeset v(x3c0.xota.tail)=0.88 v(x3c0.xota.cmtail)=0.88 v(x3c0.xota.reftail)=0.88 v(x3c0.xota.firstp)=0.44 v(x3c0.xota.firstn)=0.44 v(x3c0.xota.loadp)=0.15 v(x3c0.xota.loadn)=0.15 v(x3c0.xota.vcas)=0.59
.nodeset v(x3c31.xota.tail)=0.88 v(x3c31.xota.cmtail)=0.88 v(x3c31.xota.reftail)=0.88 v(x3c31.xota.firstp)=0.44 v(x3c31.xota.firstn)=0.44 v(x3c31.xota.loadp)=0.15 v(x3c31.xota.loadn)=0.15 v(x3c31.xota.vcas)=0.59
.nodeset v(x4c0.xota.tail)=0.88 v(x4c0.xota.cmtail)=0.88 v(x4c0.xota.reftail)=0.88 v(x4c0.xota.firstp)=0.44 v(x4c0.xota.firstn)=0.44 v(x4c0.xota.loadp)=0.15 v(x4c0.xota.loadn)=0.15 v(x4c0.xota.vcas)=0.59
.nodeset v(x4c31.xota.tail)=0.88 v(x4c31.xota.cmtail)=0.88 v(x4c31.xota.reftail)=0.88 v(x4c31.xota.firstp)=0.44 v(x4c31.xota.firstn)=0.44 v(x4c31.xota.loadp)=0.15 v(x4c31.xota.loadn)=0.15 v(x4c31.xota.vcas)=0.59
.nodeset v(g1c0p)=0.35 v(g1c0n)=0.35 v(a1c0p)=0.35 v(a1c0n)=0.35 v(k1c0p)=0.35 v(k1c0n)=0.35 v(s1c0)=0.35 v(m1c0)=0.35
.nodeset v(g1c31p)=0.35 v(g1c31n)=0.35 v(a1c31p)=0.35 v(a1c31n)=0.35 v(k1c31p)=0.35 v(k1c31n)=0.35 v(s1c31)=0.35 v(m1c31)=0.35
.nodeset v(g2c0p)=0.35 v(g2c0n)=0.35 v(a2c0p)=0.35 v(a2c0n)=0.35 v(k2c0p)=0.35 v(k2c0n)=0.35 v(s2c0)=0.35 v(m2c0)=0.35
.nodeset v(g2c31p)=0.35 v(g2c31n)=0.35 v(a2c31p)=0.35 v(a2c31n)=0.35 v(k2c31p)=0.35 v(k2c31n)=0.35 v(s2c31)=0.35 v(m2c31)=0.35
.nodeset v(g3c0p)=0.35 v(g3c0n)=0.35 v(a3c0p)=0.35 v(a3c0n)=0.35 v(k3c0p)=0.35 v(k3c0n)=0.35 v(s3c0)=0.35 v(m3c0)=0.35
.nodeset v(g3c31p)=0.35 v(g3c31n)=0.35 v(a3c31p)=0.35 v(a3c31n)=0.35 v(k3c31p)=0.35 v(k3c31n)=0.35 v(s3c31)=0.35 v(m3c31)=0.35
.nodeset v(g4c0p)=0.35 v(g4c0n)=0.35 v(a4c0p)=0.35 v(a4c0n)=0.35 v(k4c0p)=0.35 v(k4c0n)=0.35 v(s4c0)=0.35 v(m4c0)=0.35
.nodeset v(g4c31p)=0.35 v(g4c31n)=0.35 v(a4c31p)=0.35 v(a4c31n)=0.35 v(k4c31p)=0.35 v(k4c31n)=0.35 v(s4c31)=0.35 v(m4c31)=0.35

* TIAN'S DOUBLE INJECTION, DIFFERENTIAL THEN COMMON MODE

* SOLVER
* KLU: about 40 times faster than the sparse solver on extracted cells, same results.
.options klu
.control
set num_threads=1
op

* HEADROOM AND CURRENT
let tail_vsd_v = 10
let cmfb_tail_vsd_v = 10
let cascode_vds_v = 10
let load_vds_v = 10
let cm_offset_mv = 0
let tail_vsd_v = min(tail_vsd_v, v(vdd) - v(x1c0.xota.tail))
let cmfb_tail_vsd_v = min(cmfb_tail_vsd_v, v(vdd) - max(v(x1c0.xota.cmtail), v(x1c0.xota.reftail)))
let cascode_vds_v = min(cascode_vds_v, v(x1c0.xota.firstp) - v(x1c0.xota.loadp))
let load_vds_v = min(load_vds_v, min(v(x1c0.xota.loadp), v(vdd) - v(a1c0p)))
let cm_offset_mv = max(cm_offset_mv, abs((v(a1c0p) + v(a1c0n)) / 2 - v(vref)) * 1000)
let tail_vsd_v = min(tail_vsd_v, v(vdd) - v(x1c31.xota.tail))
let cmfb_tail_vsd_v = min(cmfb_tail_vsd_v, v(vdd) - max(v(x1c31.xota.cmtail), v(x1c31.xota.reftail)))
let cascode_vds_v = min(cascode_vds_v, v(x1c31.xota.firstp) - v(x1c31.xota.loadp))
let load_vds_v = min(load_vds_v, min(v(x1c31.xota.loadp), v(vdd) - v(a1c31p)))
let cm_offset_mv = max(cm_offset_mv, abs((v(a1c31p) + v(a1c31n)) / 2 - v(vref)) * 1000)
let tail_vsd_v = min(tail_vsd_v, v(vdd) - v(x2c0.xota.tail))
let cmfb_tail_vsd_v = min(cmfb_tail_vsd_v, v(vdd) - max(v(x2c0.xota.cmtail), v(x2c0.xota.reftail)))
let cascode_vds_v = min(cascode_vds_v, v(x2c0.xota.firstp) - v(x2c0.xota.loadp))
let load_vds_v = min(load_vds_v, min(v(x2c0.xota.loadp), v(vdd) - v(a2c0p)))
let cm_offset_mv = max(cm_offset_mv, abs((v(a2c0p) + v(a2c0n)) / 2 - v(vref)) * 1000)
let tail_vsd_v = min(tail_vsd_v, v(vdd) - v(x2c31.xota.tail))
let cmfb_tail_vsd_v = min(cmfb_tail_vsd_v, v(vdd) - max(v(x2c31.xota.cmtail), v(x2c31.xota.reftail)))
let cascode_vds_v = min(cascode_vds_v, v(x2c31.xota.firstp) - v(x2c31.xota.loadp))
let load_vds_v = min(load_vds_v, min(v(x2c31.xota.loadp), v(vdd) - v(a2c31p)))
let cm_offset_mv = max(cm_offset_mv, abs((v(a2c31p) + v(a2c31n)) / 2 - v(vref)) * 1000)
let tail_vsd_v = min(tail_vsd_v, v(vdd) - v(x3c0.xota.tail))
let cmfb_tail_vsd_v = min(cmfb_tail_vsd_v, v(vdd) - max(v(x3c0.xota.cmtail), v(x3c0.xota.reftail)))
let cascode_vds_v = min(cascode_vds_v, v(x3c0.xota.firstp) - v(x3c0.xota.loadp))
let load_vds_v = min(load_vds_v, min(v(x3c0.xota.loadp), v(vdd) - v(a3c0p)))
let cm_offset_mv = max(cm_offset_mv, abs((v(a3c0p) + v(a3c0n)) / 2 - v(vref)) * 1000)
let tail_vsd_v = min(tail_vsd_v, v(vdd) - v(x3c31.xota.tail))
let cmfb_tail_vsd_v = min(cmfb_tail_vsd_v, v(vdd) - max(v(x3c31.xota.cmtail), v(x3c31.xota.reftail)))
let cascode_vds_v = min(cascode_vds_v, v(x3c31.xota.firstp) - v(x3c31.xota.loadp))
let load_vds_v = min(load_vds_v, min(v(x3c31.xota.loadp), v(vdd) - v(a3c31p)))
let cm_offset_mv = max(cm_offset_mv, abs((v(a3c31p) + v(a3c31n)) / 2 - v(vref)) * 1000)
let tail_vsd_v = min(tail_vsd_v, v(vdd) - v(x4c0.xota.tail))
let cmfb_tail_vsd_v = min(cmfb_tail_vsd_v, v(vdd) - max(v(x4c0.xota.cmtail), v(x4c0.xota.reftail)))
let cascode_vds_v = min(cascode_vds_v, v(x4c0.xota.firstp) - v(x4c0.xota.loadp))
let load_vds_v = min(load_vds_v, min(v(x4c0.xota.loadp), v(vdd) - v(a4c0p)))
let cm_offset_mv = max(cm_offset_mv, abs((v(a4c0p) + v(a4c0n)) / 2 - v(vref)) * 1000)
let tail_vsd_v = min(tail_vsd_v, v(vdd) - v(x4c31.xota.tail))
let cmfb_tail_vsd_v = min(cmfb_tail_vsd_v, v(vdd) - max(v(x4c31.xota.cmtail), v(x4c31.xota.reftail)))
let cascode_vds_v = min(cascode_vds_v, v(x4c31.xota.firstp) - v(x4c31.xota.loadp))
let load_vds_v = min(load_vds_v, min(v(x4c31.xota.loadp), v(vdd) - v(a4c31p)))
let cm_offset_mv = max(cm_offset_mv, abs((v(a4c31p) + v(a4c31n)) / 2 - v(vref)) * 1000)
let ota_idd_ma = -i(vsupply) / 8 * 1000
echo "tail_vsd_v = $&tail_vsd_v"
echo "cmfb_tail_vsd_v = $&cmfb_tail_vsd_v"
echo "cascode_vds_v = $&cascode_vds_v"
echo "load_vds_v = $&load_vds_v"
echo "ota_idd_ma = $&ota_idd_ma"
echo "cm_offset_mv = $&cm_offset_mv"

alterparam dmv=0.5
reset
ac dec 40 1k 10g
alterparam dmv=0
alterparam dmi=0.5
reset
ac dec 40 1k 10g
alterparam dmi=0
alterparam cmv=1
reset
ac dec 40 1k 10g
alterparam cmv=0
alterparam cmi=1
reset
ac dec 40 1k 10g
alterparam cmi=0
alterparam kcv=1
reset
ac dec 40 1k 10g
alterparam kcv=0
alterparam kci=0.5
reset
ac dec 40 1k 10g

* LOOP GAINS
* T from the two injections at each break; the OTA gain as loaded is the
* differential T over the bank's feedback factor.
* The common mode has a second loop, from the tops through the ladder and the
* input pair, which is positive and with the CMFB open exceeds unity in INT1
* and INT4, so the return ratio at the sense break alone has a right-half-plane
* pole. The whole loop is taken from the return ratios at the sense break (ts)
* and at the tops (tk), each with the other closed:
* 1 + T = (1 + ts) (1 + tk) / (1 - ts tk).
let tv = -(ac1.v(a1c0p) - ac1.v(a1c0n)) / (ac1.v(k1c0p) - ac1.v(k1c0n))
let id = ac2.i(vz1c0n) - ac2.i(vz1c0p)
let ti = -id / (id + 1)
let t1c0 = (tv * ti - 1) / (tv + ti + 2)
let beta = (ac1.v(g1c0p) - ac1.v(g1c0n)) / (ac1.v(k1c0p) - ac1.v(k1c0n))
let a1c0 = t1c0 / beta
let tv = -ac3.v(s1c0) / ac3.v(m1c0)
let ic = ac4.i(vc1c0)
let ti = ic / (1 - ic)
let ts = (tv * ti - 1) / (tv + ti + 2)
let tv = -(ac5.v(a1c0p) + ac5.v(a1c0n)) / (ac5.v(k1c0p) + ac5.v(k1c0n))
let ic = ac6.i(vz1c0p) + ac6.i(vz1c0n)
let ti = ic / (1 - ic)
let tk = (tv * ti - 1) / (tv + ti + 2)
let c1c0 = (1 + ts) * (1 + tk) / (1 - ts * tk) - 1
let tv = -(ac1.v(a1c31p) - ac1.v(a1c31n)) / (ac1.v(k1c31p) - ac1.v(k1c31n))
let id = ac2.i(vz1c31n) - ac2.i(vz1c31p)
let ti = -id / (id + 1)
let t1c31 = (tv * ti - 1) / (tv + ti + 2)
let beta = (ac1.v(g1c31p) - ac1.v(g1c31n)) / (ac1.v(k1c31p) - ac1.v(k1c31n))
let a1c31 = t1c31 / beta
let tv = -ac3.v(s1c31) / ac3.v(m1c31)
let ic = ac4.i(vc1c31)
let ti = ic / (1 - ic)
let ts = (tv * ti - 1) / (tv + ti + 2)
let tv = -(ac5.v(a1c31p) + ac5.v(a1c31n)) / (ac5.v(k1c31p) + ac5.v(k1c31n))
let ic = ac6.i(vz1c31p) + ac6.i(vz1c31n)
let ti = ic / (1 - ic)
let tk = (tv * ti - 1) / (tv + ti + 2)
let c1c31 = (1 + ts) * (1 + tk) / (1 - ts * tk) - 1
let tv = -(ac1.v(a2c0p) - ac1.v(a2c0n)) / (ac1.v(k2c0p) - ac1.v(k2c0n))
let id = ac2.i(vz2c0n) - ac2.i(vz2c0p)
let ti = -id / (id + 1)
let t2c0 = (tv * ti - 1) / (tv + ti + 2)
let beta = (ac1.v(g2c0p) - ac1.v(g2c0n)) / (ac1.v(k2c0p) - ac1.v(k2c0n))
let a2c0 = t2c0 / beta
let tv = -ac3.v(s2c0) / ac3.v(m2c0)
let ic = ac4.i(vc2c0)
let ti = ic / (1 - ic)
let ts = (tv * ti - 1) / (tv + ti + 2)
let tv = -(ac5.v(a2c0p) + ac5.v(a2c0n)) / (ac5.v(k2c0p) + ac5.v(k2c0n))
let ic = ac6.i(vz2c0p) + ac6.i(vz2c0n)
let ti = ic / (1 - ic)
let tk = (tv * ti - 1) / (tv + ti + 2)
let c2c0 = (1 + ts) * (1 + tk) / (1 - ts * tk) - 1
let tv = -(ac1.v(a2c31p) - ac1.v(a2c31n)) / (ac1.v(k2c31p) - ac1.v(k2c31n))
let id = ac2.i(vz2c31n) - ac2.i(vz2c31p)
let ti = -id / (id + 1)
let t2c31 = (tv * ti - 1) / (tv + ti + 2)
let beta = (ac1.v(g2c31p) - ac1.v(g2c31n)) / (ac1.v(k2c31p) - ac1.v(k2c31n))
let a2c31 = t2c31 / beta
let tv = -ac3.v(s2c31) / ac3.v(m2c31)
let ic = ac4.i(vc2c31)
let ti = ic / (1 - ic)
let ts = (tv * ti - 1) / (tv + ti + 2)
let tv = -(ac5.v(a2c31p) + ac5.v(a2c31n)) / (ac5.v(k2c31p) + ac5.v(k2c31n))
let ic = ac6.i(vz2c31p) + ac6.i(vz2c31n)
let ti = ic / (1 - ic)
let tk = (tv * ti - 1) / (tv + ti + 2)
let c2c31 = (1 + ts) * (1 + tk) / (1 - ts * tk) - 1
let tv = -(ac1.v(a3c0p) - ac1.v(a3c0n)) / (ac1.v(k3c0p) - ac1.v(k3c0n))
let id = ac2.i(vz3c0n) - ac2.i(vz3c0p)
let ti = -id / (id + 1)
let t3c0 = (tv * ti - 1) / (tv + ti + 2)
let beta = (ac1.v(g3c0p) - ac1.v(g3c0n)) / (ac1.v(k3c0p) - ac1.v(k3c0n))
let a3c0 = t3c0 / beta
let tv = -ac3.v(s3c0) / ac3.v(m3c0)
let ic = ac4.i(vc3c0)
let ti = ic / (1 - ic)
let ts = (tv * ti - 1) / (tv + ti + 2)
let tv = -(ac5.v(a3c0p) + ac5.v(a3c0n)) / (ac5.v(k3c0p) + ac5.v(k3c0n))
let ic = ac6.i(vz3c0p) + ac6.i(vz3c0n)
let ti = ic / (1 - ic)
let tk = (tv * ti - 1) / (tv + ti + 2)
let c3c0 = (1 + ts) * (1 + tk) / (1 - ts * tk) - 1
let tv = -(ac1.v(a3c31p) - ac1.v(a3c31n)) / (ac1.v(k3c31p) - ac1.v(k3c31n))
let id = ac2.i(vz3c31n) - ac2.i(vz3c31p)
let ti = -id / (id + 1)
let t3c31 = (tv * ti - 1) / (tv + ti + 2)
let beta = (ac1.v(g3c31p) - ac1.v(g3c31n)) / (ac1.v(k3c31p) - ac1.v(k3c31n))
let a3c31 = t3c31 / beta
let tv = -ac3.v(s3c31) / ac3.v(m3c31)
let ic = ac4.i(vc3c31)
let ti = ic / (1 - ic)
let ts = (tv * ti - 1) / (tv + ti + 2)
let tv = -(ac5.v(a3c31p) + ac5.v(a3c31n)) / (ac5.v(k3c31p) + ac5.v(k3c31n))
let ic = ac6.i(vz3c31p) + ac6.i(vz3c31n)
let ti = ic / (1 - ic)
let tk = (tv * ti - 1) / (tv + ti + 2)
let c3c31 = (1 + ts) * (1 + tk) / (1 - ts * tk) - 1
let tv = -(ac1.v(a4c0p) - ac1.v(a4c0n)) / (ac1.v(k4c0p) - ac1.v(k4c0n))
let id = ac2.i(vz4c0n) - ac2.i(vz4c0p)
let ti = -id / (id + 1)
let t4c0 = (tv * ti - 1) / (tv + ti + 2)
let beta = (ac1.v(g4c0p) - ac1.v(g4c0n)) / (ac1.v(k4c0p) - ac1.v(k4c0n))
let a4c0 = t4c0 / beta
let tv = -ac3.v(s4c0) / ac3.v(m4c0)
let ic = ac4.i(vc4c0)
let ti = ic / (1 - ic)
let ts = (tv * ti - 1) / (tv + ti + 2)
let tv = -(ac5.v(a4c0p) + ac5.v(a4c0n)) / (ac5.v(k4c0p) + ac5.v(k4c0n))
let ic = ac6.i(vz4c0p) + ac6.i(vz4c0n)
let ti = ic / (1 - ic)
let tk = (tv * ti - 1) / (tv + ti + 2)
let c4c0 = (1 + ts) * (1 + tk) / (1 - ts * tk) - 1
let tv = -(ac1.v(a4c31p) - ac1.v(a4c31n)) / (ac1.v(k4c31p) - ac1.v(k4c31n))
let id = ac2.i(vz4c31n) - ac2.i(vz4c31p)
let ti = -id / (id + 1)
let t4c31 = (tv * ti - 1) / (tv + ti + 2)
let beta = (ac1.v(g4c31p) - ac1.v(g4c31n)) / (ac1.v(k4c31p) - ac1.v(k4c31n))
let a4c31 = t4c31 / beta
let tv = -ac3.v(s4c31) / ac3.v(m4c31)
let ic = ac4.i(vc4c31)
let ti = ic / (1 - ic)
let ts = (tv * ti - 1) / (tv + ti + 2)
let tv = -(ac5.v(a4c31p) + ac5.v(a4c31n)) / (ac5.v(k4c31p) + ac5.v(k4c31n))
let ic = ac6.i(vz4c31p) + ac6.i(vz4c31n)
let ti = ic / (1 - ic)
let tk = (tv * ti - 1) / (tv + ti + 2)
let c4c31 = (1 + ts) * (1 + tk) / (1 - ts * tk) - 1
wrdata loops.txt real(t1c0) imag(t1c0) real(a1c0) imag(a1c0) real(c1c0) imag(c1c0) real(t1c31) imag(t1c31) real(a1c31) imag(a1c31) real(c1c31) imag(c1c31) real(t2c0) imag(t2c0) real(a2c0) imag(a2c0) real(c2c0) imag(c2c0) real(t2c31) imag(t2c31) real(a2c31) imag(a2c31) real(c2c31) imag(c2c31) real(t3c0) imag(t3c0) real(a3c0) imag(a3c0) real(c3c0) imag(c3c0) real(t3c31) imag(t3c31) real(a3c31) imag(a3c31) real(c3c31) imag(c3c31) real(t4c0) imag(t4c0) real(a4c0) imag(a4c0) real(c4c0) imag(c4c0) real(t4c31) imag(t4c31) real(a4c31) imag(a4c31) real(c4c31) imag(c4c31)
.endc
.end
