Calibration under mismatch
==========================

This file is written by ``make mismatch`` (``python3 -m lpf.mismatch``) and is not edited by hand.
The tune bench calibrates the whole circuit at the slow corner (ss, 1.08 V, 85 C, high R and C) and
the fast corner (ff, 1.32 V, -40 C, low R and C) with every drawn cell (integrator, ladder array,
replica bank and its twin, ramp, comparator and bias) simulated from its extracted layout, once
without mismatch and in 16 fixed-seed mismatch samples at each. signoff sim ended with
status 1 (not 0 when a run fails or a row is missed; a run that gave no figures is marked failed). The loop shift is the distance of the loop's crossing
from the filter's rounding point, from the held ramps of the last two steps; positive means the loop
sits high.

Slow corner
-----------

At slow, 5 of 16 samples returned the code nearest 1.00 MHz. The loop's shift from the rounding point ran from -0.008 to +0.402 LSB, and the cutoffs from 0.9718 to 1.0112 MHz.

=======  ====  =======  ===========  ================  ============  =========
run      code  nearest  error (LSB)  loop shift (LSB)  cutoff (MHz)  tone code
=======  ====  =======  ===========  ================  ============  =========
nominal  10    9        1            +0.281            0.9753        10.02
1        9     9        0            +0.179            1.0112        9.02
2        10    9        1            +0.316            0.9734        10.03
3        10    9        1            +0.277            0.9718        10.05
4        9     9        0            +0.256            1.0111        9.00
5        9     9        0            +0.090            1.0105        9.02
6        10    9        1            +0.366            0.9733        10.00
7        10    9        1            +0.219            0.9726        10.04
8        10    9        1            +0.091            0.9727        10.02
9        10    9        1            +0.246            0.9736        9.98
10       9     9        0            +0.204            1.0099        9.02
11       10    9        1            +0.233            0.9734        10.01
12       9     9        0            -0.008            1.0097        9.03
13       10    9        1            +0.335            0.9739        9.98
14       10    9        1            +0.321            0.9734        10.01
15       10    9        1            +0.241            0.9732        10.01
16       10    9        1            +0.402            0.9723        10.04
=======  ====  =======  ===========  ================  ============  =========

Fast corner
-----------

At fast, 13 of 16 samples returned the code nearest 1.00 MHz. The loop's shift from the rounding point ran from -0.760 to -0.148 LSB, and the cutoffs from 1.0019 to 1.0267 MHz.

=======  ====  =======  ===========  ================  ============  =========
run      code  nearest  error (LSB)  loop shift (LSB)  cutoff (MHz)  tone code
=======  ====  =======  ===========  ================  ============  =========
nominal  23    23       0            -0.306            1.0055        22.97
1        23    23       0            -0.514            1.0041        22.97
2        23    23       0            -0.203            1.0038        22.98
3        23    23       0            -0.349            1.0019        23.03
4        23    23       0            -0.277            1.0041        22.94
5        22    23       1            -0.630            1.0267        22.04
6        23    23       0            -0.196            1.0039        22.94
7        23    23       0            -0.377            1.0028        23.00
8        23    23       0            -0.618            1.0031        22.98
9        23    23       0            -0.298            1.0042        22.92
10       22    23       1            -0.538            1.0261        22.03
11       23    23       0            -0.383            1.0038        22.95
12       22    23       1            -0.760            1.0258        22.04
13       23    23       0            -0.252            1.0044        22.91
14       23    23       0            -0.291            1.0040        22.94
15       23    23       0            -0.341            1.0036        22.96
16       23    23       0            -0.148            1.0028        22.99
=======  ====  =======  ===========  ================  ============  =========
