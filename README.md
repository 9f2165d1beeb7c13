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

Figures come from one clean-clone run of `.ci/run` (`signoff run` on signoff/filter.toml and
signoff/integrator.toml) at the four corners of the specification: typ (tt, 1.20 V, 25 C), slow (ss, 1.08 V,
85 C, high R and C), slow_cold (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, -40 C, low R and C). Mismatch rows use
fixed seeds. The integrator (OTA, common-mode feedback and both banks) is simulated from its extracted layout in
all four slots of every bench, and every other block from its schematic, so signoff labels the filter's rows "met
on the schematic". The integrator's own configuration judges the extracted cell alone.

| row | limit | worst | where | view |
|---|---|---|---|---|
| cutoff after calibration, whole circuit | 0.93 to 1.07 MHz | 0.977 MHz | slow | extracted integrator |
| cutoff after calibration, stretch | 0.96 to 1.04 MHz | 0.977 MHz | slow | extracted integrator |
| cutoff under mismatch, 5 samples | 0.93 to 1.07 MHz | 0.988 MHz | typ sample 3 | extracted integrator |
| code against the nearest code | at most 1 LSB | 1 LSB | slow | extracted integrator |
| code shift with 50 mVpp on the supply | at most 1 LSB | 0 LSB | every corner | extracted integrator |
| supply current, tuning off | at most 10 mA | 6.00 mA | typ | extracted integrator |
| attenuation at 2.5 MHz | at least 36 dB | 40.1 dB | slow | extracted integrator |
| passband ripple to 0.8 MHz | at most 1.5 dB | 0.72 dB | slow_cold | extracted integrator |
| supply rejection at 100 kHz, 10 samples | at least 40 dB | 52.0 dB | slow sample 5 | extracted integrator |
| 2.5 MHz against 250 kHz from power-up | at least 36 dB | 42.8 dB | slow_cold | extracted integrator |
| OTA unity-gain frequency, filter benches | at least 120 MHz | 145 MHz | slow_cold | extracted integrator |
| OTA unity-gain frequency, integrator alone | at least 120 MHz | 145 MHz | slow_cold | extracted |
| integrator loop phase margin | at least 60 deg | 61.5 deg | fast | extracted integrator |
| CMFB phase margin | at least 45 deg | 60.8 deg | fast | extracted integrator |
| ramp loop phase margin | at least 45 deg | 57.5 deg | fast | schematic |
| bias settling after a 10 us supply ramp | at most 10 us | 0 us (settled before the ramp ends) | every corner | schematic |

The project adds rows of its own, each held to the specification's limit or budget:

| row | limit | worst | where |
|---|---|---|---|
| chain_done: done after power-up | 1 | 1 | every corner |
| chain_cutoff: cutoff of the filter in lpf_top after power-up | 0.93 to 1.07 MHz | 0.977 MHz | slow |
| chain_code_error: code after power-up against the nearest | at most 1 LSB | 1 LSB | slow |
| chain_code_match: code the filter responds as, against the bus | at most 0.5 LSB | 0.009 LSB | slow_cold |
| bias_startup_step: bias settling after a supply step | at most 2 us (half the wait) | 1.30 us | slow |
| comparator_offset: offset sigma, 20 samples | at most 1.6 mV | 1.13 mV | typ |

The calibrated codes are 16 at typ, 10 at slow and slow_cold and 24 at fast. At slow the nearest code is 9
(1.015 MHz against 0.977 MHz at 10), because the extracted integrator lowers the cutoff by an almost constant
part of an LSB (0.45 to 0.68) while the ladder's trim, a fixed fraction of the capacitance set at typical, is
worth less at low codes. The worst integrator in
every run is INT4 at code 31, which also drives the output load. Output noise from .noise on the filter with the
extracted integrators, 10 kHz to 10 MHz, is 108 to 150 uVrms differential (reported, with no limit). ngspice has
no periodic noise analysis, so the noise of the clocked loop is not included and the figure is an estimate for
the filter with tuning off.

