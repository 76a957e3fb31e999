Chip thickness: the paper's Figure 4
====================================

The structure of Figure 4 of the paper is two 10 by 100 um strips 30 um apart (strips_d30 of tests/cases/proof/heldout/epi20_7um) on 7 um of 20 ohm cm. Its two-terminal resistance is swept over the bulk resistivity for an open bottom, a 10 um insulating chip (3 um of bulk) and a 300 um insulating chip (293 um of bulk), with the extractor and the mesh side by side. The mesh has the held-out budget of 60,000 nodes a mesh. This is a comparison with the paper's trends and not a gate.

Run: ``tclsh proof/thickness.tcl`` on commit 968ba4e, 2026-12-23 (proof/results/thickness_report.txt), with the recipe's division list for finite chips and the frames of the insulating bottom out to four contact spans. The error is (extractor - mesh) / mesh.

.. list-table::
   :header-rows: 1

   * - Bulk (ohm cm)
     - sigma2 (S/m)
     - Open: extractor / mesh (ohm)
     - Error
     - 10 um: extractor / mesh (ohm)
     - Error
     - 300 um: extractor / mesh (ohm)
     - Error
   * - 0.05
     - 2000
     - 1,659.7 / 1,656.8
     - +0.17 %
     - 1,686.2 / 1,677.1
     - +0.54 %
     - 1,659.7 / 1,650.6
     - +0.56 %
   * - 0.2
     - 500
     - 1,674.4 / 1,671.3
     - +0.18 %
     - 1,777.9 / 1,768.8
     - +0.51 %
     - 1,674.4 / 1,665.0
     - +0.56 %
   * - 1
     - 100
     - 1,750.8 / 1,746.8
     - +0.23 %
     - 2,217.0 / 2,206.9
     - +0.46 %
     - 1,750.8 / 1,740.4
     - +0.60 %
   * - 5
     - 20
     - 2,095.7 / 2,087.1
     - +0.42 %
     - 3,623.9 / 3,598.1
     - +0.72 %
     - 2,095.9 / 2,080.1
     - +0.76 %
   * - 20
     - 5
     - 3,023.1 / 2,997.8
     - +0.84 %
     - 5,391.4 / 5,315.3
     - +1.43 %
     - 3,023.6 / 2,989.4
     - +1.14 %
   * - 100
     - 1
     - 4,907.3 / 4,833.3
     - +1.53 %
     - 6,588.1 / 6,454.7
     - +2.07 %
     - 4,909.2 / 4,822.4
     - +1.80 %

The extractor had 1,344 elements on the open bottom, 1,994 on the 300 um chip (650 on the bottom) and 5,192 on the 10 um chip (3,848 on the bottom). The meshes had 39,744 nodes on the open bottom, 50,899 on the 300 um chip and 38,861 on the 10 um chip. A finite chip's mesh takes a finer edge division than the open bottom's (reference manual, proof).

The paper's trends hold. At 300 um the bottom does not matter: on the extractor's side the 300 um chip and the open bottom differ by at most 0.05 %, with 650 bottom elements where the paper found 4 enough, and on the mesh's side by at most 0.4 %, which is the finer division of the finite chip's mesh. The 10 um chip departs from the open bottom by up to a factor of 1.8 on a resistive bulk, because the current is held in the chip, and it needs many bottom elements (3,848 here, against the 324 of the paper at this thickness).

Every point is within 5 % of its mesh on all three chips, the largest being +2.07 % on the 10 um chip at 100 ohm cm, where the open bottom and the 300 um chip read +1.53 % and +1.80 % too. With the bottom ending at 3T, as in the first release, the 10 um chip read 2.7 to 5.7 % low for bulks of 1 to 100 ohm cm, because the semispace past the reach took current that the chip holds (design review, finding 27). The frames of the insulating bottom now carry it on to four contact spans, and the pair leak of these strips is 0.056 % on the 1 ohm cm bulk (bin/extract.tcl on commit 968ba4e).
