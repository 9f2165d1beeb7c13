* Fourth-order 0.5 dB Chebyshev leapfrog ladder, 1.00 MHz
.subckt filter inp inn outp outn vref ib1 ib2 ib3 ib4 b0 b1 b2 b3 b4 vdd vss

* INTEGRATORS
xint1 g1p g1n v1p v1n v1p v1n sense1 sense1 vref ib1 b0 b1 b2 b3 b4 vdd vss integrator
xint2 g2p g2n i2p i2n i2p i2n sense2 sense2 vref ib2 b0 b1 b2 b3 b4 vdd vss integrator
xint3 g3p g3n v3p v3n v3p v3n sense3 sense3 vref ib3 b0 b1 b2 b3 b4 vdd vss integrator
xint4 g4p g4n outp outn outp outn sense4 sense4 vref ib4 b0 b1 b2 b3 b4 vdd vss integrator

* LADDER RESISTORS
* Values are scaled for equal peak swing at every integrator output. A
* crossed pair (p into n) is the ladder's negative sign. Every resistor is
* 1.23 % short for what the extracted integrator adds, and INT2 and INT3 a
* further 0.64 % for the OTA's finite bandwidth, which the replica cannot see
* (AC at typical, code 16).
xrin1p inp g1p vss rppd w=1u l=96.56u b=0 m=1
xrin1n inn g1n vss rppd w=1u l=96.56u b=0 m=1
xr11p v1p g1n vss rppd w=1u l=138.53u b=0 m=1
xr11n v1n g1p vss rppd w=1u l=138.53u b=0 m=1
xr12p i2p g1n vss rppd w=1u l=98.79u b=0 m=1
xr12n i2n g1p vss rppd w=1u l=98.79u b=0 m=1

xr21p v1p g2p vss rppd w=1u l=137.70u b=0 m=1
xr21n v1n g2n vss rppd w=1u l=137.70u b=0 m=1
xr23p v3p g2n vss rppd w=1u l=153.31u b=0 m=1
xr23n v3n g2p vss rppd w=1u l=153.31u b=0 m=1

xr32p i2p g3p vss rppd w=1u l=124.99u b=0 m=1
xr32n i2n g3n vss rppd w=1u l=124.99u b=0 m=1
xr34p outp g3n vss rppd w=1u l=183.86u b=0 m=1
xr34n outn g3p vss rppd w=1u l=183.86u b=0 m=1

xr43p v3p g4p vss rppd w=1u l=73.96u b=0 m=1
xr43n v3n g4n vss rppd w=1u l=73.96u b=0 m=1
xr44p outp g4n vss rppd w=1u l=138.54u b=0 m=1
xr44n outn g4p vss rppd w=1u l=138.54u b=0 m=1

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
