Comparator kickback at the extreme codes
========================================

The StrongARM comparator compares the replica ramp (inp) with vref (inn). When the strobe rises, the input
pair's channels form and the pair draws charge through both gates. The ramp node is driven by the ramp cell's
cascoded mirror, a high impedance, and carries the replica bank at the code under test. vref reaches the
comparator through 1 kOhm from the bench and is decoupled by a 73 um cap_cmim (about 8 pF), sized so that the
kick moves both inputs alike. By capacitance the two nodes match near code 16 only, and the mismatch grows
toward codes 0 and 31 with opposite signs.

Results
-------

The table gives, for each corner and code, the ramp time to vref from the release of ramp_rst, the ramp's move
at the strobe for one code step, and the kick's effect on the decision. The threshold shift is the strobe time at
which the decision turns, taken against the same comparator driven at zero impedance. The offset is that shift
times the ramp's slope at the crossing. A negative offset means that the comparator reads the ramp high, so it
decides "above" while the ramp is still that far below vref.

.. list-table:: Kickback on the decision, schematic
   :header-rows: 1

   * - Corner
     - Code
     - t_cross (ns)
     - LSB at the strobe (mV)
     - Threshold shift (ns)
     - Offset (mV)
     - Offset (LSB)
   * - typ
     - 0
     - 258.0
     - 19.29
     - -2.62
     - -3.56
     - -0.185
   * - typ
     - 16
     - 501.0
     - 10.21
     - -2.64
     - -1.84
     - -0.180
   * - typ
     - 31
     - 728.5
     - 7.40
     - -1.70
     - -0.82
     - -0.110
   * - slow
     - 0
     - 314.4
     - 19.32
     - -3.09
     - -3.44
     - -0.178
   * - slow
     - 16
     - 611.1
     - 10.23
     - -3.22
     - -1.84
     - -0.180
   * - slow
     - 31
     - 889.1
     - 7.40
     - -2.25
     - -0.88
     - -0.119
   * - fast
     - 0
     - 208.4
     - 19.21
     - -2.27
     - -3.83
     - -0.199
   * - fast
     - 16
     - 403.7
     - 10.18
     - -2.19
     - -1.90
     - -0.187
   * - fast
     - 31
     - 586.4
     - 7.39
     - -1.27
     - -0.76
     - -0.103

The search resolves the strobe time to 0.02 ns, which is 0.03 mV at code 0 and 0.01 mV at code 31.

- The comparator reads the ramp high at every code and corner. The offset falls from 3.4 to 3.8 mV at code 0 to
  0.8 to 0.9 mV at code 31 as the replica grows, and it keeps its sign at code 31, where the replica (11.9 pF)
  is larger than the decap. None of the three codes balances it.
- In LSB the effect is nearly flat, -0.18 to -0.20 LSB at codes 0 and 16 and -0.10 to -0.12 LSB at code 31,
  because the LSB in mV also falls with the capacitance.
- Against vref the offset is the share by which the measured RC reads small: 1.0 to 1.1 % at code 0, 0.53 to
  0.54 % at code 16 and 0.22 to 0.25 % at code 31. The loop then keeps a bit that it should clear, so the code
  and the capacitance come out high and the cutoff low by that share.
- A fixed trim of Rref at one code cannot remove the code-dependent part. Against code 16, the RC reads about
  0.5 % further low at code 0 and 0.3 % less low at code 31, alike at all three corners.
- The comparator's own threshold (the twin's) is -1.67 ns at typ, -2.51 to -2.55 ns at slow and -1.16 ns at fast,
  the same at every code. It is the delay from the strobe source to the instant at which the pair samples, and it
  shifts every code alike, so it is not part of the kick.

The kick does not cancel at code 16 because the decision is made within about 3 ns of the strobe, while the
switched units of the replica reach the ramp node through their switches with a time constant of roughly 2 ns.
During the decision the ramp node is mostly the 16 fixed units, about half the decap. One hand run of the code-16
deck at typ, with the strobe at the front end's threshold, shows this. One nanosecond after the strobe's source
edge the ramp had risen 1.6 mV against 0.9 mV on vref, and the bottom plate of the 16-unit bit followed its top
plate to about 90 %. The 1 kOhm on vref does little on this time scale (its time constant is 8 ns). The ramp
keeps its charge afterwards (14 mV at 20 ns), which no longer matters once the latch has decided.

