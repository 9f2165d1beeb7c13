Comparator kickback on the held ramp
====================================

The StrongARM comparator decides the held ramp (inp) against cref (inn). The ramp integrates from edge 4 to
edge 12 of each search step and then holds, so during the decision the ramp node is driven by nothing. cref is
vref through the ramp cell's 12 kOhm onto a second replica bank, switched with the same code as the ramp's
(spice/tuning.spice). When the strobe rises at edge 13 the PMOS input pair's channels form and draw charge
through both gates. Neither node can return that charge within the decision, so it stays on them as a kick.
Because both nodes carry a replica at the same code, with the same switch resistance in front of each group,
the kick should move them alike at every code and for any reference source from 0 to 1 kOhm.

Results
-------

Each row is one run at a corner, a code and a reference source. The held ramp is the free ramp without the
test charge, 1 ns before the strobe. cref sat at 350.0 to 350.1 mV there in every run. The LSB is the held
ramp's step for one code toward mid-scale, taken where the comparator decides. The kicks are the moves of
each input from 1 ns before the strobe to 2 ns after the decision, and the difference is ramp less cref. The
shift is the front end's threshold less that of the same comparator driven from stiff sources. A negative
shift means that the comparator reads the ramp high.

======  ====  ======  =========  =====  =========  =========  ==========  ========  ======  =======
corner  code  source  held ramp  LSB    kick ramp  kick cref  difference  decision  shift   shift
              (ohm)   (mV)       (mV)   (mV)       (mV)       (mV)        (ns)      (mV)    (LSB)
======  ====  ======  =========  =====  =========  =========  ==========  ========  ======  =======
typ     0     10      696.9      20.60  21.14      19.21      1.93        6.7       -0.154  -0.0075
typ     0     1k      696.9      20.61  21.11      19.30      1.81        6.8       -0.154  -0.0075
typ     16    10      349.0      10.83  11.65      10.97      0.68        6.8       -0.158  -0.0146
typ     16    1k      349.0      10.83  11.66      11.00      0.66        6.7       -0.156  -0.0144
typ     31    10      238.3      7.30   8.32       7.90       0.42        6.6       -0.137  -0.0188
typ     31    1k      238.2      7.30   8.32       7.98       0.33        6.8       -0.133  -0.0181
slow    0     10      574.5      19.88  14.83      13.21      1.62        9.5       -0.199  -0.0100
slow    0     1k      574.5      19.88  14.89      13.30      1.60        10.3      -0.202  -0.0102
slow    16    10      287.5      10.84  8.17       7.56       0.61        9.7       -0.188  -0.0174
slow    16    1k      287.4      10.84  8.17       7.57       0.61        10.0      -0.191  -0.0176
slow    31    10      196.0      7.33   5.90       5.43       0.47        9.9       -0.162  -0.0221
slow    31    1k      196.0      7.34   5.80       5.55       0.25        9.8       -0.155  -0.0211
fast    0     10      851.7      16.32  30.07      27.78      2.29        4.6       -0.116  -0.0071
fast    0     1k      851.7      16.31  29.94      27.70      2.23        4.4       -0.116  -0.0071
fast    16    10      430.5      10.79  16.36      15.54      0.83        4.6       -0.136  -0.0126
fast    16    1k      430.5      10.80  16.38      15.56      0.81        4.6       -0.140  -0.0130
fast    31    10      294.4      7.23   11.50      11.05      0.45        4.6       -0.124  -0.0172
fast    31    1k      294.4      7.24   11.59      11.12      0.47        5.0       -0.125  -0.0173
======  ====  ======  =========  =====  =========  =========  ==========  ========  ======  =======

The stiff comparator's own threshold is -0.151 mV at typ, -0.161 mV at slow and -0.142 mV at fast, the same
at every code and source. The search resolves both thresholds to 0.008 to 0.017 mV.

- The kick shifts the decision by -0.12 to -0.20 mV at every corner, code and source, which is -0.007 to
  -0.022 LSB. In LSB it is largest at code 31, where the LSB is smallest. Against the loop's systematic budget
  of 0.3 LSB this is small.
- The reference source no longer matters. Between 10 ohm and 1 kOhm the shift moves by at most 0.007 mV
  (0.0010 LSB), under the search's resolution.
