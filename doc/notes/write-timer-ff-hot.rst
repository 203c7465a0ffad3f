Write timer short at ff, 1.32 V and 100 C
=========================================

The write row was first held at sf and ss only. Held at every corner at both ends of the temperature range, the
write bench gave -74.3 ps at ff_1v32_m20c run at 100 C (flip 974 ps mean, 36.1 ps sigma, 32 flips with mismatch,
extracted column), while its cold end gave 282 ps. The fast devices shorten the twelve-stage timer, and the hot
cell flips slowly.

The timer has fifteen stages now.
