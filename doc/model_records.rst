Model records
=============

This file is written by ``make records`` (``python3 -m lpf.records``) and is not edited by hand.
Every figure below comes from the model, built from block runs of the extracted cells at each
condition; the transistor column is the filter's own AC at the model's code.

Calibrated cutoff over temperature and supply
---------------------------------------------

Typical process, every combination of temperature and supply. The runs ended with status
0 (0 when every run gave its figures).

========  =======  ====  =======  ==================  ===================  ================
temp (C)  vdd (V)  code  nearest  model cutoff (MHz)  transistor AC (MHz)  model error (dB)
========  =======  ====  =======  ==================  ===================  ================
-40       1.08     16    16       0.9917              0.9926               0.066
-40       1.2      16    16       0.9920              0.9930               0.065
-40       1.32     16    16       0.9923              0.9933               0.064
25        1.08     15    15       1.0062              1.0068               0.066
25        1.2      15    15       1.0065              1.0072               0.066
25        1.32     15    15       1.0068              1.0074               0.065
85        1.08     15    15       0.9952              0.9965               0.066
85        1.2      15    15       0.9955              0.9969               0.066
85        1.32     15    15       0.9957              0.9971               0.065
========  =======  ====  =======  ==================  ===================  ================

Monte Carlo of the calibration
------------------------------

1000 draws a corner, seed 1. The ramp time and the comparator offset take the sigma of
20 mismatch samples of the ramp and comparator benches at the same corner. The
replica-to-filter capacitance ratio takes a sigma of 0.2 %, the
architecture budget, because no bench measures MIM matching. The cutoff is the model's at the
drawn code. The runs ended with status 0.

======  ==============  =================  =======  ======  =================  =====================  ==========  ==========
corner  ramp sigma (%)  offset sigma (mV)  nearest  codes   code error 0/1/2+  cutoff min..max (MHz)  within 7 %  within 4 %
======  ==============  =================  =======  ======  =================  =====================  ==========  ==========
typ     0.519           0.836              15       15..16  666/334/0          0.9842..1.0065         100.0 %     100.0 %
slow    0.516           0.776              9        9..10   171/829/0          0.9757..1.0129         100.0 %     100.0 %
fast    0.533           0.901              23       22..24  934/66/0           0.9837..1.0295         100.0 %     100.0 %
======  ==============  =================  =======  ======  =================  =====================  ==========  ==========
