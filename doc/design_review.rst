Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and read only the
requirements and the plan. Each finding below was worked as a concrete case by hand and then checked against the
arithmetic before the plan changed. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With Rref C_nom equal to the 500 ns window the search keeps a bit only below the target, so it truncates.
       Typical lands on 15 where 16 is nearest and slow on 9 where 10 is nearest. Trimming Rref by half an LSB
       gives 0.41 LSB at slow and 0.62 LSB at fast, and fast then lands one code high.
     - blocks code_error
     - The replica bank is a cell of its own with 16 fixed units against 16.5 in the filter banks, so every
       threshold moves by exactly half an LSB and the search rounds. Rref is trimmed at typical only for the
       ramp-node parasitic. INT2 and INT3 are pre-distorted for the OTA bandwidth that the replica cannot see.
     - tune bench, code_error_lsb at every corner
   * - R2
     - A short-channel PMOS pair at a 0.6 V ladder common mode leaves its tail no headroom at slow_cold with the
       supply dipped to 1.055 V, and a short bank switch has about 40 mV of overdrive there.
     - blocks ota_ugbw, psrr and supply_noise_code at slow_cold
     - vref is 0.35 V. Every pair and switch at the ladder common mode has L of at least 1 um, where the
       threshold is lowest. Tail and cascode Vsd are held at 0.1 V or more at slow_cold.
     - ota and ramp benches print tail and cascode Vsd; slow_cold corner in every run
   * - R3
     - A PMOS-input StrongARM resets both outputs low, which forces a NAND latch to Q = Qb = 1, and a one-clock
       strobe then reads the same value at every step. The code ends at 0 or 31.
     - blocks every cutoff row
     - A NOR SR latch follows the StrongARM, and the strobe is high from edge 12 to edge 15 with the result read
       at edge 14.
     - tune bench (code against the AC search); sar_loop deck
   * - R4
     - The first strobe comes 1.75 us after reset while the bias may take 10 us to start, so the top bits are
       decided with almost no ramp current and the cutoff lands 11 to 27 % high.
     - blocks function and cutoff
     - tune_sar waits 64 clocks (4 us) after reset before the first step, and the bias settles within 3 us.
     - chain bench from a supply ramp with rst_n released at its end; startup bench
   * - R5
     - In the replica an off switch sees full drain voltage at Vgs = 0 and leaks 40 to 130 nA at 85 C against
       about 6 uA of ramp current. At ff, 85 C, 1.08 V this moves the code by 2 LSB together with R1.
     - blocks code_error at a crossing
     - The replica switches are one eighth as wide as the filter's. They get full gate drive from ground with
       no body effect, so their on-resistance stays close and their leakage falls eightfold.
     - crossing run at ff, 85 C, 1.08 V (make crossings, code 23 where 23 is nearest)
   * - R6
     - The offset of the V-to-I amplifier was left out, and a linear sum of the random terms reached 8.8 %
       against the 7 % limit. One LSB is only 2.5 % of C at the fast end.
     - degrades cutoff and code_error margins
     - Random terms are summed root-sum-square with sigma of at most 1.6 mV for the comparator and for the V-to-I
       amplifier, 0.4 % for the mirror and 0.2 % for replica against filter capacitance, about 2.3 % at
       3 sigma. The reset switch is at most 150 ohm at slow_cold.
     - cutoff_mismatch row (5 samples at typical); ramp bench rst_ohm
   * - R7
     - The 500 ns window is exactly five periods of the 10 MHz supply square wave, so a linear disturbance
       cancels and every strobe meets the same phase. One run measures one arbitrary phase.
     - worst case not measured
     - The noisy calibration runs twice, with a supply edge on the strobe and 25 ns later, and the worse code
       shift is reported.
     - noise bench at every corner
   * - R8
     - A mirror cascoded only on its output leg changes ratio with the supply, about 1.2 % between slow and fast,
       and bends the ramp below vref in the supply dip.
     - degrades code_error margin
     - Wide-swing cascodes on both legs, with Rref below the reference leg's cascode.
     - ramp bench prints mirror_ratio_0v and mirror_ratio_vref
   * - R9
     - With a constant-gm bias and MIM Cc the crossover rises 1.53 times from slow to fast while the second pole
       rises 1.31 times, so an OTA with 63 degrees at slow has 59.8 degrees at fast, code 31.
     - blocks ota_phase_margin at fast
     - The second pole is placed at 2.4 times the crossover at slow (about 2.0 at fast), about 1 mA per OTA.
     - ota bench at every corner, codes 0 and 31
   * - R10
     - The CPU estimate left out the chain, model and fault runs, about 90 CPU minutes against the 60 planned.
     - degrades CI margin
     - Benches are costed with the 4 us wait, tune and noise are separate benches so that mismatch samples do
       not repeat the noisy runs, and the first tune run is timed before more benches are added.
     - CI wall time recorded in the README

