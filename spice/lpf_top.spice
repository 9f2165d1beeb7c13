* Self-calibrating channel-select filter
.subckt lpf_top inp inn outp outn vref clk rst_n done code0 code1 code2 code3 code4 vdd vss

* SIGNAL PATH
xfilter inp inn outp outn vref ib1 ib2 ib3 ib4 code0 code1 code2 code3 code4 vdd vss filter
xbias vdd vss ib1 ib2 ib3 ib4 ibramp bias

* TUNING
xramp vref ibramp tune_en ramp_rst ramp vdd vss ramp
xreplica ramp code0 code1 code2 code3 code4 vss replica_bank
xcompare ramp vref strobe cmp vdd vss comparator
xlogic clk rst_n cmp code0 code1 code2 code3 code4 strobe ramp_rst tune_en done vdd vss sar_logic

* REFERENCE DECOUPLING
* As large as the ramp node, so that the comparator's kickback moves both inputs alike.
xdecap vref vss cap_cmim w=73u l=73u m=1

* ESTIMATED WIRE LOADS
* Taken at 0.1 fF/um from the planned floorplan; they stand until extraction.
cw_ramp ramp vss 60f
cw_strobe strobe vss 40f
cw_cmp cmp vss 20f
cw_rst ramp_rst vss 40f
cw_en tune_en vss 40f
cw_code0 code0 vss 100f
cw_code1 code1 vss 100f
cw_code2 code2 vss 100f
cw_code3 code3 vss 100f
cw_code4 code4 vss 100f
.ends lpf_top
