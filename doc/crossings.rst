Corner crossings
================

The four locked corners pair each process corner with its own end of supply, temperature and passives. The
specification's ranges also allow the crossings below, where those ends meet the other way. Before the corners
count as closed, the shortest bench of each block runs once at every crossing. These runs are kept out of CI.
The crossings are corners of crossings/crossings.toml, which includes signoff/filter.toml, and `make crossings`
runs the ota, ramp, startup, comparator, tune and loop benches at all five and writes each bench's log and tables
under build/crossings/. It also runs the five mismatch samples of the tune bench at fast_high_rc_cold.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - R and C
     - Temperature
     - Supply
   * - slow_cold (locked corner)
     - ss
     - wcs
     - -40 C
     - 1.08 V
   * - fast_hot_low
     - ff
     - bcs
     - 85 C
     - 1.08 V
   * - slow_low_rc_hot
     - ss
     - bcs
     - 85 C
     - 1.08 V
   * - slow_low_rc_cold
     - ss
     - bcs
     - -40 C
     - 1.08 V
   * - fast_high_rc_cold
     - ff
     - wcs
     - -40 C
     - 1.32 V

Results
-------

The figures below come from one run of `make crossings` on commit 221571f with every cell drawn and extracted:
the integrator, ladder array, replica bank and its twin, ramp, comparator and bias. The loop integrates and
holds, Rref is the ladder's ratio and the replica's fixed part is counted at typical. The limits are the
specification's and the project's. The comparator's offset row is a sigma over mismatch samples on the extracted
comparator alone (signoff/comparator.toml), so at the crossings the comparator bench prints its nominal figures
only, which have no limit. Every block met every row at every crossing, and the loop returned the nearest code
at all five.

.. list-table:: Tune bench
   :header-rows: 1

   * - Crossing
     - Code
     - Nearest
     - Loop shift (LSB)
     - Cutoff (MHz)
     - Idle current (mA)
   * - slow_cold
     - 10
     - 10
     - +0.279
     - 0.994
     - 3.67
   * - fast_hot_low
     - 22
     - 22
     - -0.290
     - 1.009
     - 8.32
   * - slow_low_rc_hot
     - 22
     - 22
     - -0.229
     - 1.01
     - 7.78
   * - slow_low_rc_cold
     - 23
     - 23
     - -0.275
     - 1.005
     - 4.72
   * - fast_high_rc_cold
     - 10
     - 10
     - +0.241
     - 0.996
     - 4.52

The loop shift is the distance of the loop's crossing from the filter's rounding point (positive is high). It
stays within the 0.3 LSB row at every crossing, with the sign of the MIM corner: high with high R and C, low
with low R and C, because the ramp node's capacitance that is not MIM counts more when the MIM is small. The
five mismatch samples at fast_high_rc_cold all returned code 10, the nearest (cutoffs 0.9918 to 0.9937 MHz),
with loop shifts of +0.033 to +0.313 LSB.

The loop bench returned the same code with a 10 ohm and a 1 kOhm reference source at every crossing (10, 22, 22,
23 and 10). The two sources moved the replica's crossing by 0.003 to 0.007 LSB.

.. list-table:: OTA bench, worst slot and code
   :header-rows: 1

   * - Crossing
     - Unity gain (MHz)
     - Phase margin (deg)
     - CMFB margin (deg)
   * - slow_cold
     - 130.2
     - 71.3
     - 61.1
   * - fast_hot_low
     - 179.9
     - 62.0
     - 57.4
   * - slow_low_rc_hot
     - 163.7
     - 64.7
     - 50.3
   * - slow_low_rc_cold
     - 167.5
     - 63.9
     - 53.5
   * - fast_high_rc_cold
     - 165.9
     - 71.2
     - 65.3

The differential loop's worst case is INT4 at code 31 everywhere, and the common-mode loop's worst is INT1 or
INT4. The integrator did not change, and neither did these figures.

.. list-table:: Ramp, startup and comparator benches
   :header-rows: 1

   * - Crossing
     - Ramp loop margin (deg)
     - Mirror ratio at vref
     - Bias settling after a step (us)
     - Comparator delay (ns)
     - Kick on the input (mV pp)
   * - slow_cold
     - 68.4
     - 1.0000
     - 0.95
     - 7.8
     - 11.1
   * - fast_hot_low
     - 69.8
     - 0.9985
     - 1.34
     - 6.6
     - 18.1
   * - slow_low_rc_hot
     - 71.7
     - 0.9999
     - 1.39
     - 8.9
     - 14.0
   * - slow_low_rc_cold
     - 68.4
     - 1.0000
     - 0.96
     - 7.8
     - 13.0
   * - fast_high_rc_cold
     - 63.7
     - 1.0000
     - 0.43
     - 4.0
     - 23.5