- Both inputs rise by 5 to 30 mV, most at fast and at code 0, where the node is smallest and the supply highest.
  The ramp rises 0.25 to 2.29 mV more than cref, 4 to 11 % of its kick. The ramp node also carries the ramp
  cell's steering and reset devices, which cref does not.
- The shift hardly follows that difference. Across the codes the difference changes three- to sixfold while the
  shift changes by less than a third. The decision is made 4.4 to 10.3 ns after the strobe, which suggests that
  most of the difference builds up after the latch has decided.
- The LSB where the comparator decides is 16.3 to 20.6 mV at code 0, 10.8 mV at code 16 and 7.2 to 7.3 mV at
  code 31. The two sources agree within 0.1 %.

Method
------

One deck, benches/kick.sp, runs one corner, code and reference source. It holds the loop's front end as in
spice/tuning.spice without the logic: the bias cell feeding the ramp cell, the replica at the code on the ramp
node, the twin replica on cref, the comparator and the ladder array for Rref, with every other port of the
array at 0.35 V. vref comes from a 0.35 V source through reference_ohms onto the 73 um decap. Every logic line
(tune_en, ramp_rst, plate_rst, hold, strobe and the five code bits) is driven by a bench source through
sg13g2_buf_2, and each code line carries the gate load of the eight filter banks. The wire loads between the
cells are those of lpf_top.

- The run starts from an operating point with both resets high and the previous step's strobe high, then runs
  one step with edge 0 at 20 ns. strobe falls at edge 0, plate_rst at edge 2 and ramp_rst at edge 3. hold is
  low from edge 4 to edge 12. strobe rises at edge 13 and the decision is read at edge 15.
- A test charge from an ideal bench current source enters the ramp node during the hold, over 21 ns starting
  10 ns after hold rises. It ends 30 ns before the strobe.
- A second comparator with its own strobe buffer on the same strobe source is the reference. Its inputs come
  from voltage sources at cref's level, so no kick can move them.
- A free run gives the held ramp and cref. A run with 500 fC toward cref gives the held ramp's move per fC.
- Both comparators are then bisected at once, the front end over the test charge and the stiff comparator over
  its input offset, each over 20 mV either side of cref. The two ends must decide below and above, and twelve
  halvings follow.
- The front end's input is the ramp less cref 1 ns before the strobe, read from the nodes. At fast and code 0
  the test charge also moves cref by about 1 mV, so the charge alone would not give the input.
- The kicks come from the last run of the search, within 0.01 mV of the threshold. The decision is the instant
  at which the latch's outputs (outp, outn) part by half the supply.
- A last run at the neighbouring code with the same charge gives the LSB.
- Every run checks the code on the bus and every measure. A failure stops the deck with an error.

The deck asks for KLU, which ran one step of the extracted front end about 40 times faster than the sparse
solver. On a code-16 step at typ, with an earlier build of the cells, the two solvers gave the same held ramp
and cref within 0.1 uV through the decision.

Run
---

The figures come from one run of::

    make kick

on commit 221571f, with the ramp cell's dummy hold switch in place. The target first builds every cell (``make
all``), then runs ``signoff sim records/kick.toml kick --corner typ,slow,fast --at code=0,16,31 --at
reference_ohms=10,1000 -j 3 --out build/kick``. records/kick.toml includes signoff/filter.toml and adds only
the kick bench, so CI does not run it. filter.toml lists every drawn cell with its layout, so the bias, ramp,
replica_bank, comparator and ladder cells were simulated from their extracted netlists. sg13g2_buf_2 is the
kit's own SPICE. The 18 runs took about 10 minutes on 3 cores. Each run's deck and log are in
build/kick/spec/kick. Without ``--at`` the deck runs code 16 from a 1 kOhm source.

Each run prints code, held_mv, cref_mv, lsb_mv, decision_ns, kick_ramp_mv, kick_cref_mv, kick_mv,
threshold_mv, stiff_threshold_mv, resolution_mv, shift_mv and shift_lsb.

Not run
-------

- The corner slow_cold, the crossings and any mismatch sample. The figures are nominal. The comparator's random
  offset is judged by its own bench.
- Codes other than 0, 16 and 31, and the closed loop. The effect on the final code is judged from the shift,
  not simulated.
- Supply noise and a step that follows another step. Every run starts from an operating point.
