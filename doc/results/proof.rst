Results of the proof
====================

The figures on this page come from runs on commit 476d73c on 2026-12-23 with ngspice-45 on this machine (8 cores seen by nproc), except where a section names its own run. The held-out mesh results are the committed files of proof/results/FAMILY/heldout, written by ``tclsh proof/run_set.tcl -set heldout`` with UBIETY_WORKERS=5, so their solve times are for one ngspice among five or more; the extractor values were made afresh by each command below.

Error histogram
---------------

``OMP_NUM_THREADS=1 UBIETY_WORKERS=4 tclsh proof/histogram.tcl`` on commit 1e9c8d5, 2026-12-23, with the rings of wall images stopped on their estimated remainder and the four held-out die geometries narrow20_d120, narrow20_d150, die3mm_pair and die3mm_corner: every pair of every held-out geometry of every family, error = (extractor - mesh) / mesh. The command prints the worst pair of each family after the histogram.

::

    error % bin        pairs
    [-2.5, -2.0)       12
    [-2.0, -1.5)       7
    [-1.5, -1.0)       4
    [-1.0, -0.5)       30
    [-0.5, +0.0)       32
    [+0.0, +0.5)       59
    [+0.5, +1.0)       83
    [+1.0, +1.5)       19
    [+1.5, +2.0)       6
    [+2.0, +2.5)       2
    pairs: 254, unreachable: 0
    families: uniform15, epi7_p0p05, epi7_p0p05_backside, epi20_7um_b0p05_open, epi20_7um_b0p05_t10, epi20_7um_b0p05_t300, epi20_7um_b1_open, epi20_7um_b1_t10, epi20_7um_b1_t300, epi20_7um_b100_open, epi20_7um_b100_t10, epi20_7um_b100_t300, epi22_bulk3p5
    worst of uniform15: uniform15/strips_d30 c1-c2, extractor 2267.47 ohm, mesh 2243.62 ohm, error +1.063%
    worst of epi7_p0p05: epi7_p0p05/placed_six a3-b3, extractor 132477 ohm, mesh 135701 ohm, error -2.376%
    worst of epi7_p0p05_backside: epi7_p0p05_backside/cell_three c2-c3, extractor 107614 ohm, mesh 106483 ohm, error +1.062%
    worst of epi20_7um_b0p05_open: epi20_7um_b0p05_open/cell_pair_unequal c2-reference, extractor 75576.9 ohm, mesh 74976.7 ohm, error +0.800%
    worst of epi20_7um_b0p05_t10: epi20_7um_b0p05_t10/cell_three c2-c3, extractor 143486 ohm, mesh 141965 ohm, error +1.072%
    worst of epi20_7um_b0p05_t300: epi20_7um_b0p05_t300/cell_three c2-c3, extractor 143485 ohm, mesh 141976 ohm, error +1.062%
    worst of epi20_7um_b1_open: epi20_7um_b1_open/cell_pair_unequal c2-reference, extractor 75786.5 ohm, mesh 75188.8 ohm, error +0.795%
    worst of epi20_7um_b1_t10: epi20_7um_b1_t10/cell_three c2-c3, extractor 143534 ohm, mesh 142013 ohm, error +1.071%
    worst of epi20_7um_b1_t300: epi20_7um_b1_t300/cell_three c2-c3, extractor 143508 ohm, mesh 141999 ohm, error +1.063%
    worst of epi20_7um_b100_open: epi20_7um_b100_open/cell_pair_unequal c2-reference, extractor 83695.1 ohm, mesh 82049.9 ohm, error +2.005%
    worst of epi20_7um_b100_t10: epi20_7um_b100_t10/strips_d30 c1-c2, extractor 6588.07 ohm, mesh 6454.68 ohm, error +2.066%
    worst of epi20_7um_b100_t300: epi20_7um_b100_t300/strips_d30 c1-c2, extractor 4909.17 ohm, mesh 4829.05 ohm, error +1.659%
    worst of epi22_bulk3p5: epi22_bulk3p5/cell_three_wall c1-c3, extractor 181238 ohm, mesh 179370 ohm, error +1.041%
    worst: epi7_p0p05/placed_six a3-b3, extractor 132477 ohm, mesh 135701 ohm, error -2.376%

