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
     - crossing run at ff, 85 C, 1.08 V (listed as pending until it is run)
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
