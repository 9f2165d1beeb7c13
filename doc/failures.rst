Design failures
===============

Each failure met while the blocks were designed, with its cause and the fix that went in. Figures come from
schematic simulations of the block's own bench unless a note says otherwise.

OTA and integrator
------------------

Loop gain read from closed-loop ratios
   Taking the loop gain as A times beta from two closed-loop runs failed, because the crossed bank passes signal
   straight from the virtual ground to the output and the measured A flattened near -1 at high frequency. The ota
   bench now uses Tian probes on an opened copy of the integrator.

Common-mode offset from unequal fingers
   The CMFB diode had 2 um fingers against 4 um in the loads, so they mirrored 11 % off and the output common mode
   sat 18 mV low. Every mirror now uses one finger width.

Soft CMFB tail at slow
   The CMFB tail had only 0.15 V of Vsd at slow, which left 32 mV of common-mode offset. The CMFB pair now runs at
   the input pair's current density, so both tails sit at the same Vsd.

Low DC gain
   With NMOS gm/gds of only 20 to 30 in this kit the OTA reached 49 to 52 dB. The first-stage NMOS loads are now
   cascoded (58 to 59 dB).

Cascode bias too high
   The cascode gate left 0.13 V of Vds at slow. The weak bias diode was widened from 1 um to 1.5 um.

Ladder latched with every output at vdd
   With the outputs high, the ladder resistors pull every virtual ground to 0.8 to 1.2 V and cut off the PMOS
   input pairs. A fixed 20 uA added to the CMFB diode kept the first-stage loads sinking about 50 uA, so nothing
   lifted the second-stage gates and the operating point of the whole filter settled at vdd, at typical and at
   slow. The CMFB diode is now fed only by its pair, so the loads cut off fully, and a one-unit PMOS bleed feeds
   each first-stage output. A recovery run from every output at vdd returns within 20 mV of 0.35 V in 43 to
   413 ns over the corners.

CMFB phase margin lost in the first lock-up fix
   Feeding the CMFB diode only 20 uA against a 5.75 to 1 load ratio halved its gm and moved the cmfb pole down to
   the common-mode crossover (16 to 31 degrees at slow_cold, 1.055 V). The diode now takes 40 uA a side at an
   exact 11 to 4 ratio, and a 3.2 kOhm resistor between the split CMFB tails sets the loop gain.

Common-mode offset from the degenerated CMFB pair
   The next cut sat 48 to 70 mV low, because the diode's 3.65 um fingers did not match the loads' 2 um fingers and
   the degenerated pair turns each microampere of error into about 10 mV. Diode and loads now share the 2 um
   finger, and the offset is within 6 mV.

Bias and ramp
-------------

Single-stage V-to-I amplifier out of headroom
   A five-transistor amplifier driving the mirror gate must sit at vdd - Vsg, 0.82 V at fast, above its own
   PMOS tail, so an input device went into triode and left 5.7 mV of offset. The amplifier is now a symmetrical
   OTA whose output level does not depend on the input common mode.

Systematic offset of the symmetrical OTA
   The PMOS mirror diode sat at Vsg = 0.85 V against 0.55 V of Vsd on the output device, and channel-length
   modulation gave 3.4 mV of offset at typical and 16.7 mV at slow. Both devices now run at one current density
   and the offset is under 0.2 mV.

Ramp start-up deadlock at slow_cold
   The cascode-bias sink took its gate from the vref-side branch, which is off while the sense node is low, so
   the cascodes never turned on. The gate now comes from the sense-side branch.

Current drawn with en low
   A pull-up on the ibias diode gate let the bias sink draw 10 uA while disabled, and an earlier drain-side
   switch lacked gate drive at slow_cold. One PMOS supply switch now sits in the shared source of the ibias diode
   and the tail, and the off current is under 4 nA at every corner.

Ramp loop margin lost to a larger amplifier
   Widening the input pair and lengthening the loads for offset lowered the inner poles and left 36 to 45 degrees
   at fast. The loads went back to 1 um / 8 um and the compensation capacitor grew to 75 um square (57 degrees).

Comparator and tuning logic
---------------------------

Comparator kickback on vref
   With 2 pF on vref the input pair's kick at the strobe edge moved vref more than the 8 pF ramp node, by over
   10 mV, and the loop returned 12 where 14 was right. vref is now decoupled with about 8 pF, as large as the
   ramp node.

Hysteresis from the latch load
   The NOR latch loaded the two StrongARM outputs differently depending on its stored state, which gave 2.7 mV of
   hysteresis at fast. A two-inverter buffer now sits on each StrongARM output, and both reset to one state every
   cycle (0.33 mV, the resolution of that test).

Unknown band of the input bridge
   A gap between in_low and in_high of an adc_bridge gives an unknown on clk, which Icarus counts as two rising
   edges. Both thresholds are set to vdd/2.

Comparator offset over budget
   Larger latch devices raised the offset sigma (5.6 mV with both cross-coupled pairs at 8u/1u), so the latch went
   back to 4u/0.5u. The offset sigma is still about 1.9 mV in ten hand-run mismatch samples against a 1.6 mV
   budget. It stays listed in signoff/pending.

Whole circuit
-------------

Logic image not found by d_cosim
   ngspice lowercases the sim_args of d_cosim and expands no variable in it, so a deck written by a bench script
   could not open the compiled tune_sar. Every such deck now reaches the project through a link named $root in its
   run folder, which matches the lowercased path whatever the case of the real one.

Operating point lost with a wave on the supply
   At slow the calibration with the 10 MHz square on the supply failed every operating-point method and fell back
   to a transient operating point, while the quiet run of the same circuit converged. Every calibration now starts
   from zero with the supply up (uic), as at power-up, so the quiet and the noisy runs start alike and no latch is
   left undecided by a failed operating point.
