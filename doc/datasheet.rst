Datasheet: self-calibrating 1 MHz channel-select filter
=======================================================

The filter is a fully differential, fourth-order, 0.5 dB Chebyshev active-RC low-pass filter with a -3 dB cutoff
of 1.00 MHz, built as a leapfrog ladder of four identical integrators on IHP SG13G2 (sg13_lv MOS, rppd resistors,
cap_cmim capacitors). A successive-approximation loop measures the RC product of a replica capacitor bank against
the 16 MHz clock after reset and sets one 5-bit code on all eight integrating banks, so the cutoff holds over
process, supply and temperature. Every block is drawn. The ramp integrates for exactly eight clocks and holds,
Rref and every ladder resistor are chains of one rppd segment in one array, so the loop's gain is their ratio, and
the replica's fixed part is 14 units and a trim unit of 0.78, counted at typical, which puts the search's
decision half a code above the filter's.

Pins
----

The top level is ``lpf_top`` (spice/lpf_top.spice). The tuning loop (spice/tuning.spice) is placed inside it,
and its logic ``tune_sar`` (rtl/tune_sar.sv) reaches the analog blocks through the kit's sg13g2_buf_2 cells.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - inp, inn
     - input
     - differential signal input, common mode 0.35 V
   * - outp, outn
     - output
     - differential output, common mode 0.35 V
   * - vref
     - input
     - 0.35 V reference for every OTA common mode, for Rref and for the comparator
   * - clk
     - input
     - 16 MHz clock
   * - rst_n
     - input
     - active-low reset; its rising edge starts a calibration
   * - done
     - output
     - high once the code holds
   * - code0 .. code4
     - output
     - the code on the banks, LSB first
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Reference
     - 0.35 V through at most 1 kOhm, decoupled on chip by a 73 um cap_cmim
   * - Clock
     - 16 MHz, edges of 1 ns or less
   * - Source
     - 100 ohm each side, input common mode 0.35 V
   * - Load
     - 1 pF each side and 100 kOhm differential

Calibration
-----------

The loop runs once after each rising edge of rst_n. Times count from the first clock edge after that edge.

.. list-table::
   :header-rows: 1

   * - Clock edge
     - Time
     - Event
   * - 0 to 63
     - 0 to 4 us
     - tune_en, ramp_rst, plate_rst and hold high while the bias and the ramp amplifier settle
   * - 64 + 16 k
     - 4 + k us
     - step k (k = 0 to 4) opens: trial bit 4 - k set, ramp and replica plates in reset, strobe low
   * - 66 + 16 k
     - 4.125 + k us
     - plate_rst low: each group keeps only its own bit
   * - 67 + 16 k
     - 4.1875 + k us
     - ramp_rst low: the ramp floats at 0 V
   * - 68 + 16 k
     - 4.25 + k us
     - hold low: vref / Rref charges the replica
   * - 76 + 16 k
     - 4.75 + k us
     - hold high: the current is steered to vss and the ramp holds
   * - 77 + 16 k
     - 4.8125 + k us
     - strobe high, the comparator decides the held ramp against its reference
   * - 79 + 16 k
     - 4.9375 + k us
     - decision read: the bit stays set while the ramp is above the reference
   * - 144
     - 9 us
     - done high, tune_en low, the code holds until the next reset

The ramp integrates for 8 clocks (500 ns) between the two edges of the hold line, so the loop sets the code at
which the replica's Rref C product crosses 500 ns, whatever the comparator's decision time. The comparator's
reference is vref through 12 kOhm onto a twin of the replica switched with the code, so its kick moves both
inputs alike for any reference source from 0 to 1 kOhm.

Characteristics
---------------

