.subckt integrator inp inn outp outn vref ibias b0 b1 b2 b3 b4 vdd vss

* AMPLIFIER
xota inp inn outp outn vref ibias vdd vss ota

* INTEGRATING BANKS
xbankp outp inn b0 b1 b2 b3 b4 vss bank
xbankn outn inp b0 b1 b2 b3 b4 vss bank
.ends integrator
