Offset search clipped at its range
==================================

The sense-amplifier offset bench found the threshold by nine halvings between -64 mV and +64 mV. A threshold
outside that range drove every step to the same side, and the bench printed the bound less half a step
(63.875 mV) with no error. An amplifier with an unequal output load and an offset of about 72 mV therefore read as
a sample of 63.875 mV.

The search now spans -256 mV to +256 mV in eleven halvings, which keeps the 0.25 mV step. A result within one step
of either bound prints no offset_mv and ends with an error line, so the row cannot pass on it.

A copy of the bench with an extra capacitor on SOB was run at tt_1v20_25c on the first mismatch sample, with the
results below.

=====================  ======================  =======================================
Load on SOB            Search of +-64 mV       Search of +-256 mV
=====================  ======================  =======================================
none                   -9.625 mV               -9.625 mV
2 fF                   63.875 mV (clipped)     72.125 mV
5 fF                   not run                 149.125 mV
10 fF                  not run                 224.375 mV
20 fF                  not run                 error, no offset_mv
=====================  ======================  =======================================