Every figure below comes from one clean-clone run of the project's CI (``signoff run`` on every configuration in
signoff/) on commit e6310ad, at the four corners of the specification: typ (tt, 1.20 V, 25 C), slow (ss, 1.08 V,
85 C, high R and C), slow_cold (ss, 1.08 V, -40 C, high R and C) and fast (ff, 1.32 V, -40 C, low R and C). The
view column says what was simulated. "Extracted cells" means that the integrator, ladder array, replica bank and
its twin, ramp, comparator and bias all come from their extracted layouts, with the wiring between the cells as
estimated loads. The last eight rows are judged on each cell alone. Mismatch rows use fixed seeds.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 12 16 16

   * - Row
     - Limit
     - Typical
     - Worst
     - Where
     - View
   * - cutoff
     - 0.93 to 1.07 MHz
     - 1.009 MHz
     - 0.9753 MHz
     - slow
     - extracted cells
   * - cutoff_stretch
     - 0.96 to 1.04 MHz
     - 1.009 MHz
     - 0.9753 MHz
     - slow
     - extracted cells
   * - cutoff_mismatch
     - 0.93 to 1.07 MHz
     - 1.005 to 1.007 MHz
     - 1.007 MHz
     - typ sample 4
     - extracted cells
   * - code_error
     - at most 1 LSB
     - 0 LSB
     - 1 LSB
     - slow
     - extracted cells
   * - supply_noise_code
     - at most 1 LSB
     - 0 LSB
     - 0 LSB
     - every corner
     - extracted cells
   * - supply_current
     - at most 10 mA
     - 5.987 mA
     - 5.987 mA
     - typ
     - extracted cells
   * - attenuation
     - at least 36 dB
     - 40.68 dB
     - 40.12 dB
     - slow
     - extracted cells
   * - ripple
     - at most 1.5 dB
     - 0.814 dB
     - 0.998 dB
     - slow_cold
     - extracted cells
   * - psrr
     - at least 40 dB
     - 66.5 to 88.8 dB
     - 57.71 dB
     - slow sample 8
     - extracted cells
   * - function
     - at least 36 dB
     - 42.16 dB
     - 42.16 dB
     - typ
     - extracted cells
   * - ota_ugbw
     - at least 120 MHz
     - 167.9 MHz
     - 130.3 MHz
     - slow_cold
     - extracted cells
   * - ota_phase_margin
     - at least 60 deg
     - 67.76 deg
     - 63.62 deg
     - fast
     - extracted cells
   * - cmfb_phase_margin
     - at least 45 deg
     - 62.35 deg
     - 57.52 deg
     - fast
     - extracted cells
   * - ramp_phase_margin
     - at least 45 deg
     - 68.14 deg
     - 62.19 deg
     - fast
     - extracted cells
   * - bias_startup
     - at most 10 us
     - 0 us
     - 0 us
     - every corner
     - extracted cells
   * - model_agreement
     - at most 0.5 dB
     - 0.0655 dB
     - 0.0732 dB
     - slow_cold
     - model
   * - logic_bench
     - at most 0
     - 0
     - 0
     - typ
     - RTL
   * - logic_bench_ran
     - at least 1
     - 145
     - 145
     - typ
     - RTL
   * - logic_reset
     - at most 0
     - 0
     - 0
     - typ
     - RTL
   * - flow_setup_slow
     - at least 0 ns
     - 41.08 ns
     - 41.08 ns
     - typ
     - routed logic
   * - flow_hold_slow
     - at least 0 ns
     - 0.6164 ns
     - 0.6164 ns
     - typ
     - routed logic
   * - flow_setup_fast
     - at least 0 ns
     - 41.77 ns
     - 41.77 ns
     - typ
     - routed logic
   * - flow_hold_fast
     - at least 0 ns
     - 0.1963 ns
     - 0.1963 ns
     - typ
     - routed logic
   * - flow_violations
     - at most 0
     - 0
     - 0
     - typ
     - routed logic
   * - chain_done
     - at least 1
     - 1
     - 1
     - every corner
     - extracted cells
   * - chain_cutoff
     - 0.93 to 1.07 MHz
     - 1.008 MHz
     - 0.9757 MHz
     - slow
     - extracted cells
   * - chain_code_error
     - at most 1 LSB
     - 0 LSB
     - 1 LSB
     - slow
     - extracted cells
   * - chain_code_match
     - at most 0.5 LSB
     - 0.025 LSB
     - 0.025 LSB
     - typ
     - extracted cells
   * - bias_startup_step
     - at most 2 us
     - 0.983 us
     - 1.443 us
     - slow
     - extracted cells
   * - model_code_error
     - at most 1 LSB
     - 0 LSB
     - 1 LSB
     - slow
     - model
   * - loop_error
     - at most 0.3 LSB
     - 0.002 LSB
     - 0.306 LSB (open)
     - fast
     - extracted cells
   * - reference_source_code
     - at most 0 LSB
     - 0 LSB
     - 0 LSB
     - every corner
     - extracted cells
   * - model_loop_code
     - at most 0 LSB
     - 0 LSB
     - 0 LSB
     - every corner
     - model against extracted cells
   * - ramp_phase_margin
     - at least 45 deg
     - 68.14 deg
     - 62.19 deg
     - fast
     - extracted ramp alone
   * - bias_startup
     - at most 10 us
     - 0 us
     - 0 us
     - every corner
     - extracted bias alone
   * - comparator_offset
     - at most 1.6 mV
     - 0.836 mV
     - 0.836 mV
     - typ, sigma of 20 samples
     - extracted comparator alone
   * - replica_steps
     - at most 0.25 LSB
     - 0.109 LSB
     - 0.121 LSB
     - fast
     - extracted replica alone
   * - replica_units_9
     - 15.6 to 16.0 units
     - 15.81 units
     - 15.92 units
     - fast
     - extracted replica alone
   * - replica_units_24
     - 15.6 to 16.0 units
     - 15.78 units
     - 15.68 units
     - slow
     - extracted replica alone
   * - ladder_ratio
     - at most 0.1 %
     - 0.003 %
     - 0.056 %
     - fast
     - extracted ladder alone
   * - ota_ugbw
     - at least 120 MHz
     - 172.3 MHz
     - 133.5 MHz
     - slow_cold
     - extracted integrator alone

