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
                   |  ladder array: every resistor and Rref from one rppd segment
 clk, rst_n --> tune_sar (RTL in d_cosim) -- code --> replica_bank <-- ramp (vref/Rref, hold, reset)
                  ^ cmp   | strobe, hold, ramp_rst, plate_rst --^        |
                  +--- comparator (StrongARM + NOR latch) <-- ramp, cref <-- 12 kOhm + twin replica
 bias (constant-gm beta multiplier with start-up) --> 10 uA to the four OTAs and the ramp
```

Every block is drawn. The loop integrates and holds: the mirror current vref / Rref charges the replica for
exactly eight clocks, set by the two edges of one hold line, and the comparator then decides the held ramp, so its
decision time and the ramp's slope drop out. The replica is switched on its top side with every bottom plate at
vss, its plates are reset before each ramp whatever the search path, and the comparator's reference reaches it
through 12 kOhm onto a twin of the replica switched with the code, so that the kick meets the same impedance on
both inputs for any reference source from 0 to 1 kOhm. Rref and every ladder resistor are chains of one rppd unit
segment in one drawn array, so the loop's gain is their ratio (Rref is 61.73 kOhm, the 500 ns window over C_nom
times the ladder's predistortion). The search truncates, so the replica sits half an LSB under the filter: its
fixed part is 14 units and a trim unit of 0.78, counted at typical against the ramp node's capacitance that is not
MIM.

## Results

Figures come from one clean-clone run of `.ci/run` on commit e6310ad (`signoff run` on every configuration in
signoff/), at the four corners of the specification: typ (tt, 1.20 V, 25 C), slow (ss, 1.08 V, 85 C, high R and
C), slow_cold (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, -40 C, low R and C). Six configurations (integrator,
ladder, replica_bank, ramp, comparator and bias) ended SIGNOFF PASS. The filter's ended SIGNOFF OPEN: 31 of its
32 rows are met and every planted fault is caught, and the open row, loop_error at fast, stands in
signoff/pending with its best figure. Mismatch rows use fixed seeds. Every drawn cell (integrator, ladder array,
replica bank and its twin, ramp, comparator and bias) is simulated from its extracted layout in every bench of the
filter; signoff still labels the filter's rows "met on the schematic", because a configuration of kind models
does not tell the two apart. The wiring between the cells remains an estimate. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives the typical figure of every row beside its worst.

| row | limit | worst | where | view |
|---|---|---|---|---|
| cutoff | 0.93 to 1.07 MHz | 0.9753 MHz | slow | extracted cells |
| cutoff_stretch | 0.96 to 1.04 MHz | 0.9753 MHz | slow | extracted cells |
| cutoff_mismatch | 0.93 to 1.07 MHz | 1.007 MHz | typ sample 4 | extracted cells |
| code_error | at most 1 LSB | 1 LSB | slow | extracted cells |
| supply_noise_code | at most 1 LSB | 0 LSB | every corner | extracted cells |
| supply_current | at most 10 mA | 5.987 mA | typ | extracted cells |
| attenuation | at least 36 dB | 40.12 dB | slow | extracted cells |
| ripple | at most 1.5 dB | 0.998 dB | slow_cold | extracted cells |
| psrr | at least 40 dB | 57.71 dB | slow sample 8 | extracted cells |
| function | at least 36 dB | 42.16 dB | typ | extracted cells |
| ota_ugbw | at least 120 MHz | 130.3 MHz | slow_cold | extracted cells |
| ota_phase_margin | at least 60 deg | 63.62 deg | fast | extracted cells |
| cmfb_phase_margin | at least 45 deg | 57.52 deg | fast | extracted cells |
| ramp_phase_margin | at least 45 deg | 62.19 deg | fast | extracted cells |
| bias_startup | at most 10 us | 0 us | every corner | extracted cells |
| model_agreement | at most 0.5 dB | 0.0732 dB | slow_cold | model |
| logic_bench | at most 0 | 0 | typ | RTL |
| logic_bench_ran | at least 1 | 145 | typ | RTL |
| logic_reset | at most 0 | 0 | typ | RTL |
| flow_setup_slow | at least 0 ns | 41.08 ns | typ | routed logic |
| flow_hold_slow | at least 0 ns | 0.6164 ns | typ | routed logic |
| flow_setup_fast | at least 0 ns | 41.77 ns | typ | routed logic |
| flow_hold_fast | at least 0 ns | 0.1963 ns | typ | routed logic |
| flow_violations | at most 0 | 0 | typ | routed logic |
| chain_done | at least 1 | 1 | every corner | extracted cells |
| chain_cutoff | 0.93 to 1.07 MHz | 0.9757 MHz | slow | extracted cells |
| chain_code_error | at most 1 LSB | 1 LSB | slow | extracted cells |
| chain_code_match | at most 0.5 LSB | 0.025 LSB | typ | extracted cells |
| bias_startup_step | at most 2 us | 1.443 us | slow | extracted cells |
| model_code_error | at most 1 LSB | 1 LSB | slow | model |
| loop_error | at most 0.3 LSB | **0.306 LSB, open** | fast | extracted cells |
| reference_source_code | at most 0 LSB | 0 LSB | every corner | extracted cells |
| model_loop_code | at most 0 LSB | 0 LSB | every corner | model against extracted cells |
| ramp_phase_margin | at least 45 deg | 62.19 deg | fast | extracted ramp alone |
| bias_startup | at most 10 us | 0 us | every corner | extracted bias alone |
| comparator_offset | at most 1.6 mV | 0.8364 mV | typ, sigma of 20 samples | extracted comparator alone |
| replica_steps | at most 0.25 LSB | 0.1213 LSB | fast | extracted replica_bank alone |
| replica_units_9 | 15.6 to 16.0 units | 15.92 units | fast | extracted replica_bank alone |
| replica_units_24 | 15.6 to 16.0 units | 15.68 units | slow | extracted replica_bank alone |
| ladder_ratio | at most 0.1 % | 0.056 % | fast | extracted ladder alone |
| ota_ugbw | at least 120 MHz | 133.5 MHz | slow_cold | extracted integrator alone |

The rows from chain_done to model_loop_code are the project's own, each held to the specification's limit or a
budget of the architecture note. The last seven are judged on their cells alone. The calibrated codes are 15 at
typ, 10 at slow, 10 at slow_cold and 23 at fast, the nearest code except at slow, where the filter's exact code
lies 0.14 LSB under a rounding point and the loop sits 0.28 LSB high (9 is nearest, 0.975 MHz, within the limit).
The loop's distance from the rounding point is 0.002 LSB at typ, +0.28 at slow and slow_cold and -0.306 at fast,
because about 2 units of the ramp node's capacitance do not follow the MIM corner and the filter's cutoff follows
the OTA's bandwidth ([doc/design_review.rst](doc/design_review.rst), D4). The loop returns the same code from a
10 ohm and a 1 kOhm reference source at every corner and crossing, and the model's search returns the
transistor loop's code at every corner. At the five crossings of the specification's ranges the loop returns
the nearest code with at most 0.29 LSB of shift ([doc/crossings.rst](doc/crossings.rst)). In 16 fixed-seed
mismatch samples, 5 at slow and 13 at fast return the nearest code and the rest one code off
([doc/mismatch.rst](doc/mismatch.rst)). The worst integrator in every run is INT4 at code 31, which also drives
the output load. Output noise from .noise on the filter with the extracted cells, 10 kHz to 10 MHz, is 110 to
151 uVrms (no limit). ngspice has no periodic noise analysis, so the noise of the clocked loop is not included
and the figure is an estimate for the filter with tuning off.

The integrator takes 74,490 um2 (380 um by 196 um), the replica bank 26,077 um2 (twice, with its twin on the
comparator's reference), the ramp 21,598 um2, the ladder array 21,194 um2, the bias 7,899 um2 and the comparator
2,043 um2. Every cell passes DRC (zero errors in the kit's deck) and LVS. Six planted faults are caught: a half
unit's top plate left open in the integrator (LVS), a replica b4 unit drawn on the b3 group (LVS), one segment of
a ladder resistor drawn as a dummy (LVS), bits 3 and 4 of the code bus swapped at the filter (cutoff), the
replica's MSB group drawn with 8 units in schematic and layout alike (the model's code error) and the comparator
read on the strobe's own edge in the logic (the cocotb bench). The whole run took 24 minutes 55 seconds on 8
cores (128 CPU minutes) from a clean clone, of which the filter's fault phase took 8.5 minutes; the model records
ran on two of the cores during part of it. A second clean-clone run on commit 3538491, which adds the model
records, the design review's figures and a shared helper of the loop benches, gave the same values in every
configuration in 25 minutes 21 seconds (143 CPU minutes) with nothing else running, 9.5 minutes of it in the
filter's fault phase, where the replica's MSB fault runs the model bench at four corners.

![Integrator layout](doc/integrator_layout.png)

![Replica bank](doc/replica_bank_layout.png) ![Ramp](doc/ramp_layout.png) ![Ladder array](doc/ladder_layout.png)

![Comparator](doc/comparator_layout.png) ![Bias](doc/bias_layout.png)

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

Run each block's shortest bench at the crossings of the specification's ranges (outside CI, about 15 minutes on
three cores), with the results recorded in [doc/crossings.rst](doc/crossings.rst):

    make crossings

The records too long for CI use the model, built from block runs at each condition: the calibrated cutoff over
temperature and supply, and a fixed-seed Monte Carlo of the calibration, written to
[doc/model_records.rst](doc/model_records.rst). The comparator's kickback on the held ramp at codes 0, 16 and 31,
with a 10 ohm and a 1 kOhm reference source, is recorded in [doc/kick.rst](doc/kick.rst). The datasheet's curves
are drawn from the last `signoff run` (build/signoff/filter):

    make records
    make kick
    make plots

`make layout` draws every cell with its Magic script (layout/CELL.tcl, with the shared procedures of
layout/draw.tcl and layout/rows.tcl; the ladder array reads its segments from spice/ladder.spice, which
`python3 -m lpf.ladder spice/ladder.spice` writes), adds the resistor marker layer to its GDS, extracts it with Magic and merges each device's
fingers into the netlist that the benches simulate (layout/merge_devices.py). Resistor segments stay as drawn,
each with its contact heads, except in the integrator, whose folded resistors are merged. `make picture`
renders doc/CELL_layout.png from each GDS.

The calibration at slow and at fast in 16 fixed-seed mismatch samples each, with every cell extracted, is
recorded in [doc/mismatch.rst](doc/mismatch.rst) (about 15 minutes on three cores):

    make mismatch

## Blocks

| block | view | ports |
|---|---|---|
| bias | xschem/bias.sch, layout/bias.tcl | vdd vss ib_ota1..4 ib_ramp |
| ota | xschem/ota.sch (drawn inside the integrator) | inp inn outp outn sense cmgate vref ibias vdd vss |
| bank | xschem/bank.sch (drawn inside the integrator) | top sw b0..b4 vss |
| replica_bank | xschem/replica_bank.sch, layout/replica_bank.tcl | top b0..b4 prst vss |
| ramp | xschem/ramp.sch, layout/ramp.tcl | vref ibias en rst hold ramp sense cref vdd vss |
| comparator | xschem/comparator.sch, layout/comparator.tcl | inp inn clk out vdd vss |
| integrator | spice/integrator.spice, layout/integrator.tcl | inp inn outp outn topp topn sense cmgate vref ibias b0..b4 vdd vss |
| ladder | spice/ladder.spice (written by lpf/ladder.py), layout/ladder.tcl | inp inn g1p g1n g2p g2n g3p g3n g4p g4n v1p v1n i2p i2n v3p v3n outp outn rref vss |
| filter | spice/filter.spice | inp inn outp outn vref ib1..4 b0..b4 rref vdd vss |
| sar_logic | spice/sar_logic.spice | clk rst_n cmp code0..4 strobe ramp_rst plate_rst hold tune_en done vdd vss |
| tuning | spice/tuning.spice | vref ibramp rref clk rst_n done code0..4 vdd vss |
| lpf_top | spice/lpf_top.spice | inp inn outp outn vref clk rst_n done code0..4 vdd vss |
| tune_sar | rtl/tune_sar.sv | clk rst_n cmp, code[4:0] strobe ramp_rst plate_rst hold tune_en done |

The integrator's bank tops (topp, topn) leave the cell apart from the OTA outputs, and its common-mode sense
apart from the CMFB gate (sense, cmgate), so that a bench can open the differential and the common-mode loop on
the cell's ports; the filter joins each pair. Every leaf cell has an xschem symbol beside its schematic. The logic runs in ngspice's d_cosim (Icarus)
and reaches the analog blocks through the kit's sg13g2_buf_2 cells.
The kit's MOS subcircuits compute junction areas and perimeters from w, l and ng when none are given, so every
transistor carries them. The SPICE levels above the cells carry estimated wire loads between the cells; every drawn
cell carries its extracted ones.

## Benches

| bench | kind | figures |
|---|---|---|
| tune | lpf/bench/tune.py | calibration transient of lpf_top with 500 kHz and 1 MHz tones, then AC of the filter at the codes that bracket the tone ratio and around the nearest code: code, ideal_code, code_error_lsb, f3db_mhz (the filter in lpf_top, from the tone ratio mapped through the AC family), ac_f3db_mhz, tone_code, loop_error_lsb and loop_shift_lsb (the replica's crossing from the held ramps of the last two steps against the filter's exact code plus half a code), idd_off_ma |
| noise | lpf/bench/noise.py | quiet calibration and three with the supply square (rising edge on the strobe, falling edge on the strobe, 25 ns later): code_shift_lsb |
| ac | lpf/bench/ac.py | nearest code (predicted from mid-scale, then walked) and its neighbours: atten_2p5mhz_db, ripple_pp_db; noise_uvrms; recovery_us from every output at vdd |
| psrr | lpf/bench/psrr.py | supply to differential output at the nearest code: psrr_dm_100khz_db |
| chain | lpf/bench/chain.py | lpf_top from a 1 us supply ramp with rst_n at its end, then 250 kHz, 1 MHz and 2.5 MHz tones: done, code_error_lsb, f3db_mhz, tone_code_error_lsb, rejection_db |
| ota | benches/ota.sp, lpf/bench/ota_post.py | every slot with its own load at codes 0 and 31, fed from the bias cell, Tian probes on the cell's port pairs (differential at the bank tops, common mode at sense/cmgate combined with the tops): ugbw_mhz, pm_deg and cmfb_pm_deg (worst of every unity crossing, unwrapped phase), tail and cascode Vsd |
| ramp | benches/ramp.sp | pm_deg, mirror_ratio_0v, mirror_ratio_vref, mirror_ratio_0v5, rst_ohm, ramp_time_ns, hold_step_mv, start_step_mv, droop_mv, cref_tau_ns |
| loop | lpf/bench/loop.py | the tuning loop alone (bias, ramp, replica and twin, comparator, logic, Rref from the ladder array) calibrated from a 10 ohm and a 1 kOhm reference source: code_1k, code_10ohm, code_shift_lsb, replica crossings |
| ladder | benches/ladder.sp | every chain's resistance in one DC run: ratio_error_pct against Rref (signoff/ladder.toml) |
| startup | benches/startup.sp | settle_us from a 10 us supply ramp, settle_step_us from a supply step |
| comparator | benches/comparator.sp | a slow triangle across vref: offset_mv, hysteresis_mv, delay_ns, kick_mv (signoff/comparator.toml) |
| replica_bank | benches/replica_bank.sp | ramp-node capacitance at every code: lsb_ff, units_16, dnl_lsb, fixed_units at codes 0, 9, 16, 24 and 31 (signoff/replica_bank.toml) |
| sar_loop | benches/sar_loop.sp | comparator and logic against a bench ramp (`signoff sim` only) |
| model | lpf/bench/model.py, lpf/model.py | integrators in their ladder slots at every code, the replica's held ramp at every code with the loop's sequence, comparator offset, then the model against the filter's AC at the model's code and the model's code against the transistor loop's: max_error_db, code, nearest_code, loop_code, loop_code_error_lsb, f3db_mhz |
| logic | lpf/bench/logic.py, tests/logic/ | cocotb bench of tune_sar around the model (cases in tests/cases/logic/) and the Icarus reset test: tests, failures, reset_unknown_outputs |
| flow | lpf/bench/flow.py, flow/ | tune_sar through the stock OpenROAD flow for ihp-sg13g2, each corner timed alone with a 5 % derate: setup and hold slack at slow and fast, route_violations |
| kick | benches/kick.sp, records/kick.toml | the held loop's front end at codes 0, 16 and 31 with a 10 ohm and a 1 kOhm reference source: the kick on both inputs and the threshold shift it causes, against a stiff twin (`make kick` only) |

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). Design notes are in
[doc/design_review.rst](doc/design_review.rst), [doc/failures.rst](doc/failures.rst),
[doc/crossings.rst](doc/crossings.rst), [doc/mismatch.rst](doc/mismatch.rst),
[doc/model_records.rst](doc/model_records.rst) and [doc/kick.rst](doc/kick.rst).