Every pair is within 5 %, the bound of the proof rows. The run came after the far reach of an insulating bottom (doc/method.rst, Finite chips), and it holds the twelve new held-out pairs of the 10 um chips, 40 to 120 um apart. The strips of the paper's Figure 4 on the 10 um chip, which were -2.77 % and -2.75 % with the bottom ending at 3T on the 1 and 100 ohm cm bulks, are now +0.46 % and +2.07 %. The 10 um and 300 um chips' worst pairs of +2.07 % and +1.66 % on the 100 ohm cm bulk are both the strips, as is the open stack's +1.53 % on that bulk, so they follow the mesh of that bulk rather than the bottom. Of the open stacks, the pairs under -1.5 % all belong to placed_five and placed_six of epi7_p0p05 and to placed_six of uniform15, whose meshes had to take edge divisions of 14 to 28 to keep within 60,000 nodes; at a coarse division the mesh's edge error is positive (doc/proof.rst), which makes the extractor read low against it. With one ring of wall images the epi22_bulk3p5 pairs reached +2.08 % (fig5_sides0), +1.99 % (fig5_d2p5) and +1.53 % (cell_pair_narrow, a die 8 um wide). With the rings added until their estimated remainder is under 1e-3, every pair of that family lies between +0.59 % (narrow20_d120, a die 20 um wide) and +1.04 % (cell_three_wall), and die3mm_pair and die3mm_corner over the backside read +0.55 % and +0.73 %.

Benches
-------

``signoff run signoff/substrate.toml`` ran the command benches ``env UBIETY_WORKERS=1 tclsh proof/bench.tcl FAMILY`` and ended in SIGNOFF PASS (spec 6 of 6, faults 3 of 3):

.. list-table::
   :header-rows: 1

   * - Figure
     - uniform15
     - epi7_p0p05
   * - worst_pair_error_pct (bound 5)
     - 1.0630 (strips_d30 c1-c2)
     - 2.3763 (placed_six a3-b3)
   * - mesh_refinement_pct (bound 1), on the hardest tuning geometry
     - 0.9609 (pair_unequal_gap3, 16,291 nodes)
     - 0.9760 (pair_unequal_gap3, 17,321 nodes)
   * - unreachable_pairs (bound 0)
     - 0
     - 0
   * - held-out pairs
     - 61
     - 61
   * - extraction_seconds, all held-out geometries
     - 1.628
     - 2.045
   * - mesh_solve_seconds, committed, all held-out geometries
     - 831.59
     - 854.27

The groups of the finite chips and of the epi20_7um stacks, from ``env UBIETY_WORKERS=1 OMP_NUM_THREADS=2 tclsh proof/bench.tcl GROUP`` on commit 0f53366, 2026-12-23, the four run side by side:

.. list-table::
   :header-rows: 1

   * - Figure
     - epi7_p0p05_backside
     - epi20_7um_open
     - epi20_7um_t10
     - epi20_7um_t300
   * - worst_pair_error_pct (bound 5)
     - 1.0623 (cell_three c2-c3)
     - 2.0051 (b100, cell_pair_unequal c2-reference)
     - 2.7733 (b1, strips_d30 c1-c2)
     - 1.6592 (b100, strips_d30 c1-c2)
   * - mesh_refinement_pct (bound 1), on the hardest tuning geometry
     - 0.6070 (pair_unequal_gap3, 24,550 nodes)
     - 0.9760 (b0p05, pair_unequal_gap3, 17,321 nodes)
     - 0.6560 (b0p05, pair_unequal_gap3, 24,206 nodes)
     - 0.5042 (b100, squares10_d40, 15,321 nodes)
   * - unreachable_pairs (bound 0)
     - 0
     - 0
     - 0
     - 0
   * - held-out pairs
     - 15
     - 45
     - 18
     - 18
   * - reference_leak_pct (a model figure, no bound)
     - 
     - 
     - 99.74 (b0p05, squares7_d35 c1)
     - 99.97 (b0p05, squares7_d35 c1)
   * - extraction_seconds, all held-out geometries
     - 3.955
     - 1.161
     - 22.794
     - 12.400
   * - mesh_solve_seconds, committed, all held-out geometries
     - 61.86
     - 109.93
     - 126.36
     - 218.20