The rows from chain_done to model_loop_code are the project's own. They hold the whole circuit from a supply
ramp, the bias start-up after a supply step, the model's own code error, the loop's distance from the rounding
point, its code with either end of the reference source's range and the model's code against the transistor
loop's to the specification's limits or the architecture note's budgets. loop_error is open at fast (0.306 LSB
against 0.3) and stands in signoff/pending. The comparator's offset, the replica's step linearity and effective
units and the ladder's ratio are held on their cells alone.

Curves
------

.. figure:: magnitude.png

   Filter AC at the calibrated code of each corner, extracted cells (tune bench).

.. figure:: calibration_spread.png

   Code and cutoff after calibration at the four corners and at the four crossings of the specification's
   ranges (tune bench; the crossings from the run recorded in crossings.rst). Red lines are the 7 % limits,
   orange dashed lines the 4 % stretch goal.

.. figure:: calibration_sequence.png

   One calibration of lpf_top at typ: the ramp against the comparator's reference, hold, the strobe, rst_n and
   done, and the code on the bus (tune bench, extracted cells).

.. figure:: model_agreement.png

   The model (dashed) against the transistor filter's AC at the model's calibrated code, and their difference,
   at every corner (model bench).

.. figure:: integrator_layout.png

   The integrator cell, 74,490 um2: the bank array with its dummy ring on the left, the switch row below it, the
   OTA column on the right.