The ramp loop needs 45 degrees and the bias 2 us after a step. The bias settles before the end of the 10 us
supply ramp at every crossing (settle_us is 0). At fast_hot_low the reset switch's leakage lowers the mirror
ratio at vref to 0.9985 and lets the held ramp droop by about 0.26 mV in 125 ns, about 0.05 LSB.

Misses found at the crossings and closed
----------------------------------------

An earlier run of the crossings, on the integrator as it was drawn first and with the other cells as
schematics, left two misses.

- The integrator's loop margin at fast_hot_low was 59.98 degrees in INT4 at code 31, against the 60 degrees of
  the specification. The Miller capacitors grew from 23 um to 24 um (0.87 pF), for 62.1 degrees now.
- The ota bench did not run through at slow_low_rc_hot. It read the common-mode loop at the CMFB reference gate,
  which stands for the loop only while the two CMFB halves reject their own common mode, and their tails are
  soft at this crossing. The cell now opens the common-mode loop at a port pair, and the loop measured there had
  26 degrees at slow_low_rc_hot and 43 degrees at slow_low_rc_cold. The CMFB was scaled by 1.5 at the same
  current density and its sense bypass grown to 0.6 pF, for 49.5 and 53.9 degrees now (failures.rst, "Common-mode
  margin at low R and C").

Code 1 LSB high at fast_high_rc_cold
------------------------------------

The circuit as it first landed (schematic integrator) returned code 11 at fast_high_rc_cold, where 10 is nearest
(1.0125 MHz at 10, 0.9759 MHz at 11), and its five mismatch samples spread from 9 to 11. The other three crossings
returned the nearest code.

We located the error with two hand-run decks. The first is the filter's AC response at every code, from which the
filter's continuous code for 1.00 MHz follows by interpolating 1/f. The loop must land 0.5 above it, because the
replica's 16 fixed units sit half a unit under the filter's, and the search truncates. The second is a transient
of the bias, ramp, replica and comparator with the logic's timing at a fixed code, with a stepped offset source
in series with the comparator's vref input. The step at which the decision flips gives the ramp as the comparator
sees it, and the ramp at the strobe edge is read in the same run. Two neighbouring codes then give the loop's own
continuous code.

.. list-table:: The loop as landed (LSB)
   :header-rows: 1

   * - Corner
     - Filter's code plus 0.5
     - Loop's code
     - Ramp at the strobe edge alone
     - Comparator's shift
   * - typ
     - 16.14
     - 16.38 (+0.24)
     - 15.74 (-0.40)
     - +0.64
   * - fast_high_rc_cold
     - 10.83
     - 10.98 (+0.15)
     - 10.44 (-0.40)
     - +0.54

The ramp side at the strobe edge is off by the same 0.40 LSB at the crossing and at typical. That figure holds
the ramp current, the mirror, Rref against the ladder resistors, leakage and charge of the replica, and the OTA's
bandwidth as it moves the filter's code, and together they are no different at this crossing. The comparator's
shift (its kick on the undriven ramp node and the ramp's travel during its decision) is also alike. The whole loop ran
about 0.2 LSB high at both corners, a bias left by the Rref trim, which had only to round typical to code 16. At
this crossing the filter's exact point lies 0.17 LSB under a rounding point, so 0.15 LSB in the hand deck and a
little more in the whole circuit were enough for code 11.

Two more faults showed on the way:

- The comparator's offset was far over the 1.6 mV budget. Of 20 samples on benches/comparator.sp, 17 fell within
  its 8 mV span with a sigma of 4.4 mV and three fell outside. This accounts for the spread from 9 to 11, since
  one LSB is 13 mV of ramp at this code.
- The comparator's shift varied from 0.29 LSB (slow_cold) to 0.97 LSB (fast) over the eight corners. It grew with
  the supply and the speed of the MOS, as did its kick on vref (11 to 31 mV peak to peak). vref is driven through
  1 kOhm and recovers before the decision, while the ramp node is not driven and keeps its share.

The fixes went into the comparator and the ramp. The comparator's input pair is now 32 um by 0.5 um behind a
2 um by 1 um tail, so it runs in moderate inversion and divides the latch's mismatch down. Its offset sigma is
1.13 mV at typical and 1.26 mV at fast_high_rc_cold (20 samples each), and its shift lies between 0.22 and 0.34 LSB at the eight corners. With the estimated wire loads added to
the replica, the ramp and the comparator, Rref was retrimmed from 241.3 um to 238.4 um for zero code error at
typical. Against the schematic filter the loop's error then lies between -0.05 LSB (fast_high_rc_cold) and
+0.41 LSB (slow_low_rc_hot) at the eight corners, and at fast_high_rc_cold the loop's code is 10.79 against
10.83. The crossing run above returns code 10 there.