Two suspicions could not be shown by calculation and are kept as checks. The OTAs might lock with every output
high, where the common-mode loop acts only through the first stage: the ac bench starts the filter with every
integrator output at vdd and reports the time to return (recovery_us). A supply edge on the strobe is covered by
R7.

Second review of the plan
-------------------------

Two more cases were worked through the plan by hand. Both held and were fixed at their cause.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - The search waits 4 us after rst_n while bias_startup allows 10 us. A bias that is dead until 5.8 us at
       slow (exact code 9.6), with rst_n released as the supply ramp ends, clears bit 3 with no ramp current
       and ends at code 7 (1.11 MHz). startup (0 us after a 10 us ramp), chain (38 dB) and tune (which starts
       from a settled supply) all pass.
     - blocks cutoff
     - The startup bench also runs from a supply step with every node at zero and prints the real start-up
       (1.3 us at slow, the slowest corner), held to at most half the wait by a project row. The chain run
       starts from a 1 us supply ramp with rst_n released at its end, so the wait is shown at every corner.
       The wait stays at 64 clocks.
     - startup bench, bias_startup_step row; chain bench, chain_done and chain_code_error rows
   * - S2
     - The cutoff was measured on a second filter whose bits the bench set, so a miswired code bus inside
       lpf_top passed. With b4 tied to vdd the loop finds 10 at slow and the second filter reads 1.00 MHz,
       while the filter in lpf_top sits at code 26 (0.61 MHz).
     - blocks cutoff
     - tune and chain drive lpf_top with tones during calibration and turn the ratio at 1 MHz into a cutoff
       through the AC response of every code, so f3db_mhz is a figure of the whole circuit. A scratch copy with
       b4 tied to vdd read 0.626 MHz at slow.
     - cutoff row at every corner; planted fault code_bus_swap

Review of the first circuit
---------------------------

