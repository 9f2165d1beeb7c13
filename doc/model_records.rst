Model records
=============

This file is written by ``make records`` (``python3 -m lpf.records``) and is not edited by hand.
Every figure below comes from the model, built from block runs of the schematic cells and the
extracted integrator at each condition; the transistor column is the filter's own AC at the
model's code.

Calibrated cutoff over temperature and supply
---------------------------------------------

Typical process, every combination of temperature and supply. The runs ended with status
0 (0 when every run gave its figures).

========  =======  ====  =======  ==================  ===================  ================
temp (C)  vdd (V)  code  nearest  model cutoff (MHz)  transistor AC (MHz)  model error (dB)
========  =======  ====  =======  ==================  ===================  ================
-40       1.08     16    16       0.9983              0.9995               0.037
-40       1.2      16    16       0.9987              0.9999               0.037
-40       1.32     16    16       0.9989              1.0002               0.037
25        1.08     16    16       0.9891              0.9888               0.036
25        1.2      16    16       0.9894              0.9892               0.036
25        1.32     16    16       0.9897              0.9894               0.036
85        1.08     15    15       0.9988              1.0001               0.036
85        1.2      15    15       0.9991              1.0004               0.035
85        1.32     15    15       0.9993              1.0006               0.035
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
typ     0.464           1.131              16       15..16  773/227/0          0.9894..1.0117         100.0 %     100.0 %
slow    0.456           1.030              9        9..10   294/706/0          0.9776..1.0149         100.0 %     100.0 %
fast    0.483           1.277              24       23..24  428/572/0          0.9930..1.0131         100.0 %     100.0 %
======  ==============  =================  =======  ======  =================  =====================  ==========  ==========