The drawn integrator passes DRC (zero errors in the kit's deck) and LVS, and takes 377 um x 195 um
(73,700 um2). Its planted layout fault (a half unit's top plate left open) is caught by LVS, and the filter's
planted circuit fault (bits 3 and 4 of the code bus swapped at the filter) by the cutoff row. The model, the logic
bench, the reset test, the flow and their two faults are not built yet, and their rows stand in
[signoff/pending](signoff/pending) with the reason, together with two misses at corner crossings
([doc/crossings.rst](doc/crossings.rst)). The whole run took 25 minutes on 8 cores (165 CPU minutes) from a clean
clone. One calibration transient at typ takes about 2 CPU minutes and the whole tune bench about 3.5.

![Integrator layout](doc/integrator_layout.png)

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45
(with the kit's OSDI models), xschem, Magic, Icarus Verilog 13, OpenROAD, Yosys and KLayout, the
OpenROAD-flow-scripts in `$FLOW_HOME` and the IHP SG13G2 kit in `$PDK_ROOT`. Python needs NumPy, pytest, cocotb
(2.0 or later) and Matplotlib (requirements.txt). Its last line is the verdict: only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints before it starts.

Run the calibration at typical, which prints the final code and the cutoff:

    make tune

Run the tests (pytest on the measurement code, then `signoff run` on every configuration in signoff/):

    make check

Run each block's shortest bench at the crossings of the specification's ranges (outside CI, about 25 minutes on
two cores), with the results recorded in [doc/crossings.rst](doc/crossings.rst):

    make crossings

The records too long for CI use the model, built from block runs at each condition: the calibrated cutoff over
temperature and supply, and a fixed-seed Monte Carlo of the calibration, written to
[doc/model_records.rst](doc/model_records.rst) (about 60 CPU minutes). The comparator's kickback at the extreme
codes is recorded in [doc/kick.rst](doc/kick.rst). The datasheet's curves are drawn from the last
`signoff run` (build/signoff/filter):

    make records
    make kick
    make plots

`make layout` draws the integrator with Magic, adds the resistor marker layer to its GDS, extracts it with Magic
and merges each device's fingers and each folded resistor into the netlist that the benches simulate
(layout/merge_devices.py). `make picture` renders doc/integrator_layout.png from the GDS.

## Blocks

| block | view | ports |
|---|---|---|
| bias | xschem/bias.sch | vdd vss ib_ota1..4 ib_ramp |
| ota | xschem/ota.sch (drawn inside the integrator) | inp inn outp outn sense cmgate vref ibias vdd vss |
| bank | xschem/bank.sch (drawn inside the integrator) | top sw b0..b4 vss |
| replica_bank | xschem/replica_bank.sch | top b0..b4 vss |
| ramp | xschem/ramp.sch | vref ibias en rst ramp vdd vss |
| comparator | xschem/comparator.sch | inp inn clk out vdd vss |
| integrator | spice/integrator.spice, layout/integrator.tcl | inp inn outp outn topp topn sense cmgate vref ibias b0..b4 vdd vss |
| filter | spice/filter.spice | inp inn outp outn vref ib1..4 b0..b4 vdd vss |
| sar_logic | spice/sar_logic.spice | clk rst_n cmp code0..4 strobe ramp_rst tune_en done vdd vss |
| lpf_top | spice/lpf_top.spice | inp inn outp outn vref clk rst_n done code0..4 vdd vss |
| tune_sar | rtl/tune_sar.sv | clk rst_n cmp, code[4:0] strobe ramp_rst tune_en done |

The integrator's bank tops (topp, topn) leave the cell apart from the OTA outputs, and its common-mode sense
apart from the CMFB gate (sense, cmgate), so that a bench can open the differential and the common-mode loop on
the cell's ports; the filter joins each pair. Every leaf cell has an xschem symbol beside its schematic. The logic runs in ngspice's d_cosim (Icarus)
and reaches the analog blocks through the kit's sg13g2_buf_2 cells.
The kit's MOS subcircuits compute junction areas and perimeters from w, l and ng when none are given, so every
transistor carries them. The schematic leaf cells and the SPICE levels above them carry estimated wire loads; the drawn integrator
carries its extracted ones.

## Benches

| bench | kind | figures |
|---|---|---|
| tune | lpf/bench/tune.py | calibration transient of lpf_top with 500 kHz and 1 MHz tones, then AC of the filter at every code: code, ideal_code, code_error_lsb, f3db_mhz (the filter in lpf_top, from the tone ratio mapped through the AC family), ac_f3db_mhz, tone_code, idd_off_ma |
| noise | lpf/bench/noise.py | quiet calibration and three with the supply square (rising edge on the strobe, falling edge on the strobe, 25 ns later): code_shift_lsb |
| ac | lpf/bench/ac.py | nearest code (by bisection) and its neighbours: atten_2p5mhz_db, ripple_pp_db; noise_uvrms; recovery_us from every output at vdd |
| psrr | lpf/bench/psrr.py | supply to differential output at the nearest code: psrr_dm_100khz_db |
| chain | lpf/bench/chain.py | lpf_top from a 1 us supply ramp with rst_n at its end, then 250 kHz, 1 MHz and 2.5 MHz tones: done, code_error_lsb, f3db_mhz, tone_code_error_lsb, rejection_db |
| ota | benches/ota.sp, lpf/bench/ota_post.py | every slot with its own load at codes 0 and 31, fed from the bias cell, Tian probes on the cell's port pairs (differential at the bank tops, common mode at sense/cmgate combined with the tops): ugbw_mhz, pm_deg and cmfb_pm_deg (worst of every unity crossing, unwrapped phase), tail and cascode Vsd |
| ramp | benches/ramp.sp | pm_deg, mirror_ratio_0v, mirror_ratio_vref, rst_ohm, ramp_time_ns |
| startup | benches/startup.sp | settle_us from a 10 us supply ramp, settle_step_us from a supply step |
| comparator | benches/comparator.sp | a slow triangle across vref: offset_mv, hysteresis_mv, delay_ns, kick_mv |
| sar_loop | benches/sar_loop.sp | comparator and logic against a bench ramp (`signoff sim` only) |
| model | lpf/bench/model.py, lpf/model.py | integrators in their ladder slots at every code, replica ramp times, comparator offset, then the model against the filter's AC at the model's code: max_error_db, code, nearest_code, f3db_mhz |
| logic | lpf/bench/logic.py, tests/logic/ | cocotb bench of tune_sar around the model (cases in tests/cases/logic/) and the Icarus reset test: tests, failures, reset_unknown_outputs |
| flow | lpf/bench/flow.py, flow/ | tune_sar through the stock OpenROAD flow for ihp-sg13g2, each corner timed alone with a 5 % derate: setup and hold slack at slow and fast, route_violations |
| kick | benches/kick.sp, records/kick.toml | comparator kickback on the decision at codes 0, 16 and 31 (`make kick` only) |

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). Design notes are in
[doc/design_review.rst](doc/design_review.rst), [doc/failures.rst](doc/failures.rst),
[doc/crossings.rst](doc/crossings.rst), [doc/model_records.rst](doc/model_records.rst) and
[doc/kick.rst](doc/kick.rst).
