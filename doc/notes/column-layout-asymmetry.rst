Drawn column: systematic offset and a one-sided bitline kick
=============================================================

The first drawn column passed DRC and LVS, but its extraction showed two asymmetries between the true and the
complement side. Both came from routing, not from the devices, and both are fixed in the column script.

Amplifier outputs
-----------------

The latch pair is drawn as D A B D over D B A D, and SO and SOB cross above the upper row and below the lower
row. In the first cut SO took the level next to the devices in both rows and SOB the outer level, so SOB's pads
and line were longer. Extraction gave SO 7.06 fF and SOB 7.71 fF in total, and SAE coupled 0.30 fF into SOB
against 0.23 fF into SO.

The offset bench of the column configuration, run outside sign-off on nominal devices at tt_1v20_25c (extracted
column, the deck of ``signoff sim`` rerun with nominal models), gave +21.6 mV of systematic offset. With every wire capacitance on
SO and SOB removed from that netlist it gave +0.9 mV, and with 1.0 fF added from SO to ground it gave -0.1 mV,
so the offset was the load difference, about 21 mV per fF. On 40 mismatch samples the offset ran from +3.6 mV to
+41.1 mV.

Fix: the crossing below the lower row is turned round, so that SOB takes the near level there and SO the far
one. Each output now owns one near and one far level, and the SO line runs as far up as SOB's. Extraction gives
SO 7.34 fF and SOB 7.52 fF, and the same nominal run gives +2.9 mV. The rest is the write-data line D, which
runs beside SOB on Metal2 (0.69 fF against 0.28 fF to SO). D is static during a read.

Bitline kick at the end of precharge
------------------------------------

The equalize device sits at the BL edge, and its BLB side reaches BLB by a Metal3 strap across the column,
0.24 um from the PCH_B rail. Extraction gave 0.91 fF from PCH_B to BLB and 0.06 fF to BL, and BL 12.9 fF
against BLB 14.3 fF in total. When PCH_B rises at the start of a read, the strap lifts BLB alone. The ladder
bench (``signoff sim`` at tt_1v20_25c, nominal devices, extracted column) read 48.7 mV at code 0 for a read
that discharges BL; the same kick would take as much from a read that discharges BLB.

Fix: BL gets a strap of the same length at the same spacing on the other side of the PCH_B rail. Extraction
gives 0.87 fF from PCH_B to BL and 0.91 fF to BLB, and BL 13.96 fF against BLB 14.28 fF. The ladder bench then
gave 25.9 mV at code 0, 181.4 mV at code 3 and W0 of 193 ps at tt.

Series devices for WR_ISO
-------------------------

The amplifier gained a 1.6 um PMOS on each side, gated by WR_ISO, between the SAE isolation device and SO or
SOB. Each is drawn as two 0.8 um fingers that abut the isolation device and share its inner diffusion, and a
Metal1 bridge above the row joins the outer finger to that node. The output leaves the middle finger below the
row, and the WR_ISO gates are contacted below it onto a new Metal3 rail. The band grows by 1.40 um and the
column is now 75.16 um high. The two sides are mirror images.

The first placement of the WR_ISO contact sat 0.21 um above the SOB crossing of the PMOS latch, which has no
counterpart on the SO side, and WR_ISO coupled 0.37 fF into SOB against 0.28 fF into SO. Raising the rail by
0.10 um brings this to 0.34 fF against 0.27 fF, and a further 0.10 um gained only 0.01 fF more, so the rail was
left at the first step.

The figures below come from ``signoff extract`` of the column configuration on the layout of commit 5f99abe
(extracted, capacitance only), beside the same extraction of the layout before the change.

.. list-table::
   :header-rows: 1

   * - Net
     - Before, fF
     - With WR_ISO devices, fF
   * - SO
     - 7.34
     - 7.90
   * - SOB
     - 7.52
     - 8.12
   * - BL
     - 13.96
     - 14.00
   * - BLB
     - 14.28
     - 14.32

SOB now carries 0.22 fF more than SO (0.18 fF before). D still gives the largest share (0.75 fF against 0.28 fF),
and WR_ISO adds 0.07 fF to SOB, against 0.08 fF less from SAE. WR_ISO is low through every read, so it acts as
a static load. The inner nodes are matched (0.63 fF and 0.64 fF), and BL and BLB keep their 0.32 fF difference.
In the sign-off run of the column configuration at the same commit, the 40 mismatch samples of the offset bench
gave a mean of +0.85 mV and a sigma of 7.98 mV at tt_1v20_25c (extracted column), and the sigma ran from
7.68 mV to 8.29 mV over the five corners.
