# Self-calibrating 1 MHz channel-select filter on IHP SG13G2

This IP is the channel-select filter of a direct-conversion receiver: a fully differential, fourth-order, 0.5 dB
Chebyshev active-RC low-pass filter with a -3 dB cutoff of 1.00 MHz, synthesised as a leapfrog ladder from its
doubly terminated RLC prototype. At power-up a successive-approximation loop measures the RC product of a replica
capacitor bank against the 16 MHz clock and sets one 5-bit code on every bank, so the cutoff holds across process,
supply (1.08 to 1.32 V) and temperature (-40 to 85 C). It uses sg13_lv MOS, rppd resistors and cap_cmim capacitors
only.

```
 vref (0.35 V) ----+------------------------+----------------------------+
                   |                        |                            |
 inp/inn --[Rin]--> INT1 <--> INT2 <--> INT3 <--> INT4 --+--> outp/outn   |
                   ^  every integrator: ota + two banks  |                |
                   |  code[4:0] to all eight banks        |               |
 clk, rst_n --> tune_sar (RTL in d_cosim) -- code --> replica_bank <-- ramp (vref/Rref, mirror, reset)
                   ^ cmp    | strobe, ramp_rst, tune_en ---------^      |
                   +---- comparator (StrongARM + NOR latch) <-- ramp, vref
 bias (constant-gm beta multiplier with start-up) --> 10 uA to the four OTAs and the ramp
```

The replica bank holds 16 fixed units against 16.5 in the filter banks. That half unit moves every threshold of the
search by exactly half an LSB, so the truncating search returns the code nearest 1.00 MHz at every corner.

## Results

Figures come from `signoff run signoff/filter.toml` on the schematics (no block is drawn yet), at the four corners
of the specification: typ (tt, 1.20 V, 25 C), slow (ss, 1.08 V, 85 C, high R and C), slow_cold (ss, 1.08 V,
-40 C) and fast (ff, 1.32 V, -40 C, low R and C). Mismatch rows use fixed seeds. The view is the schematic for
every figure.

| row | limit | worst | where |
|---|---|---|---|
| cutoff after calibration | 0.93 to 1.07 MHz | 1.011 MHz | slow_cold |
| cutoff after calibration, stretch | 0.96 to 1.04 MHz | 1.011 MHz | slow_cold |
| cutoff under mismatch, 5 samples | 0.93 to 1.07 MHz | 1.020 MHz | typ sample 1 |
| code against the nearest code | at most 1 LSB | 0 LSB | every corner |
| code shift with 50 mVpp on the supply | at most 1 LSB | 0 LSB | every corner |
| supply current, tuning off | at most 10 mA | 4.40 mA | typ |
| attenuation at 2.5 MHz | at least 36 dB | 40.3 dB | slow_cold |
| passband ripple to 0.8 MHz | at most 1.5 dB | 0.67 dB | slow |
| supply rejection at 100 kHz, 10 samples | at least 40 dB | 48.6 dB | slow sample 5 |
| 2.5 MHz against 250 kHz from power-up | at least 36 dB | 42.2 dB | slow_cold |
| OTA unity-gain frequency | at least 120 MHz | 162 MHz | slow |
| integrator loop phase margin | at least 60 deg | 61.4 deg | fast |
| CMFB phase margin | at least 45 deg | 60.4 deg | fast |
| ramp loop phase margin | at least 45 deg | 57.4 deg | fast |
| bias settling after a 10 us supply ramp | at most 10 us | 0 us (settled before the ramp ends) | every corner |

The calibrated codes are 16 at typ, 10 at slow and slow_cold and 24 at fast, each equal to the code whose cutoff is
nearest 1.00 MHz. Output noise from .noise, 10 kHz to 10 MHz, is 107 to 147 uVrms differential (reported, with no
limit). The model, the logic bench, the flow, the layout and the planted faults are not built yet, and their rows
stand in [signoff/pending](signoff/pending) with the reason. The whole run took 9 minutes on 8 cores (68 CPU
minutes) from a clean clone. One calibration at typ took 85 CPU seconds, and the whole tune bench at one corner about 100.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45
(with the kit's OSDI models), xschem, Icarus Verilog 13 and the IHP SG13G2 kit in `$PDK_ROOT`. Its last line is
the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending.

Run the calibration at typical, which prints the final code and the cutoff:

    make tune

Run the tests (pytest on the measurement code, then `signoff run` on every configuration in signoff/):

    make check

## Blocks

| block | view | ports |
|---|---|---|
| bias | xschem/bias.sch | vdd vss ib_ota1..4 ib_ramp |
| ota | xschem/ota.sch | inp inn outp outn vref ibias vdd vss |
| bank | xschem/bank.sch | top sw b0..b4 vss |
| replica_bank | xschem/replica_bank.sch | top b0..b4 vss |
| ramp | xschem/ramp.sch | vref ibias en rst ramp vdd vss |
| comparator | xschem/comparator.sch | inp inn clk out vdd vss |
| integrator | spice/integrator.spice | inp inn outp outn vref ibias b0..b4 vdd vss |
| filter | spice/filter.spice | inp inn outp outn vref ib1..4 b0..b4 vdd vss |
| sar_logic | spice/sar_logic.spice | clk rst_n cmp code0..4 strobe ramp_rst tune_en done vdd vss |
| lpf_top | spice/lpf_top.spice | inp inn outp outn vref clk rst_n done code0..4 vdd vss |
| tune_sar | rtl/tune_sar.sv | clk rst_n cmp, code[4:0] strobe ramp_rst tune_en done |

The logic runs in ngspice's d_cosim (Icarus) and reaches the analog blocks through the kit's sg13g2_buf_2 cells.
The kit's MOS subcircuits compute junction areas and perimeters from w, l and ng when none are given, so every
transistor carries them. The SPICE levels above the leaf cells carry estimated wire loads.

## Benches

| bench | kind | figures |
|---|---|---|
| tune | lpf/bench/tune.py | calibration transient of lpf_top, then AC of the filter at every code: code, ideal_code, code_error_lsb, f3db_mhz, idd_off_ma |
| noise | lpf/bench/noise.py | quiet calibration and two with the supply square (edge on the strobe, 25 ns later): code_shift_lsb |
| ac | lpf/bench/ac.py | nearest code and its neighbours: atten_2p5mhz_db, ripple_pp_db; noise_uvrms; recovery_us from every output at vdd |
| psrr | lpf/bench/psrr.py | supply to differential output at the nearest code: psrr_dm_100khz_db |
| chain | benches/chain.sp, lpf/bench/chain_post.py | lpf_top from a supply ramp, then two tones: rejection_db |
| ota | benches/ota.sp | integrator in its heaviest slot, codes 0 and 31: ugbw_mhz, pm_deg, cmfb_pm_deg, tail and cascode Vsd |
| ramp | benches/ramp.sp | pm_deg, mirror_ratio_0v, mirror_ratio_vref, rst_ohm, ramp_time_ns |
| startup | benches/startup.sp | settle_us from a 10 us supply ramp |
| sar_loop | benches/sar_loop.sp | comparator and logic against a bench ramp (`signoff sim` only) |

Design notes are in [doc/design_review.rst](doc/design_review.rst) and [doc/failures.rst](doc/failures.rst).
