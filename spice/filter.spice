* Fourth-order 0.5 dB Chebyshev leapfrog ladder, 1.00 MHz
.subckt filter inp inn outp outn vref ib1 ib2 ib3 ib4 b0 b1 b2 b3 b4 rref vdd vss

* INTEGRATORS
xint1 g1p g1n v1p v1n v1p v1n sense1 sense1 vref ib1 b0 b1 b2 b3 b4 vdd vss integrator
xint2 g2p g2n i2p i2n i2p i2n sense2 sense2 vref ib2 b0 b1 b2 b3 b4 vdd vss integrator
xint3 g3p g3n v3p v3n v3p v3n sense3 sense3 vref ib3 b0 b1 b2 b3 b4 vdd vss integrator
xint4 g4p g4n outp outn outp outn sense4 sense4 vref ib4 b0 b1 b2 b3 b4 vdd vss integrator

* LADDER
* Every ladder resistor and Rref in one array of the rppd unit segment
* (spice/ladder.spice), so that the loop's gain is their ratio.
xladder inp inn g1p g1n g2p g2n g3p g3n g4p g4n v1p v1n i2p i2n v3p v3n outp outn rref vss ladder

* ESTIMATED WIRE LOADS
* Taken at 0.1 fF/um from the planned floorplan; they stand until extraction.
cw_g1p g1p vss 20f
cw_g1n g1n vss 20f
cw_g2p g2p vss 20f
cw_g2n g2n vss 20f
cw_g3p g3p vss 20f
cw_g3n g3n vss 20f
cw_g4p g4p vss 20f
cw_g4n g4n vss 20f
cw_v1p v1p vss 40f
cw_v1n v1n vss 40f
cw_i2p i2p vss 40f
cw_i2n i2n vss 40f
cw_v3p v3p vss 40f
cw_v3n v3n vss 40f
cw_outp outp vss 40f
cw_outn outn vss 40f
.ends filter
