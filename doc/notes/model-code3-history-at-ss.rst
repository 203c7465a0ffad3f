Model code-3 differential high at ss
====================================

At ss_1v08_100c the model gave 188.5 mV at code 3 against 169.9 mV in the ladder deck, an error of 1.09 times
the allowed 10%, while codes 0 to 2 agreed within 1.8 mV. The ladder's code-3 read of row 15 follows a read of
row 0 at code 3, which holds the opposite data. At ss precharge does not restore the pair before the next edge.
At CLK BLB15 lies at 0.962 V against 1.070 V on BL15, and at the far wordline's 50% the pair starts 24.5 mV apart
the wrong way, against 6 mV for the reads that follow a read of the same data. The model started every read from
a full precharge, so it lacked that history. Codes 0 to 2 of the ladder follow reads of the same row.

The model now carries bitline history. The history deck of the model runs the core's timing path (timing
control, replica column, delay line and row decoder) with two extracted columns at the 5 ns cycle, and reads rows
15 and 0 in turn at codes 0, 1, 2, 3 and 3. Row 0 holds the opposite data of row 15 in one column and the same
data in the other. At the wordline's 50% on each read from the second on, the pair's imbalance is taken, and the
same figure of a read from full precharge (far-read deck) is subtracted. The wordline edge alone moves the pair
by 6 mV to 9 mV, so the raw imbalance of a restored pair is not zero. The history figures go into a history
file next to the parameter file, because the parameter reader of the real-number model refuses names that it
does not know. The model population applies the figure of the last read's code and data as an offset on every
read that follows a read, and the ladder comparison adds the figure of the read ahead of each ladder read.

The table below gives the history figures (mV, positive where they help the next read) from ``signoff sim`` of
the model bench at c2607b2 (model and transistors, nominal devices, column extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - Same data, codes 0 to 3
     - Opposite data, codes 0 to 3
   * - tt_1v20_25c
     - 0.3, 0.2, 0.3, 0.2
     - -0.8, 0.2, -0.8, 0.2
   * - ss_1v08_100c
     - 0.3, 0.2, 1.4, 17.4
     - -0.8, 0.1, -2.0, -18.0

The raw imbalance after the code-3 read of opposite data at ss is -24.4 mV, close to the 24.5 mV seen in the
ladder deck. The same runs compare the model with the ladder deck as follows (mV).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, codes 0 to 3
     - Ladder deck, codes 0 to 3
     - dv_error_ratio
   * - tt_1v20_25c
     - 24.2, 90.1, 153.7, 212.8
     - 24.9, 90.9, 153.7, 212.6
     - 0.23
   * - ss_1v08_100c
     - 28.2, 85.0, 139.6, 171.8
     - 28.4, 85.0, 139.4, 169.4
     - 0.14

The history deck measures reads only. A read after a write or after an idle cycle starts from a full precharge
in the model, and the history that a write leaves on the pair was not measured.

The same ss run misses the row model_sigma at 0.74 (5.65 mV in the model against 7.65 mV in the bitline deck).
The bitline deck reads row 15 after a read of row 0 at code 3, so its spread holds the spread of the history
as well, while the model draws no mismatch on the history figures. At tt the row is met at 0.83.
