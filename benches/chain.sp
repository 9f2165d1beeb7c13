whole circuit from power-up: start-up, calibration, two tones
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/filter.spice
.include $ROOT/spice/sar_logic.spice
.include $ROOT/spice/lpf_top.spice

* SUPPLY RAMP AND RESET
* rst_n rises at the end of the 10 us supply ramp.
vsupply vdd_src 0 pwl(0 0 10u {vdd})
rsupply vdd_src vdd 0.05
vrefsrc vref_src 0 pwl(0 0 10u 0.35)
rref vref_src vref 1k
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 30.25n 62.5n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 10.03u 0 10.031u {vdd})
rrst rst_src rst_n 50

* TWO TONES OF EQUAL AMPLITUDE
* 50 mV a side at 250 kHz and at 2.5 MHz, on the 0.35 V common mode.
vpass_p tone_p mid_p sin(0 50m 250k)
vstop_p mid_p cm sin(0 50m 2.5meg)
vpass_n tone_n mid_n sin(0 -50m 250k)
vstop_n mid_n cm sin(0 -50m 2.5meg)
vcm cm 0 dc 0.35
rinp tone_p inp 100
rinn tone_n inn 100

xdut inp inn outp outn vref clk rst_n done code0 code1 code2 code3 code4 vdd 0 lpf_top
cloadp outp 0 1p
cloadn outn 0 1p
rload outp outn 100k

.control
set num_threads=1
tran 2n 30u 21.9u
meas tran done_v find v(done) at=29.9u
let codev = (v(code0) gt 0.6) + 2*(v(code1) gt 0.6) + 4*(v(code2) gt 0.6) + 8*(v(code3) gt 0.6) + 16*(v(code4) gt 0.6)
meas tran code find codev at=29.9u
wrdata chain.txt v(outp)-v(outn)
.endc
.end