The held-out pairs of the insulating groups are contact pairs only, and those of the backside group include every contact to the backside. With die3mm_pair and die3mm_corner added, ``env UBIETY_WORKERS=1 OMP_NUM_THREADS=1 tclsh proof/bench.tcl epi7_p0p05_backside`` on commit 1e9c8d5 gave 21 held-out pairs, the same worst pair (1.0623 %), die3mm_pair at +0.55 % and die3mm_corner at +0.73 % (both c2-backside), 20.3 s of extraction and 166.4 s of committed mesh solves.

epi22_bulk3p5, the paper's Figure 5 chip with die walls, from ``env UBIETY_WORKERS=1 OMP_NUM_THREADS=1 tclsh proof/bench.tcl epi22_bulk3p5`` on commit 1e9c8d5, 2026-12-23, with the rings of wall images stopped on their estimated remainder:

.. list-table::
   :header-rows: 1

   * - Figure
     - epi22_bulk3p5
   * - worst_pair_error_pct (bound 5)
     - 1.0412 (cell_three_wall c1-c3)
   * - mesh_refinement_pct (bound 1), on the hardest tuning geometry
     - 0.6012 (squares10_corner, 20,608 nodes)
   * - unreachable_pairs (bound 0)
     - 0
   * - held-out pairs
     - 18
   * - reference_leak_pct (a model figure, no bound, and in a die a figure of the ring count)
     - 94.19 (corner2_pair c2)
   * - extraction_seconds, all held-out geometries
     - 83.213
   * - mesh_solve_seconds, committed, all held-out geometries
     - 227.38

Its held-out geometries, each pair c1-c2 unless named, were written and solved after the set of wall images was chosen (design review, findings 36 and 45), and narrow20_d120 and narrow20_d150 after the rings of wall images were fixed (doc/proof.rst). The errors are those of the bench above. The mesh nodes are those of one mesh. The geometries read for that choice are tuning geometries now, and the sidewall report (doc/results/observations.rst) shows their pairs beside these.

.. list-table::
   :header-rows: 1

   * - Geometry
     - Scale
     - Mesh nodes
     - Edge division
     - Worst pair, error
   * - fig5_d2p5
     - paper, walls 2.5 um away (CI sample)
     - 13,948
     - 112
     - +0.95 %
   * - fig5_d15
     - paper, walls 15 um away
     - 16,243
     - 112
     - +0.86 %
   * - fig5_d30
     - paper, walls 30 um away
     - 16,996
     - 112
     - +0.82 %
   * - fig5_d60
     - paper, walls 60 um away
     - 17,866
     - 112
     - +0.81 %
   * - fig5_ends0
     - paper, walls on the strips' ends, 10 um beside them
     - 12,158
     - 112
     - +0.91 %
   * - fig5_sides0
     - paper, walls on the strips' outer edges, 20 um past their ends
     - 12,364
     - 112
     - +0.98 %
   * - fig5_left0
     - paper, one wall on c1, the others 100 um away
     - 31,219
     - 112
     - +0.87 %
   * - squares3_corner
     - paper, three 10 um squares in a corner
     - 41,083
     - 112
     - c1-c3, +0.96 %
   * - corner2_pair
     - a 2 um square in a corner, a 5 um square away from the walls
     - 33,019
     - 112
     - +0.86 %
   * - cell_pair_narrow
     - cell, in a die 8 um wide (CI sample)
     - 23,376
     - 112
     - +0.85 %
   * - cell_pair_corner
     - cell, one contact in a corner
     - 33,263
     - 112
     - +0.92 %
   * - cell_three_wall
     - cell, three contacts along a wall
     - 32,515
     - 112
     - c1-c3, +1.04 %
   * - narrow20_d120
     - paper, two 10 um squares 120 um apart on opposite walls of a die 20 um wide
     - 29,084
     - 112
     - +0.59 %
   * - narrow20_d150
     - paper, a 5 x 20 um strip across a die 20 um wide and a 10 um square 150 um away
     - 34,226
     - 112
     - +0.72 %

