Calibration under mismatch at the slow corner
=============================================

This file is written by ``make mismatch`` (``python3 -m lpf.mismatch``) and is not edited by hand.
The tune bench calibrates the whole circuit at the slow corner (ss, 1.08 V, 85 C, high R and C)
with every drawn cell (integrator, replica bank, ramp, comparator and bias) simulated from its
extracted layout, once without mismatch and in 16 fixed-seed mismatch samples. The run ended
with status 0 (0 when every run gave its figures).

10 of 16 samples returned the code nearest 1.00 MHz. Their cutoffs spread
from 0.9746 to 1.0141 MHz.

=======  ====  =======  ===========  ============  =========
run      code  nearest  error (LSB)  cutoff (MHz)  tone code
=======  ====  =======  ===========  ============  =========
nominal  9     9        0            1.0139        9.01
1        10    9        1            0.9746        10.05
2        9     9        0            1.0139        8.99
3        9     9        0            1.0129        9.01
4        9     9        0            1.0138        8.99
5        9     9        0            1.0135        9.02
6        10    9        1            0.9760        10.00
7        9     9        0            1.0133        9.03
8        10    9        1            0.9764        9.97
9        9     9        0            1.0135        9.00
10       10    9        1            0.9758        10.02
11       10    9        1            0.9761        10.00
12       9     9        0            1.0141        8.97
13       9     9        0            1.0129        9.03
14       10    9        1            0.9757        10.01
15       9     9        0            1.0121        9.03
16       9     9        0            1.0139        8.99
=======  ====  =======  ===========  ============  =========

The same command on commit c88a682, with the integrator extracted and the loop's
cells as schematics with estimated wire loads, returned code 10 in every sample where the nearest
was 9 in every sample, with cutoffs from 0.9746 to 0.9764 MHz.