.. figure:: replica_bank_layout.png

   The replica bank, 26,077 um2 (placed twice, once on the ramp and once on the comparator's reference): the
   filter's unit in a 7 by 7 core around b0's unit with a dummy ring, bottom plates at vss, group tops on
   tracks to their bit and plate-reset switches, and the trim unit in a corner of the core.

.. figure:: ramp_layout.png

   The ramp, 21,598 um2: interdigitated mirror, cascode and amplifier rows with dummies, the hold switches and
   their dummy in the cascode row, the 12 kOhm reference resistor and the 75 um compensation capacitor.

.. figure:: ladder_layout.png

   The ladder array, 21,194 um2: every ladder resistor and Rref as chains of one 12 um rppd segment in seven
   mirrored rows, each resistor's centroid at the array's centre, with a dummy at each row end.

.. figure:: comparator_layout.png

   The comparator, 2,043 um2: the cross-quad input pair and the latch mirrored about the axis, the NOR latch and
   buffer to the right.

.. figure:: bias_layout.png

   The bias, 7,899 um2: the beta-multiplier pair in one common-centroid row with its resistor, the PMOS mirror
   and the output sinks.

Noise, current and area
-----------------------

- Output noise, 10 kHz to 10 MHz, differential: 110 to 151 uVrms over the corners (ac bench, .noise at the nearest
  code with the extracted cells). ngspice has no periodic noise analysis and its devices are silent in
  transient, so this is the filter with tuning off. The tuning loop is idle once done is high.
- Supply current with tuning off: 5.99 mA at typ (tune bench, from the calibration transient). Each OTA with
  its CMFB takes about 1.5 mA at typ (ota bench).
- Area: the integrator is 74,490 um2 (380 um by 196 um), so the four integrators take about 0.30 mm2. The
  replica bank takes 26,077 um2 twice, the ramp 21,598 um2, the ladder array 21,194 um2, the bias 7,899 um2 and
  the comparator 2,043 um2, about 0.42 mm2 of drawn cells in all. The wiring between cells is not drawn.

Model
-----

The model (lpf/model.py) builds the leapfrog ladder from block figures taken at the corner it models. Each
integrator is measured in its own ladder slot at every code (lpf/bench/model.py), between two copies of the
extracted ladder array, one for the resistors into its virtual grounds and one for those on its outputs, with
every other node held at the common mode. From the slot's response H at 1 MHz and at 10 Hz it takes the
unity-gain frequency from the reference resistor, the Q at 1 MHz (Im(1/H) / Re(1/H)) and the OTA's DC gain.
Each integrator is then 1/T(s) = s/w_u + k2 s^2 + G_total/(G_ref A0), with k2 set so that the Q at 1 MHz is the
measured one, and the ladder x_k = T_k(s) (sum of r_kj x_j + r_k,in u) is solved at each frequency with the
prototype's coupling ratios. The replica's held ramp is measured at every code in one transient of the bias,
ramp, replica and its twin, comparator and Rref, driven through kit buffers with the loop's own step sequence,
against the comparator's reference at the same instant, and the comparator's offset from a slow ramp across
vref with both inputs on equal capacitance. The calibrated code is the model's own five-step search on those
held ramps. The same bench runs the transistor loop (bias, ramp, replica and twin, comparator, logic and Rref)
and compares the two codes.

- Agreement with the transistor filter's AC from 10 kHz to 2 MHz at the model's calibrated code: at most
  0.073 dB over the four corners (model bench, limit 0.5 dB).
- The model's code equals the transistor loop's at every corner (15, 10, 10 and 23), and its own nearest code
  at typ, slow_cold and fast; at slow both the model and the loop return 10 where 9 is nearest.
- The calibrated cutoff over temperature (-40 to 85 C) and supply (1.08 to 1.32 V) at typical process stays
  between 0.992 and 1.007 MHz in the model (codes 15 and 16), and the filter's own AC at those codes agrees
  within 0.066 dB. A Monte Carlo of 1000 draws a corner from the mismatch of the ramp (0.52 to 0.53 % sigma) and
  the comparator (0.78 to 0.90 mV sigma) lands every draw within 1 LSB of the nearest code and within 4 % of
  1.00 MHz at typ, slow and fast. The nearest code comes in 67 % of the draws at typ, 17 % at slow and 93 % at
  fast, where the loop's shift from the rounding point is 0.00, +0.28 and -0.31 LSB. Both records are in
  model_records.rst (``make records`` on 9a5a416).

Tuning logic
------------

tune_sar is a 5-bit successive-approximation register with a 64-clock wait, 16 clocks a step and done at clock
144. Within a step it drives plate_rst, ramp_rst, hold and strobe as in the calibration table, so the window is
set by the two edges of hold and the decision is read two clocks after the strobe rises. A self-checking cocotb
bench (tests/logic/tune_sar_bench.py) runs it in Icarus against the model's comparator for 145 cases: both ends
of the code range, every threshold between two codes from just below, at and just above, comparator offsets of
either sign, each edge of the step, a comparator that decides just before or just after the read, resets and
short reset pulses in the middle of a search and a second calibration after done. Every output is checked half
a clock after every edge. A reset test in Icarus (tests/logic/reset_tb.sv) checks every output for X and Z from
power-up and after resets at seeded points.

The stock OpenROAD flow for ihp-sg13g2 routes tune_sar at 16 MHz (flow/config.mk, flow/constraint.sdc) with the
slow and fast libraries, and each corner is then timed alone on the routed netlist with its RCX parasitics and
a 5 % derate. Worst setup slack is 41.1 ns and worst hold slack 0.20 ns, with no routing or antenna
violation.

Known limits
------------

- Rounding point: the loop's decision sits within 0.3 LSB of the filter's rounding point at typ, slow and
  slow_cold and at the five crossings, but 0.306 LSB low at fast, over the project's 0.3 LSB row (open in
  signoff/pending). About 2 units of the ramp node's capacitance do not follow the MIM corner (the replica's
  wiring and switches, the comparator's gate, the ramp output and the wire), and the filter's cutoff follows the
  OTA's bandwidth at slow, so the rounding point moves with the corner. At slow the filter's exact code lies
  0.14 LSB under a rounding point, and the loop returns 10 where 9 is nearest (0.975 MHz, within the 1 LSB
  limit). Under mismatch (mismatch.rst) 5 of 16 samples at slow and 13 of 16 at fast return the nearest code,
  and every sample is within 1 LSB.
- Kickback: the comparator's kick reads the held ramp high by 0.12 to 0.20 mV (at most 0.022 LSB) at codes 0,
  16 and 31, whatever the reference source from 10 ohm to 1 kOhm (kick.rst).
- The wiring between the cells is not drawn. It is simulated as the estimated loads of spice/lpf_top.spice,
  spice/tuning.spice and spice/filter.spice.
- Output noise is a .noise estimate of the filter with tuning off, as stated above.