Held-out geometries
-------------------

.. list-table::
   :header-rows: 1

   * - Family
     - Geometry
     - Scale
     - Mesh nodes
     - Edge division
     - Worst pair, error
   * - uniform15
     - cell_pair_unequal
     - cell
     - 18,649
     - 56
     - c2-reference, +0.85 %
   * - uniform15
     - cell_three
     - cell
     - 24,152
     - 56
     - c3-reference, +0.86 %
   * - uniform15
     - placed_four
     - cell, two rows sharing VGND
     - 56,995
     - 40
     - n2-reference, +0.68 %
   * - uniform15
     - placed_five
     - cell, two rows sharing VPWR
     - 59,083
     - 28
     - n1-tap, -0.65 %
   * - uniform15
     - placed_six
     - cell, two rows sharing VGND
     - 54,982
     - 20
     - a3-b3, -1.05 %
   * - uniform15
     - squares10_d30
     - paper
     - 13,804 (two meshes)
     - 56
     - c2-reference, +0.43 %
   * - uniform15
     - strips_d30
     - paper
     - 26,160 (two meshes)
     - 56
     - c1-c2, +1.06 %
   * - epi7_p0p05
     - cell_pair_unequal
     - cell
     - 20,238
     - 56
     - c2-reference, +0.80 %
   * - epi7_p0p05
     - cell_three
     - cell
     - 26,577
     - 56
     - c3-reference, +0.68 %
   * - epi7_p0p05
     - placed_four
     - cell, two rows sharing VGND
     - 59,553
     - 40
     - n2-reference, +0.70 %
   * - epi7_p0p05
     - placed_five
     - cell, two rows sharing VPWR
     - 53,416
     - 20
     - n1-tap, -1.31 %
   * - epi7_p0p05
     - placed_six
     - cell, two rows sharing VGND
     - 50,290
     - 14
     - a3-b3, -2.38 %
   * - epi7_p0p05
     - squares7_d35
     - paper
     - 23,046 (two meshes)
     - 56
     - c1-reference, -0.04 %
   * - epi7_p0p05
     - strips_d30
     - paper
     - 39,744 (two meshes)
     - 56
     - c1-c2, +0.17 %

Every mesh of the CI sample (squares10_d30, strips_d30 and cell_pair_unequal) keeps within 25,000 nodes a mesh; the placed and three-contact geometries are outside the sample and keep within 60,000.

Cost against contact count
--------------------------

