Chip thickness: the paper's Figure 4
====================================

The structure of Figure 4 of the paper is two 10 by 100 um strips 30 um apart (strips_d30 of tests/cases/proof/heldout/epi20_7um) on 7 um of 20 ohm cm. Its two-terminal resistance is swept over the bulk resistivity for an open bottom, a 10 um insulating chip (3 um of bulk) and a 300 um insulating chip (293 um of bulk), with the extractor and the mesh side by side. The mesh has the held-out budget of 60,000 nodes a mesh. This is a comparison with the paper's trends and not a gate.

Run: ``tclsh proof/thickness.tcl`` on 2026-12-23 (proof/results/thickness_report.txt), with the recipe's division list for finite chips. The error is (extractor - mesh) / mesh.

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
     - 1,682.1 / 1,677.1
     - +0.30 %
     - 1,659.7 / 1,650.6
     - +0.56 %
   * - 0.2
     - 500
     - 1,674.4 / 1,671.3
     - +0.18 %
     - 1,762.0 / 1,768.8
     - -0.39 %
     - 1,674.4 / 1,665.0
     - +0.56 %
   * - 1
     - 100
     - 1,750.8 / 1,746.8
     - +0.23 %
     - 2,145.7 / 2,206.9
     - -2.77 %
     - 1,750.8 / 1,740.4
     - +0.60 %
   * - 5
     - 20
     - 2,095.7 / 2,087.1
     - +0.42 %
     - 3,393.2 / 3,598.1
     - -5.70 %
     - 2,095.9 / 2,080.1
     - +0.76 %
   * - 20
     - 5
     - 3,023.1 / 2,997.8
     - +0.84 %
     - 5,023.6 / 5,315.3
     - -5.49 %
     - 3,023.6 / 2,989.4
     - +1.14 %
   * - 100
     - 1
     - 4,907.3 / 4,833.3
     - +1.53 %
     - 6,277.5 / 6,454.7
     - -2.75 %
     - 4,909.2 / 4,822.4
     - +1.80 %

The extractor had 1,344 elements on the open bottom, 1,994 on the 300 um chip (650 on the bottom) and 4,970 on the 10 um chip (3,626 on the bottom). The meshes had 39,744 nodes on the open bottom, 50,899 on the 300 um chip and 38,861 on the 10 um chip. A finite chip's mesh takes a finer edge division than the open bottom's (reference manual, proof).

The paper's trends hold. At 300 um the bottom does not matter: on the extractor's side the 300 um chip and the open bottom differ by at most 0.05 %, with 650 bottom elements where the paper found 4 enough, and on the mesh's side by at most 0.4 %, which is the finer division of the finite chip's mesh. The 10 um chip departs from the open bottom by up to a factor of 1.8 on a resistive bulk, because the current is held in the chip, and it needs many bottom elements (3,626 here, against the 324 of the paper at this thickness).

On the 10 um chip the extractor is low by 2.7 to 5.7 % for bulks of 1 to 100 ohm cm, and over the proof's 5 % at 5 and 20 ohm cm. Past the bottom's reach of 3T the semispace carries on below the chip and takes current that the chip holds (design review, finding 27). The error is smallest where a conductive bulk spreads the current under the contacts and largest where the bulk is about as resistive as the epi. The proof families of the 10 um chip (bulks of 0.05, 1 and 100 ohm cm) are within their 5 %, and the miss at 5 and 20 ohm cm stands in signoff/pending under ubiety:tests:kernel-10.19.
