.subckt integrator inp inn outp outn topp topn sense cmgate vref ibias b0 b1 b2 b3 b4 vdd vss

* AMPLIFIER
* The common-mode sense and the CMFB gate leave the cell apart, so that a bench
* can open the common-mode loop there. The filter joins them.
xota inp inn outp outn sense cmgate vref ibias vdd vss ota

* INTEGRATING BANKS
* The bank tops leave the cell apart from the OTA outputs, so that a bench can
* open the differential loop there. The filter joins each pair.
xbankp topp inn b0 b1 b2 b3 b4 vss bank
xbankn topn inp b0 b1 b2 b3 b4 vss bank
.ends integrator
