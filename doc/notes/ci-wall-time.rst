CI wall time over an hour
=========================

A CI run on a clean clone took 78.5 minutes of wall time and 611 core-minutes on 8 cores. The five macro runs
(51 to 68 minutes each) start first, and the bitline bench took 105 runs of about 150 s each (310 core-minutes)
on the three cores left, then on all eight once the macro runs had ended.

Simulator settings were tried first on the bitline bench of that time (34 ns, five reads) at tt_1v20_25c and
ss_1v08_100c. Nearly every step sits on the 20 ps cap, and device evaluation takes over 90% of the time, so only a
larger step saves much, and a larger step moves the figures. The table below gives the code-3 differential, the
code-0 differential and the CPU time at tt.

.. list-table::
   :header-rows: 1

   * - Setting
     - dv3 (mV)
     - dv0 (mV)
     - CPU (s)
   * - trapezoidal, reltol 1e-3, KLU, 20 ps cap (in use)
     - 240.1
     - 30.7
     - 151
   * - 30 ps cap
     - 247.8
     - 30.4
     - 123
   * - 40 ps cap
     - 266.0
     - 28.3
     - 120
   * - 40 ps cap, trtol 1
     - 243.0
     - 29.5
     - 166
   * - vntol 1e-4, abstol 1e-10
     - 240.1
     - 30.6
     - 146
   * - uic, no operating point
     - 240.1
     - 31.3
     - 117

At ss the same settings moved dv3 from 199.6 mV to 201.3 mV (30 ps), 204.2 mV (40 ps) and 204.9 mV (100 ps
cap, trtol 1). The step cap stays at 20 ps.

The fix is in the benches. The bitline differential row needs only the code-3 read of row 15, so its 20 samples a
corner now run a bench of two reads (12.5 ns, started with uic from the stored data): a read of row 0 leaves each
bitline pair restored from the opposite data, as in the longer bench, and the read of row 15 gives 240.1 mV at tt
and 199.6 mV at ss, the figures of the longer bench. The longer bench, renamed ladder, runs once a corner on
nominal devices for the ladder, W0, the margins and the access at code 3. It starts with uic too and has no idle
cycle (28 ns), which moved no figure by more than 0.7 mV or 2 ps.

A uic start needs the replica bitline at the supply. Started at 0 V, the replica path oscillated through its
detect and held the step near 2 ps for the first nanoseconds, so the bench also sets RBL and the data bitlines.

The macro bench lost its analog round trip of the user pins, whose only load is the controller. The controller
and the tester now meet inside Icarus, which removes 22 buffers and 44 bridges. With these changes a CI run took
63.2 minutes and 388 core-minutes, and the macro run at ff alone took 62.4 minutes (322 accepted steps a cycle
against 268 at ss, with about one step in nine rejected). Step-control options (trtol, itl4) and the bridge
delays left the step count at ff unchanged in a 60 ns run, and Gear integration was slower.

The macro run was then shortened. Reset is released 1 ns after the first edge, one idle cycle stands before the
user march and one between the march and the alternating phase, and the phase holds nine accesses (five writes and
four reads, each read the complement of the one before) where it held thirteen. The DOUT loads are kit inverter
inputs, which also saves 32 devices. The run is 149 cycles where it was 158. The next CI run on a clean clone took
55.0 minutes of wall time and about 337 core-minutes, with the ff macro run at 54 minutes.

With the column drawn, every bench simulates its extraction: about 450 capacitors and eight shorted latch dummies
a column, sixteen columns in the core. A CI run of that design on a clean clone took 62.6 minutes of wall time and
about 384 core-minutes, with the ff macro run at 62.1 minutes, about 15% more than on the schematic column. The macro run was not shortened again; the figure stands in the README.

The step cap was tried once more on the extracted column. On the ladder bench the code-3 access through DOUT
moved from 1.957 ns to 1.981 ns (30 ps cap) and 2.039 ns (40 ps cap) at tt, and the code-3 differential from
181.4 mV to 186.5 mV and 198.2 mV, for 15% to 28% less time. A 100 ns start of the macro run at ff took 773 s
with the 20 ps cap, 731 s with 30 ps and 713 s with 40 ps, all three running together, so at ff the step is
set by the circuit's edges far more than by the cap, and a larger cap would save the critical run only 5% to
8%. The cap stays at 20 ps.

The bitline bench now ends at 11 ns, 0.8 ns after SAE rises in the read of row 15 at ss_1v08_100c, where it
ended at 12.5 ns. Its differential at ss on nominal devices was 150.56 mV at SAE 10.187 ns under both end times.

The model, the controller bench, the reset test and the flow then joined the macro's configuration. The CI run on
a clean clone of revision 08ca0d7 took 87.7 minutes of wall time. The ff macro run took 75.9 minutes there, 22%
more than the 62.1 minutes of the earlier run of the same design, as every macro run did, so that machine was
slower. The specification rows ended after 76 minutes, and the three planted faults of the macro then ran one
after another for 11.4 minutes, of which the unequal-load fault took about 10 minutes rerunning the model command
(about 4 minutes a corner) at five corners. The rows themselves ran in about 575 process-minutes (the column's
offset runs at low priority included). Two ways are left to shorten a run and were not tried: a core deck that takes
fewer steps at ff, whose extra steps come from its edges rather than the cap, and a shorter transistor reference
in the model command, which takes 85 s to 115 s of its 210 s to 230 s.