The landed circuit was read with its netlists, benches and CI logs, and a few runs were made on it. The
circuits held at the four corners; most faults lay in benches that could not fail.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - chain judged only its tone ratio. A comparator stuck at 1 ends at code 31 (0.68 MHz) and still gives
       about 57 dB, and a search that never ends passes.
     - bench cannot catch
     - chain is a command bench that prints done, the code, the code error and a whole-circuit cutoff from a
       1 MHz tone, each held by a project row. On scratch copies a comparator stuck at 1 failed chain_cutoff
       and chain_code_error, and done tied low failed chain_done.
     - chain bench at every corner
   * - C2
     - The ota deck took the wrapped phase at the last unity crossing only, so a loop at -190 degrees reads
       +170 and passes.
     - bench cannot catch
     - The deck writes the complex loop gains and the post takes the unwrapped phase, checks the sign where
       the loop gain is largest and returns the worst margin over every unity crossing, with tests.
     - ota bench; tests/test_measure.py and tests/test_ota_post.py
   * - C3
     - The ota bench loaded the INT3 slot, while INT4 also drives the 1 pF a side and 100 kOhm output load.
       With that load the margin was 55.0 degrees at fast and 59.2 at typ.
     - blocks ota_phase_margin at fast
     - The bench runs every slot with its own ladder load at codes 0 and 31 and reports the worst. INT4 at code
       31 is always the worst. The OTA's second stage is 1.5 times wider with 570 uA a side and its Miller
       capacitor is 0.8 pF (0.87 pF since the crossing ff, 85 C, 1.08 V was closed). The layout keeps the two bank
       tops apart.
     - ota bench in both configurations, every corner
   * - C4
     - The ota bench fed every OTA from an ideal 10 uA.
     - slow_cold figures unrepresentative
     - Each group of four integrators in the bench is fed from its own bias cell, as on the chip.
     - ota bench at every corner
   * - C5
     - The leaf cells that stay schematic carried no wire loads, and the replica plates add code-dependent
       capacitance to the ramp.
     - degrades code_error margin
     - Estimated wire loads at 0.1 fF/um were added to the replica top and plates (20 fF and 3 to 15 fF), ten
       nodes of the ramp and thirteen of the comparator, equal on both sides. Rref was trimmed again for zero
       loop error at typical.
     - tune bench at every corner
   * - C6
     - The noise bench never put the falling supply edge on the strobe.
     - worst case not measured
     - A third noisy calibration puts the falling edge on the strobe, and the worst of the three shifts is
       printed.
     - noise bench at every corner
   * - C7
     - The startup bench floored at 0 us.
     - bench cannot catch
     - See S1.
     - startup bench
   * - C8
     - At ff MOS with high R and C, -40 C, 1.32 V the loop returned code 11 where 10 is nearest.
     - degrades code_error margin
     - Nothing was specific to the crossing. The whole loop ran 0.2 LSB high, a bias left by the first Rref
       trim, and the filter's exact code there sits 0.17 LSB below a rounding point. With Rref trimmed for zero
       error at typical, the crossing returns code 10 in the nominal run and in all five mismatch samples
       (doc/crossings.rst).
     - crossing record (make crossings)

Also seen: the sar_loop bench loaded each code line with 1 pF where code4 drives about 7 pF of switch gates. It
now loads each line with its banks' gate capacitance. The comparator's kick moves vref by a few millivolts at the
strobe edge, and its balance against the ramp node holds at one code only. Its effect on the decision was measured
at codes 0, 16 and 31 at typ, slow and fast (doc/kick.rst, `make kick`, schematic). The comparator reads the ramp
high by 0.18 to 0.20 LSB at codes 0 and 16 and by 0.10 to 0.12 LSB at code 31, so the kick balances at none of
them, because the switched units reach the ramp node through their switches more slowly than the latch decides.
Its code-dependent part, about 0.08 LSB across the range, is left as it is and is stated in the datasheet. The
constant part is absorbed by the Rref trim.

Review of the drawn integrator, model, logic and flow
----------------------------------------------------

