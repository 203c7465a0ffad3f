Macro run at ff counted as unfinished
=====================================

In the CI run of revision 1ae6aec the macro bench at ff_1v32_m20c failed function_corners (36 words), dout_hold
(1 event) and code_match, while its tester had checked all 36 reads with no wrong word, no hold event and no
unknown counter bit. The run stops when FINISHED rises past 0.9 V, but the end-of-run check counts a level as high
only above 0.75 of the supply, which is 0.99 V at 1.32 V. The last point of that run fell between the two, so
FINISHED did not count, and the bench's rule that a run cut short passes no row failed every read. The run of
revision b9ead32 at the same corner had happened to stop above 0.99 V.

The run now stops at 1.0 V, above the check's level at every supply of the corners and still below the 1.08 V
of the slow corners, so the last point always counts.
