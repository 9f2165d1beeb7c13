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

Phase margin lost to the output load
   The ota bench loaded only the INT3 slot. With INT4's own load (1 pF a side and 100 kOhm) the differential
   margin at code 31 was 54.2 degrees at fast and 58.7 at typ. A larger nulling resistor (1.5 to 2.5 kOhm) lifted
   INT4 but cost the lightly loaded slots up to 40 degrees. The second stage and its current source were widened
   1.5 times (570 uA a side) and the Miller capacitor grown to 0.8 pF: 66 degrees at fast and 65 at ff, 85 C,
   1.08 V on the schematic, with the unity-gain frequency at 163 MHz at slow.

Bank tops coupled across the array
   The first layout put both banks in a checkerboard with a top strap of each bank in every row. The two tops
   (the integrator outputs) had 301 fF between them, which loads the differential loop as 0.6 pF a side, and the
   extracted margin fell to 58.2 degrees at fast. Moving the straps into the row gaps only halved it, because the
   TopMetal1 pads of a checkerboard face the other bank on four sides. Whole rows per bank (p n n p p n n p)
   with one strap a row over its own pads bring the coupling to 28 fF and the margin to 61.5 degrees.

Extracted netlist eight times slower
   Magic writes every finger and every resistor segment as a device of its own, about 300 transistors a cell,
   and a calibration transient took 12 minutes against 1.5 on the schematic. The simulated netlist now merges
   fingers that share all their nets and chains of resistor segments (layout/merge_devices.py), keeping every
   parasitic capacitor, and the transient takes about 2 minutes.

Slow operating points on the extracted cells
   Newton from zero failed on the extracted filter and fell back to gmin stepping, 40 to 60 s for each
   operating point, so a sweep over 32 codes took 20 minutes. The benches now start the bias nodes on the side
   of the running state and the ladder nodes at 0.35 V with .nodeset, and the operating point takes a few
   seconds.

Cutoff lowered by the extracted cell
   With the extracted integrator the cutoff at code 16 fell 1.2 % at typical (0.977 MHz), so the loop's code
   stood 1 LSB above the nearest at typical and at slow. Every ladder resistor is now 1.23 % shorter.

Common-mode loop read at the reference gate
   The ota bench took the common-mode loop gain from an injection at vref, the gate of the CMFB's reference
   half, which equals the loop only while the two degenerated halves reject their own common mode. At ss,
   85 C, 1.08 V with low R and C their tails sit at 0.17 V and the reading fell to a DC gain of about one, so
   the bench rejected the run, while the common-mode offset (12 mV) showed a strong loop. The cell now brings
   the sense midpoint and the CMFB gate out as a port pair (sense, cmgate) that the filter joins, and the bench
   opens the loop there with Tian's probe. A second common-mode loop runs from the outputs through the bank
   tops and the ladder back into the input pair, with a gain above one, so the bench also probes the tops in
   common mode and combines the two into the whole loop as the outputs see it.

Common-mode margin at low R and C
   Measured at the port pair, the common-mode loop had 26 degrees at ss, 85 C, 1.08 V with low R and C and
   43 degrees at the same corner cold, against 45. The CMFB was scaled by 1.5 at the same current density
   (tails 24 um, diodes and their cascodes 12 um, pair 45 um), which stiffens the diode and moves the pole at
   its gate up, and the sense bypass capacitors grew from 0.2 to 0.6 pF. The worst margin is now 49.5 degrees
   at that corner (extracted cell). A larger bypass alone gave 42 degrees, and a different degeneration
   resistor made it worse.

Differential margin at ff, 85 C, 1.08 V
   INT4 at code 31 had 59.98 degrees at that crossing. The Miller capacitors grew from 23 um to 24 um
   (0.87 pF), which gives 62.1 degrees there with the CMFB change, at the cost of the unity-gain frequency at
   slow (146 to 134 MHz, against 120). A longer nulling resistor was tried first and is not robust: 4.4 um
   gave 0.6 degrees more, 5.2 um dropped the margin to 35 degrees.

Operating points of the ota bench at slow_cold
   With the larger CMFB the seven operating points of the ota bench each needed gmin stepping at slow_cold,
   nine minutes a run. The OTA's inner nodes are now started near their running state with the bias nodes,
   and the run takes 2.5 minutes again.

Layout
------

Gate bars too close to the strips
   With conn_gates and full via coverage, the generator's Metal2 gate bar sat 0.105 um from the strip ends
   (M2.b). The devices are drawn with viasrc 90 and viadrn 90.

