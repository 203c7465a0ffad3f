Model code-3 differential high at ss
====================================

At ss_1v08_100c the model gives 188.5 mV at code 3 against 169.9 mV in the ladder deck, an error of 1.09 times
the allowed 10%, while codes 0 to 2 agree within 1.8 mV. The ladder's code-3 read of row 15 follows a read of row
0 at code 3, which holds the opposite data. At ss precharge does not restore the pair before the next edge: at
CLK BLB15 lies at 0.962 V against 1.070 V on BL15, and at the far wordline's 50% the pair starts 24.5 mV apart
the wrong way, against 6 mV for the reads that follow a read of the same data. The far-read deck of the model
starts from a full precharge, so it lacks those 19 mV. Codes 0 to 2 of the ladder follow reads of the same row.
At tt the model's code-3 figure lies 1.7 mV below the ladder's, and the row is met there.

The model has no bitline history: every read starts from a full precharge. The row stays open at ss (a hand run
of the filled ladder deck at ss with the bitlines saved, nominal devices, column extracted, gave the levels
above). A fix needs the read's end and the precharge time in the model, or a longer precharge at ss.
