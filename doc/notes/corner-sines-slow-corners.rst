Corner sines: the slow corners under 56 dB
==========================================

The tuned transistor-level sine records (``make corner-sines``, raw code, extracted DAC core, 1024
points) gave 55.65 dB at slow_hot (trim code 4) and 53.45 dB at slow_hot_hv (code 0), against
60.98 dB at fast_cold_lv (code 6). The model's sndr_20m row at those corners passes.

What the model says on the same record
--------------------------------------

``python3 -m model.report PARAMS --raw-record --trim CODE --settlings 8`` runs the model on the
transistor bench's own record (0.35 V peak, raw code, no noise) with the parameters that the model
bench of the same corner measured, here those of the clean-clone CI run of commit 6e93491. It runs
the record again after 3, 6, up to 21 more settling cycles, because a 1024-point record's SNDR
depends on the loop's state where it starts.

============  ====  ==========  ===========  =====================  ==========
Corner        Code  Transistor  Model, same  Model, 8 settlings     Model mean
                                start        (lowest to highest)
============  ====  ==========  ===========  =====================  ==========
tt            3     56.71 dB    58.24 dB     55.52 to 60.33 dB      57.75 dB
slow_hot      4     55.65 dB    54.19 dB     53.72 to 60.76 dB      55.98 dB
slow_hot_hv   0     53.45 dB    53.67 dB     52.31 to 57.56 dB      55.25 dB
fast_cold_lv  6     60.98 dB    61.68 dB     59.41 to 63.32 dB      61.58 dB
============  ====  ==========  ===========  =====================  ==========

The transistor figures lie inside the model's spread at every corner, so the model and the
transistors agree on these records, and the 1.5 dB between them at tt is within the record's own
scatter. The slow corners are low in the model too.

Cause
-----

The tuning trims C1 until k1 is right, and k1 goes as 1/(C1 VDD) because the DAC's unit current comes
from IREF. The second-integral coefficient k2 goes as 1/(R2 C2) on top of that, and R2 and C2 are not
trimmed. At the slow corners both R and C are high. The model bench's k2 at code 3, scaled to the
chosen code, gives the k2 that the loop runs with:

============  ====  ============  =======================================
Corner        Code  k2 (trimmed)  Model sndr_20m, mean over 6 noise seeds
                                  as drawn, and with k2 set to 0.97
============  ====  ============  =======================================
tt            3     0.97          59.71 dB, 59.34 dB
slow_cold     3     0.78          57.95 dB, 59.42 dB
slow_hot      4     0.70          57.22 dB, 59.78 dB
slow_hot_hv   0     0.75          57.90 dB, 59.84 dB
fast_cold_lv  6     1.36          61.47 dB, 58.83 dB
============  ====  ============  =======================================

A k2 of 0.70 to 0.78 costs the slow corners 1.5 to 2.6 dB of the corrected word's SNDR, and the
raw 1024-point records add their own scatter of several dB. The plan expected k2 to span 0.73 to
1.44 after the trim, so the loss is the design's, not a fault of a block. Trimming C2 with C1's code
helps little (tried in the model, one seed: slow_hot 56.09 to 56.06 dB, slow_hot_hv 57.79 to 58.64
dB), because C1's code holds the C and VDD terms and not R.

Next
----

A second tuning step could measure k2 (the curvature of the summer's ramp with integrator 2
released against held, as the model bench measures it) and trim C2. That is a new logic sequence,
a C2 trim array and their benches, and it is not built. Until then the corner sines stay open in
``signoff/pending`` with these figures.

After the two-tail comparator
-----------------------------

With the comparator whose thresholds ignore the common mode and the widened tuning capacitor, the
same target gave 55.70 dB at slow_hot (code 3), 55.63 dB at slow_hot_hv (code 0) and 64.67 dB at
fast_cold_lv (code 7), or 55.55, 55.48 and 64.11 dB with the .noise estimate. The model on the same
records, with the parameters of the clean-clone CI run of the same design, gives 57.33, 56.25 and
61.19 dB at the same start and 53.6 to 60.2, 54.6 to 58.9 and 59.5 to 65.1 dB over eight settling
lengths. The slow corners now miss by about half a dB, and k2 is still the cause.