Resistor ends shorted
   R1 and R2 are single pieces, so both end connections rose at the same x and shorted firstp to zerop (seen
   by LVS). The first end now jogs sideways on Metal3.

Small via pads
   0.3 um pads on the inner metals broke minimum area (M2.d, M3.d, M4.d). They are now 0.4 um.

N-well gaps between PMOS pieces
   The generator's own wells on neighbouring PMOS pieces were 0.4 um apart (NW.b needs 0.62 um). One n-well
   now covers each group of PMOS devices.

Resistors not seen by LVS
   Magic writes rppd without EXTBlock, and LVS then reports no device. layout/extblock.py adds it over each
   resistor body in the GDS.

Vias near the MIM
   Via4 must stay 0.81 um from a MIM (MIM.i) and TopVia1 1.17 um from the MIM contact. Bottom plates leave by a
   Metal5 tab, and the OTA's capacitor tops by Metal6 to a TopVia1 beside the plate.

Interdigitated pairs shorted to vss
   Single-finger interdigitated segments put the gate riser within 0.2 um of the bulk via stack at the edge of
   the group, which shorted cmfb and vcas to vss. The bulk riser moved to the left of each group. The single
   fingers also unshared the drains and lengthened parallel tracks, so the pairs now alternate in two-finger
   segments that share a drain, with a quiet track between the two halves of each pair.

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
   back to 4u/0.5u. The comparator bench then showed a sigma of 4.4 mV over 20 samples, not the 1.9 mV of ten
   earlier hand-run samples. The PMOS pair ran at about 0.45 V of overdrive behind a strong tail (gm/Id near 4),
   so latch and reset mismatch reached the input almost undivided. A 2u/1u tail with a 32u/0.5u pair of the same
   area brings the sigma to 1.13 mV. A weaker 1u/2u tail gave 0.77 mV but decided too slowly.

Decision time as code error
   The ramp keeps rising while the comparator decides, so its decision time shifts the loop. A 6 to 13 ns decision
   moved the loop by 0.26 to 0.70 LSB depending on the corner and left fast one code low. The present comparator
   decides in 3 to 7 ns, a shift of 0.22 to 0.34 LSB.

Kickback that varies with the corner
   vref recovers through its 1 kOhm source, but the undriven ramp node keeps its share of the kick. With the first
   comparator the resulting shift ran from 0.29 LSB at slow_cold to 0.97 LSB at fast. The smaller pair of the
   present comparator kicks less.

Biased Rref trim
   The first Rref trim only had to round typical to code 16, and it left the loop 0.24 LSB high. At ff MOS with
   high R and C, -40 C, 1.32 V the filter's exact code sits 0.17 LSB below a rounding point, so the loop returned
   11 where 10 was nearest. Rref is now trimmed for zero loop error at typical (61.30 kOhm), and that crossing
   returns 10 in all five mismatch samples.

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

Cutoff measured on a second filter
   The tune bench took the code from lpf_top and the cutoff from a separate filter whose bits the bench set, so
   a miswired code bus passed: with b4 tied to vdd inside lpf_top the loop found code 10 at slow and the bench
   read 1.00 MHz, while the filter in lpf_top sat at code 26 (0.62 MHz). The cutoff now comes from tones on
   lpf_top's input during calibration, mapped to a cutoff through the AC response of every code.

Chain run that could not fail on the search
   The chain judged only the ratio of its two tones, so a comparator stuck at 1 (code 31, 0.68 MHz, 56 dB)
   and a search that never ended both passed. It now judges done, the code against the nearest code and the
   tone-equivalent code against the code on the bus.

Tone ratio folding back above 1.2 MHz
   Above about 1.2 MHz both tones sit in the passband ripple and the ratio folds back, so one ratio maps to two
   cutoffs. The mapping uses only the branch rising from the lowest cutoff, and a ratio on the fold maps above
   1.07 MHz either way.

Start-up hidden by the supply ramp
   The startup bench measured from the end of a 10 us supply ramp and printed 0 us at every corner. A supply
   step shows the real start-up, 1.3 us at slow against the 4 us wait.

Time reversal in the logic co-simulation
   On the extracted netlist d_cosim reports a step that the analog solver took back after the logic had
   advanced (67 ps at the first clock edge after reset). The logic sequence of that run was checked and
   intact, so reversals up to the calibration's largest step (0.5 ns) are tolerated and longer ones fail.


Model and tuning logic
----------------------

