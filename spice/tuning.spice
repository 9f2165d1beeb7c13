* Tuning loop: replica ramp, comparator and successive-approximation logic
.subckt tuning vref ibramp rref clk rst_n done code0 code1 code2 code3 code4 vdd vss

* RAMP AND REPLICA
* The ramp is charged by vref across Rref, which lies in the filter's ladder array.
xramp vref ibramp tune_en ramp_rst hold ramp rref cref vdd vss ramp
xreplica ramp code0 code1 code2 code3 code4 plate_rst vss replica_bank

* REFERENCE TWIN
* The comparator's reference sits on a second replica behind the ramp cell's
* 12 kOhm, switched with the code, so that its kick meets the ramp node's own
* impedance at every code. The replica's groups reach their node through the
* switches' resistance, which a fixed capacitor cannot copy at the kick's time
* scale. Plate reset charges every group to vref once a step, so a group that
* joins later brings no step with it.
xtwin cref code0 code1 code2 code3 code4 plate_rst vss replica_bank

* DECISION AND SEARCH
xcompare ramp cref strobe cmp vdd vss comparator
xlogic clk rst_n cmp code0 code1 code2 code3 code4 strobe ramp_rst plate_rst hold tune_en done vdd vss sar_logic

* ESTIMATED WIRE LOADS
* Taken at 0.1 fF/um from the planned floorplan; they stand until extraction.
cw_ramp ramp vss 60f
cw_cref cref vss 60f
cw_strobe strobe vss 40f
cw_cmp cmp vss 20f
cw_rst ramp_rst vss 40f
cw_plate_rst plate_rst vss 40f
cw_hold hold vss 40f
cw_en tune_en vss 40f
.ends tuning