Nodes and one-thread solve time against contact count, on the rows of tests/cases/proof/cost (two to eight cell-scale contacts of unequal size in a row, no mirror plane) on uniform15. The box mesh figures come from ``tclsh proof/cost.tcl`` (the recipe with the 60,000-node budget) and ``tclsh proof/cost.tcl -division 20`` (the tensor grid's first division, no budget), runs of 2026-12-23 with the proof of commit 27f3ddf, two decks at a time. The tensor grid figures come from a copy of commit e21535b with its node budget lifted, so that every row took its recipe's first pair (division 20, grading 1.3); its node counts are those of the built decks, and its solve times were measured by ``/usr/bin/time -v`` in runs of 2026-12-22 and 2026-12-23 while up to four other solves shared the machine.

.. list-table::
   :header-rows: 1

   * - Contacts
     - Tensor grid, division 20: nodes, solve
     - Box mesh, division 20: nodes, solve
     - Box mesh, recipe: division, nodes, solve
   * - 2
     - 104,656 nodes, 434 s (1.28 GB)
     - 17,661 nodes, 6.3 s
     - 56, 34,562 nodes, 31.3 s
   * - 4
     - 301,086 nodes, no result: ngspice reported a singular matrix and every fallback of its operating point failed (124 s, 1.55 GB)
     - 36,277 nodes, 40.6 s
     - 40, 56,914 nodes, 100.8 s
   * - 6
     - 508,538 nodes, still solving at 01:20 on 2026-12-23, two and a half hours after it started, at 10 GB
     - 55,458 nodes, 171.8 s
     - 20, 55,458 nodes, 171.8 s
   * - 8
     - 744,082 nodes, stopped after 1,136 s at 10.76 GB when the machine ran short of memory
     - 77,002 nodes, 354.8 s
     - 10, 49,420 nodes, 190.0 s

The tensor grid's nodes grow about as the product of its lines along x, y and z (77, 65 and 21 lines for two contacts; 259, 103 and 28 for eight), since every contact edge runs across the whole mesh. The box mesh grows with the length of the contact edges: about 20,000 nodes a pair of contacts at division 20. Within the 60,000-node budget the recipe steps the division down as contacts are added, which is the coarser meshing of the placed geometries that stands in signoff/pending.

Extraction and mesh times
-------------------------

``tclsh proof/times.tcl``: every proof geometry, the extraction time of a fresh run beside the committed solve time of its mesh deck, and their ratio. Every extraction takes under 1.1 s; the mesh solves take 0.3 to 358 s, the longest being the placed-contact geometries of about 55,000 nodes, solved with five others at a time.

::

    family       set      geometry            elements  extract s     nodes     mesh s      ratio
    uniform15    tuning   pair1_gap2               512      0.029     13302       1.81    0.01602
    uniform15    tuning   pair_unequal_gap3        576      0.031     16291       4.65    0.00667
    uniform15    tuning   square10                 256      0.010      3478       0.29    0.03448
    uniform15    tuning   strips_d20              1088      0.177     25116       4.59    0.03856
    uniform15    heldout  cell_pair_unequal        608      0.036     18649       4.88    0.00738
    uniform15    heldout  cell_three               864      0.056     24152      10.74    0.00521
    uniform15    heldout  placed_five             1856      0.314     59083     200.61    0.00157
    uniform15    heldout  placed_four             1411      0.207     56995     249.34    0.00083
    uniform15    heldout  placed_six              2426      0.704     54982     357.91    0.00197
    uniform15    heldout  squares10_d30            512      0.026     13804       1.11    0.02342
    uniform15    heldout  strips_d30              1088      0.126     26160       7.00    0.01800
    epi7_p0p05   tuning   pair1_gap2               512      0.027     14276       1.33    0.02030
    epi7_p0p05   tuning   pair_unequal_gap3        576      0.032     17321       4.57    0.00700
    epi7_p0p05   tuning   square7                  256      0.016      4640       0.43    0.03721
    epi7_p0p05   tuning   squares10_d40            512      0.048     23748       3.16    0.01519
    epi7_p0p05   heldout  cell_pair_unequal        608      0.038     20238       6.14    0.00619
    epi7_p0p05   heldout  cell_three               864      0.061     26577      12.36    0.00494
    epi7_p0p05   heldout  placed_five             1856      0.340     53416     198.76    0.00171
    epi7_p0p05   heldout  placed_four             1411      0.222     59553     259.65    0.00085
    epi7_p0p05   heldout  placed_six              2426      0.685     50290     348.63    0.00196
    epi7_p0p05   heldout  squares7_d35             512      0.042     23046       2.39    0.01757
    epi7_p0p05   heldout  strips_d30              1344      0.460     39744      26.34    0.01746

Extraction of every proof geometry
----------------------------------

``OMP_NUM_THREADS=6 taskset -c 2-7 tclsh proof/extraction.tcl`` on commit dc094fe, 2026-12-23, while a CI run held the other two cores, extracted every tuning and held-out geometry of every family. proof/results/extraction_report.txt lists each one. The largest of each family:

.. list-table::
   :header-rows: 1

   * - Family
     - Geometries
     - Elements
     - Seconds
     - Peak MB
   * - uniform15, epi7_p0p05
     - 11 each
     - 2,426
     - 0.84
     - 103
   * - epi7_p0p05_backside
     - 8
     - 1,994
     - 1.16
     - 82
   * - epi20_7um_bB_open
     - 6 each
     - 1,344
     - 0.24
     - 38
   * - epi20_7um_bB_t10
     - 12 each
     - 8,580
     - 60.85 (b100, strips_d120)
     - 2,107
   * - epi20_7um_bB_t300
     - 6 each
     - 1,994
     - 1.46
     - 110
   * - epi22_bulk3p5
     - 27
     - 1,738 (fig5_nodie); the die geometries 1,106 at most
     - 6.27 (narrow20_d150, 20 rings)
     - 85

The report holds every geometry within 4 GB, and fails the run because twelve geometries of the 10 um chips pass 10 s: strips_d30, strips_d40, strips_d60 and strips_d120 on each bulk, from 16.7 to 60.8 s. Their frames of the insulating bottom carry the image series to a lateral distance about 17 contact diagonals wide (design review, findings 50 and 54), and their bottom elements, up to 8,580 with the frames, are eliminated by an LU factor of their block. The figure stands in signoff/pending. The run of commit 56092ef, before the frames, held every geometry under 5.6 s.

Planted faults
--------------

The faults of the same signoff run, each from its bench's log under build/signoff/substrate/faults:

.. list-table::
   :header-rows: 1

   * - Fault
     - Row that fails
     - Figure under the fault (bound)
     - Named geometry and its worst pair under the fault
     - Other held-out geometries under the fault
   * - reflection_sign
     - proof_epi7_p0p05
     - 2367.02 % (5)
     - strips_d30 c1-reference, +2367.02 %
     - squares7_d35 +268.32 %, placed_six +67.21 %, placed_five +55.32 %, placed_four +41.16 %, cell_three +37.72 %, cell_pair_unequal +35.36 %
   * - thickness_mm
     - proof_epi7_p0p05
     - 154.06 % (5)
     - strips_d30 c1-reference, +154.06 %
     - squares7_d35 +30.86 %, placed_six +7.57 %, placed_five +6.50 %, placed_four +5.28 %, cell_three +5.14 %, cell_pair_unequal +4.97 %
   * - reference_dropped
     - proof_uniform15
     - 572.93 % (5)
     - squares10_d30 c1-c2, +494.20 %
     - cell_pair_unequal +572.93 %, cell_three +397.05 %, placed_five +227.93 %, strips_d30 +127.48 %, placed_four +127.47 %, placed_six +105.13 %; 24 pairs to the reference unreachable

On the cell-scale geometries the mm-thickness fault moves the worst pair by only 5 to 8 %, as design review finding 6 predicts; the paper-scale geometries in the CI sample catch every fault by a factor of 30 or more over the bound.

Mesh tuning report
------------------

``tclsh proof/tune.tcl`` writes proof/results/tuning_report.txt and proof/results/tuning_estimates.txt. Its mesh error estimates per tuning geometry, the larger of estimate a (boxes at or under the median halved) and estimate b (extent doubled), all at edge division 56 and grading 1.3, with the nodes of the base mesh:

.. list-table::
   :header-rows: 1

   * - Tuning geometry
     - uniform15
     - epi7_p0p05
   * - pair1_gap2
     - 0.71 % (two meshes of 6,651 nodes)
     - 0.97 % (two meshes of 7,138)
   * - pair_unequal_gap3
     - 0.96 % (16,291)
     - 0.98 % (17,321)
   * - square10 / square7
     - 0.92 % (3,478)
     - 0.64 % (4,640)
   * - strips_d20 / squares10_d40
     - 0.74 % (two meshes of 12,558)
     - 0.59 % (two meshes of 11,874)

pair_unequal_gap3 is the hardest of each family, and CI measures it. Estimate b is under 0.03 % on every geometry. The full halving of every box was solved where the halved deck has at most 60,000 nodes: square10 changed by 0.11 % and square7 by 0.13 %. Against the closed form of a square plate (6,508.71 ohm), square10 is -0.50 % (base), -0.95 % (median refined) and -0.39 % (fully halved); with the plain boundary law (conductance sigma A / r without the cosine) it is -1.20 %, which is why the recipe keeps the cosine law.