Replica figures refused on a faulty circuit
   The model first required the replica's ramp times to rise with the code. With the replica's MSB group
   drawn at 8 units (the planted fault), code 16 charges faster than code 15, and the model bench stopped
   instead of predicting the wrong code. The model now rejects only a figure that is not a number or lies
   outside 10 ns to 10 us, and predicts code 24 at typ for that circuit, as the transistor loop returns.

Model code one below the loop at fast
   At fast the replica at code 24 reaches vref 0.54 ns after the 500 ns window, so the model's search clears
   bit 3 where the transistor loop keeps it (code 23 against 24). The model takes the window as exactly eight
   clocks, while the comparator samples a little after the strobe's buffered edge. The model's magnitude is
   compared at its own code, so the agreement row is unaffected, and the difference is stated in the datasheet.

Hold margin of the routed logic
   With the flow's hold margin at 0.1 ns, the fast corner timed alone came out 1.2 ps short of it, because
   the flow repairs hold with both corners in one session. The margin is now 0.2 ns, which leaves 0.20 ns of
   hold slack at fast.

Drawn loop cells
----------------

Loop two codes low with every cell extracted
   With the replica, ramp, comparator and bias drawn, the tune bench returned 14, 8, 9 and 21 where 16, 9, 10 and
   24 were nearest (typ, slow, slow_cold, fast). The extracted replica carries about 1.5 units more fixed
   capacitance on the ramp node than its schematic did (its top plates, the off units' floating plates and the
   ramp output), and the simulated Rref gained its contact heads (below). Those parasitics do not follow the MIM
   corner, so the replica's offset against the filter moves from 18.4 units at slow to 18.9 at fast, and no single
   trim held all four corners. Before the drawing the loop already sat 0.18 LSB high at slow and 0.2 LSB low at
   fast against the filter, because the filter banks' own bit weights are not binary (b3 +0.08 LSB, b4 -0.13 LSB).
   The fix trims the loop's gain and offset together, both fitted on the model's block runs at the four corners:
   Rref is 213.5 um (was 238.4 um) and the replica's fixed part is 18 units (was 16), the two spare core sites
   of its array. The model then puts the replica's exact code 0.17 to 0.37 LSB inside the nearest code's band at
   every corner, counting the comparator's kick, and the tune bench returns the nearest code at all four.

Rref short by its contact heads in simulation
   The merge script joined a folded resistor's segments into one device of the summed length, which keeps only
   two of its contact heads. Rref is drawn as segments of 12 um at most, each with two heads of 35 ohm, so the
   simulation left out 2 % of its resistance. Segments are now simulated as drawn in every cell but the
   integrator. There the segments of the common-mode sense resistors made the OTA bench's operating points fall
   back to transient, 6 times slower, so its chains stay merged and those resistors are simulated 2 % low.

Replica row that no layout could meet
   The replica's first row bounded its capacitance at code 16 to 32 +- 0.5 steps of its own LSB. An off unit's
   floating plate adds its parasitic to the ramp node, and the bottom plate of one bare unit already has 3 fF to
   the substrate, which gives 32.5 to 32.6. The row now bounds the step between neighbouring codes to within
   0.25 LSB of the mean step, the linearity that the search's rounding margin needs.

Comparator offset from neighbouring tracks
   The first drawn comparator had 2.3 to 5.1 mV of offset with none on the schematic. The outp gate track ran
   beside the clock track and outn beside vdd. outp and outn now run as a pair that swaps at the axis in both
   channels, in opposite senses, so each net has the same neighbours and the nominal offset is 0.000 mV.

Bias resistor drawn 2 um short
   The segment length of the bias resistor was worked out as 38 / 4 in integer arithmetic, which gave 36 um in
   place of 38 um. It is now computed in floating point.

Net split at the bias start-up
   The start-up net reached the upper tracks as a drain and the lower tracks as a gate, and nothing joined the
   two. It now has a spine of its own.

Kit generator metal on narrow devices
   On devices of 1 um or less the kit's generator puts Metal2 gate bars 0.12 to 0.165 um from the drain strips and
   draws bars under the minimum area. Such gates are drawn with Metal1 bars only, contacts get their own Metal2
   pads, and short bars grow outward. In the comparator a 0.4 um gap between devices then shorted two nets
   through those pads, so devices there sit 0.6 um apart.

Stale wires after deleting the wire loads
   Deleting only the estimated wire-load symbols left their wires in the schematic, and xschem exited 10 though it
   wrote the netlist, which stopped make. The wires went too.