For scale, the comparator's random offset under mismatch is 1.13 mV sigma at typ, 1.03 mV at slow and 1.28 mV
at fast (comparator bench, 20 samples).

Method
------

One deck, benches/kick.sp, runs one code at one corner. It contains one copy of the loop's analog front end as
in lpf_top: the ramp cell fed by a 10 uA NMOS sink copied from a bench reference, the replica bank at the code,
the comparator, sg13g2_buf_2 on ramp_rst and on strobe, the estimated wire loads and its own vref network
(0.35 V source, 1 kOhm, 73 um cap_cmim). The code lines and tune_en are static levels. Beside it, a twin
comparator with its own strobe buffer sees a straight ramp from a voltage source and a stiff 0.35 V on inn, so
neither of its inputs can take a kick.

- The ramp cell starts from its operating point with ramp_rst high, and one strobe pulse before the ramp sets
  the latch as a previous step would. ramp_rst falls at 160 ns.
- A first run with the strobe held off gives t_cross, the ramp's slope over 5 ns on either side of the crossing,
  and the ramp's value at that instant. A second run at the neighbouring code toward mid-scale gives the move of
  one code step at the same instant (the LSB column).
- The twin's ramp is set to the front end's slope and crosses 0.35 V at the same instant.
- Both strobe times are bisected at once between 40 ns before and 40 ns after the crossing, each decision read
  125 ns after its strobe edge, as the logic reads it. The two ends must decide below and above, and the code on
  the bus is checked in every run, or the deck stops with an error. Twelve halvings leave 0.02 ns.
- The threshold shift is the front end's threshold less the twin's. Both see the same slope, so the comparator's
  own delay and its slope dependence drop out.

The twin stands in for the comparator bench as the reference. That bench drives both inputs through 1 kOhm into
about 8 pF, so during the decision the kick still sits on both pins, and its ramp is a thousand times slower than
the replica's, so its delay does not convert to this slope. We bisect two comparators rather than run a row of
strobe copies side by side. Fourteen runs of one front end reach 0.02 ns, where a sweep at 0.25 ns steps over
plus or minus 3 ns needs 25 copies in one run and would have missed the front end's thresholds, which lie 2.4 to
5.8 ns before the crossing. The bisection checks its own span.

An earlier version of the deck with a 0.1 ns time step and buffered code lines gave the same thresholds at typ,
code 0, within one search step.

Run
---

All figures come from the schematics of the comparator, ramp and replica_bank cells, with the kit's SPICE for
sg13g2_buf_2 and the estimated wire loads of lpf_top. They were made by::

    make kick

which runs ``signoff sim records/kick.toml kick --corner typ,slow,fast --at code=0,16,31 -j 2 --out build/kick``.
records/kick.toml includes signoff/filter.toml and adds only the kick bench, so CI does not run it. The nine runs
take about 6 CPU minutes on 2 cores. Each run prints code, t_cross_ns, slope_mv_ns, lsb_mv, threshold_ns,
own_threshold_ns, resolution_ns, shift_ns, offset_mv and offset_lsb, and the tables land in build/kick/spec.
Without ``--at`` the deck runs code 16.

Not run
-------

- The corners slow_cold and the crossings, and any mismatch sample. The figures are nominal.
- The loop's own timing at codes 0 and 31. Each code is strobed at its own crossing, so its slope differs from
  the loop's 0.70 mV/ns at a 500 ns crossing (code 16 at typ is the exact case). The twin removes the slope's
  effect on the comparator's own delay, but the kick's interaction with the slope is not separated.
- Codes other than 0, 16 and 31, the closed loop on lpf_top, supply noise and extracted parasitics. The replica,
  ramp and comparator are not drawn.
- The effect on the final code and cutoff is estimated above from the offset, not simulated.