The signed-off circuit with the drawn integrator was read from a clean-clone CI run and a 16-sample mismatch run
of the tune bench at slow on the same build.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - All 16 mismatch samples at slow returned code 10 where 9 is nearest (0.9746 to 0.9764 MHz), so code_error
       met its limit only through a systematic error.
     - degrades code_error margin
     - The replica, ramp, comparator and bias are drawn and simulated extracted. The extracted replica carries
       parasitics that do not follow the MIM corner, and the filter banks' bit weights are not binary, so the
       loop's gain (Rref, now 213.5 um) and offset (18 fixed replica units) were trimmed together on the model
       over the four corners (failures.rst, "Loop two codes low with every cell extracted"). The tune bench
       returns the nearest code at all four corners (16, 9, 10 and 24 in the run on commit a26acec). At slow,
       10 of 16 mismatch samples return the nearest code and the other 6 return one above it, within the
       limit; the 0 LSB aim is not met under mismatch there. At two of the five crossings (fast_hot_low and
       slow_low_rc_hot) the loop returns the code above the nearest, also within the limit.
     - tune bench at every corner (code_error); doc/mismatch.rst (make mismatch); doc/crossings.rst
       (make crossings)
   * - D2
     - CI took 26.8 to 29.8 minutes, 7 of them in the fault phase, where the code-bus fault reruns the tune bench at
       every corner.
     - degrades CI margin
     - The tune bench is the shortest bench whose row the code-bus fault moves, so it was made cheaper. It maps
       the tone ratio through the two codes that bracket it, found by a walk, instead of sweeping all 32, and
       the calibration runs in steps of at most 2 ns (same codes and cutoff within 0.005 % at typ and slow_cold). The configurations
       run at the same time, so the drawn cells' single-threaded checks fill the cores that the faults leave.
       The clean-clone run on commit a26acec, with four more configurations, took 20 min 46 s on 8 cores (137 CPU
       minutes), 239 s of it in the filter's fault phase.
     - CI wall and CPU time in the README
   * - D3
     - The comparator's offset, the ramp's mirror ratio and the bias start-up had no drawn view and no DRC, LVS
       or extracted figure.
     - blocks sign-off of the loop's budget
     - Each is drawn, with a configuration of kind analog and one row on the block alone: ramp_phase_margin and
       bias_startup (locked), comparator_offset (20 samples, moved from the filter's configuration to the
       extracted comparator's) and replica_steps. A planted layout fault (a replica b4 unit on the b3 plate) is
       caught by LVS.
     - signoff/ramp.toml, bias.toml, comparator.toml, replica_bank.toml

Review of the drawn tuning loop
-------------------------------

The signed-off loop was read with its netlists, benches and layout scripts, and held-out runs were made on it:
the tune bench with a 10 ohm reference source, a reset pulsed in the middle of the search and 16 mismatch samples
at fast. Every locked row held, and the loop returned the nearest code at the four corners through a gain and
offset trim fitted on them. The findings and the plan that followed were then reviewed once more by hand (S1,
S2). The loop now integrates and holds, its reference sits on a twin of the replica, and Rref is drawn with the
ladder from one unit segment.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D4
     - The rounding came from Rref and the fixed replica units fitted to the four corners, with the comparator's
       decision time, its kick and the replica switches' Ron C folded in. At the two hot crossings with low R and
       C the loop returned 24 where 23 was nearest.
     - degrades code_error margin
     - The ramp integrates for exactly eight clocks between the two edges of one hold line and then holds, so the
       decision time and the slope drop out. Rref is the ladder's ratio (61.73 kOhm) and the replica's fixed
       part is counted at typical (14 units and a trim unit of 0.78). The loop's distance from the rounding
       point is now a figure: 0.002 LSB at typ, +0.281 at slow, +0.279 at slow_cold and -0.306 at fast in the
       clean-clone run on e6310ad, and -0.29 to +0.28 at the five crossings. It misses its 0.3 LSB row at fast. Three attempts are recorded:
       the first count of the fixed part (0.90 of a unit) gave -0.44 LSB at fast and +0.17 at slow; counting
       it at typical gave -0.311 and +0.291; a half-size dummy on the hold switch, which cut the held ramp's
       spread over the corners from 0.32 mV to 0.10 mV, gave -0.306 and +0.281. The rest is the ramp node's capacitance
       that does not follow the MIM corner (about 2 units: the replica's wiring and switches, the comparator
       gate, the ramp output and the wire), which moves the rounding point by about 0.1 LSB for each 10 % of
       MIM, and the OTA's finite bandwidth at slow, which lowers the filter's cutoff by about 0.16 LSB more than
       the replica sees. Both move with the corner, so no count at typical removes them. The row stays open in
       signoff/pending with its best figure.
     - tune bench (loop_error_lsb) at every corner; doc/crossings.rst; doc/mismatch.rst
   * - D5
     - The model was judged at its own code, and it returned one code below the transistor loop at typ and
       slow_cold.
     - blocks the model's use for calibration records
     - The model's replica figures are the held ramps at every code, from one transient with the loop's own
       sequence through kit buffers, against the comparator's reference. The model bench also runs the transistor
       loop (bias, ramp, replica and twin, comparator, logic and Rref) and prints the difference of the two
       codes, held at 0 by the row model_loop_code. In the run on e6310ad they agree at every corner (15, 10, 10
       and 23), and the model's magnitude agrees with the transistors within 0.073 dB.
     - model bench (model_loop_code) at every corner
   * - D6
     - Rref was 18 segments with 36 contact heads while each ladder resistor was one device with two, so the
       trim absorbed the heads' share at 25 C only, and drawing the ladder in segments would have lowered every
       cutoff by about 2 %.
     - degrades cutoff and code_error margin
     - Every ladder resistor and Rref are chains of one rppd unit segment (w = 1 um, 12 um body) with one shorter
       remainder, drawn as one array with every resistor's centroid at the array's centre and a dummy at each row
       end (layout/ladder.tcl). The filter and the loop simulate it extracted. A planted fault (one segment of
       r34p drawn as a dummy) is caught by LVS.
     - signoff/ladder.toml (ladder_ratio, 0.056 % at fast in the run on e6310ad)
   * - D7
     - With a 10 ohm reference source the loop returned 10 where 9 was nearest at slow and 25 where 24 was nearest
       at fast, because the kick's balance depended on the source.
     - degrades code_error margin
     - The comparator's reference reaches it through 12 kOhm in the ramp cell onto a twin of the replica,
       switched with the code, so that the kick meets the ramp node's own impedance at every code whatever the
       source. A fixed 8 pF was tried first and failed (failures.rst, "First decision read high with a fixed
       reference capacitor"). The kick record (make kick on 221571f) reads the ramp high by 0.12 to 0.20 mV (at
       most 0.022 LSB) at codes 0, 16 and 31, and moves by at most 0.007 mV between the two sources.
     - loop bench (reference_source_code) at every corner; doc/kick.rst (make kick)
   * - D8
     - A cleared bit's plate floated and was driven below vss at the next reset, and the charge that came back
       depended on the search path.
     - degrades code_error margin
     - The replica is switched on its top side with every bottom plate at vss, and a plate-reset line connects
       every group to the ramp node while the ramp is reset, so every group starts each ramp at 0 V whatever
       its bit and the search path.
     - model bench (ramp_start_mv at codes 1, 9, 16 and 24); replica_bank bench (replica_units_9,
       replica_units_24)
   * - S1
     - With the plate reset released on the ramp reset's edge, the off switches' channel charge lands on the
       floating ramp: 0.3 to 0.5 LSB.
     - degrades code_error margin
     - plate_rst falls at edge 2 and ramp_rst at edge 3, a clock apart, and the current starts at edge 4 when hold
       falls, so the ramp reset absorbs the plate switches' charge and the ramp starts from rest.
     - model bench (ramp_start_mv 20 ns after the ramp reset's release: -0.31 to -1.11 mV over codes 1, 9, 16 and
       24 at the four corners in the run on e6310ad, a charge of about 4 fC whatever the search path)
   * - S2
     - Off replica units hung their plate parasitic (9 to 113 fF a group) on the ramp node, 0.35 LSB between slow
       and fast.
     - degrades code_error margin
     - Top-side switches: an off group adds only its switches' junctions. The effective fixed units at codes 9 and
       24 are held within 15.6 to 16.0 units at every corner.
     - signoff/replica_bank.toml (replica_units_9, replica_units_24: 15.68 to 15.92 units in the run on e6310ad)