Integrate and hold
------------------

Ramp loop margin with Rref outside the cell
   With Rref moved into the ladder array and about 100 fF of wire on the sense node, the V-to-I loop kept only
   49.8 degrees at fast, because the larger Rref and the wire bring the sense pole near crossover. One unit segment
   of rppd (3.15 kOhm) in series with the compensation capacitor puts a zero near 6 MHz, which gives 62.5 degrees.

Charge from the hold switch
   A 2 um / 1 um NMOS between the cascode and the ramp injected -1.2 to -1.8 mV into the held ramp when it opened.
   At 1 um / 0.5 um it injects -0.4 to -0.7 mV and still passes the ramp current up to 0.52 V at slow_cold. A
   0.6 um / 0.3 um switch lost the current above about 0.5 V and was not kept.

Slow hold edge from long gate lines
   The hold inverters first drove the steering gates along spines, with 66 fF on the integrate line. They now sit in
   the cascode row with short jumpers (13 fF).

Two jumpers on one track
   Two jumpers placed at the same x joined the dump and integrate lines. The extracted netlist showed it before LVS
   did. Jumpers now take distinct positions.

Replica switches under the minimum width
   Switches of 0.3 um width failed DRC inside the generator's contacts, and the old Metal2 gate bar came within
   0.21 um of the contact vias. The switches are at least 0.5 um wide, with no gate bar.

Coupling between the replica's group tracks
   With group tracks 2 um apart, b3 and b4 coupled by 46 fF and the step error reached 0.20 LSB at fast. The
   tracks are 5.25 um apart and swap sides in each column (23 fF, 0.12 LSB).

Ladder centroid off in y
   Routing channels of different heights above and below the ladder's centre row moved every resistor's centroid
   by 0.30 um. Each channel is now as tall as its mirror.

Ladder port wiring on the virtual grounds
   Virtual-ground buses run to the top edge carried 50 to 63 fF. Ports leave at the nearer edge (8 to 32 fF).

rppd width in the segment arithmetic
   Lengths worked out with w + 6 nm were 0.58 % long against the kit's model, which adds another 6 nm. The ladder
   arithmetic uses w + 12 nm and the model's 27 C nominal temperature.

First decision read high with a fixed reference capacitor
   With the comparator's reference on a fixed 8 pF, the first decision at typ kept bit 4 with the held ramp 2.2 mV
   under the reference, and the loop returned 16 where its own crossing lay at 15.77. The kick moved the ramp 9.4 mV
   and the reference 7.5 mV in the first 4 ns, because the replica's groups reach the ramp node through their
   switches' resistance and only the fixed units answer at that time scale. On two equal 8 pF held nodes the same
   comparator resolves 0.2 mV. The reference now sits on a twin of the replica, switched with the code, behind
   the ramp cell's 12 kOhm, and the fixed 8 pF left the ramp cell.

Recovery run sixty times slower with the ladder drawn
   The drawn ladder adds 238 segments and about 3,500 coupling capacitors to every filter deck. On the sparse
   solver the recovery transient took 2.5 minutes for each 0.5 us. KLU solves the same deck in 2.3 s with
   identical waveforms, so every bench deck but the noise deck uses KLU.

Loss loop closed in the model's slot fixture
   One copy of the ladder array in each slot fixture closed the loss resistor of INT1 and INT4 from the output
   back into the input, so those slots measured Q near 1 and the model missed by 9.7 dB. Each slot now sits between
   two copies, one for its inputs and one for its outputs, and the model closes the loss loop as before.

Rounding point that moves with the MIM corner
   With the fixed part counted at typical, the loop's decision sits 0.28 LSB high at slow and 0.31 LSB low at
   fast, against a 0.3 LSB row. About 2 units of the ramp node's capacitance are not MIM (the replica's wiring
   and switches, the comparator's gate, the ramp output and the wire), so they count about 10 % more or less
   against a unit when the MIM moves by 10 %, and the filter's cutoff falls with the OTA's bandwidth at slow,
   which the replica does not see. Counting the fixed part at typical and a dummy on the hold switch brought fast
   from -0.44 to -0.306 LSB. The row stays open; the next step is less non-MIM capacitance on the ramp node.

Model records without the comparator's samples
   make records asked signoff/filter.toml for the comparator's bench, which had moved to
   signoff/comparator.toml with the offset row, so no sample ran and the record stopped. The records now take
   that bench from its own configuration.
