* Self-calibrating channel-select filter
.subckt lpf_top inp inn outp outn vref clk rst_n done code0 code1 code2 code3 code4 vdd vss

* SIGNAL PATH
xfilter inp inn outp outn vref ib1 ib2 ib3 ib4 code0 code1 code2 code3 code4 rref vdd vss filter
xbias vdd vss ib1 ib2 ib3 ib4 ibramp bias

* TUNING
xtuning vref ibramp rref clk rst_n done code0 code1 code2 code3 code4 vdd vss tuning

* REFERENCE DECOUPLING
xdecap vref vss cap_cmim w=73u l=73u m=1

* ESTIMATED WIRE LOADS
* Taken at 0.1 fF/um from the planned floorplan; they stand until extraction.
cw_rref rref vss 100f
cw_code0 code0 vss 100f
cw_code1 code1 vss 100f
cw_code2 code2 vss 100f
cw_code3 code3 vss 100f
cw_code4 code4 vss 100f
.ends lpf_top
