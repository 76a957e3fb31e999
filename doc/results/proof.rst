Results of the proof
====================

The figures on this page, except those of the section on times (which names its own run), come from runs on commit 3988dcf, on 2026-12-22, with ngspice-45 on this machine (8 cores seen by nproc; the mesh results were solved with UBIETY_WORKERS=7, so their solve times are for one ngspice among seven). The held-out mesh results are the committed files of proof/results/FAMILY/heldout, written by ``tclsh proof/run_set.tcl -set heldout``; the extractor values were made afresh by each command below.

Error histogram
---------------

``tclsh proof/histogram.tcl``: every pair of every held-out geometry of both families, error = (extractor - mesh) / mesh.

::

    error % bin        pairs
    [-2.0, -1.5)       4
    [-1.5, -1.0)       1
    [-1.0, -0.5)       4
    [-0.5, +0.0)       4
    [+0.0, +0.5)       10
    [+0.5, +1.0)       2
    [+1.0, +1.5)       5
    pairs: 30, unreachable: 0
    worst: epi7_p0p05/cell_pair_unequal c1-reference, extractor 62808.2 ohm, mesh 63921.4 ohm, error -1.741%

Every pair is within 5 %, the bound of the rows proof_uniform15 and proof_epi7_p0p05.

Benches
-------

``env UBIETY_WORKERS=1 tclsh proof/bench.tcl FAMILY``, the command benches of signoff:

.. list-table::
   :header-rows: 1

   * - Figure
     - uniform15
     - epi7_p0p05
   * - worst_pair_error_pct (bound 5)
     - 1.5295 (cell_three c2-reference)
     - 1.7414 (cell_pair_unequal c1-reference)
   * - mesh_refinement_pct (bound 1)
     - 0.3244 (square10)
     - 0.2488 (square7)
   * - unreachable_pairs (bound 0)
     - 0
     - 0
   * - held-out pairs
     - 15
     - 15
   * - extraction_seconds, all held-out geometries
     - 0.262
     - 0.878
   * - mesh_solve_seconds, committed, all held-out geometries
     - 44.94
     - 61.22
   * - extraction_to_mesh_time_ratio
     - 0.0058
     - 0.0143

Held-out geometries
-------------------

.. list-table::
   :header-rows: 1

   * - Family
     - Geometry
     - Scale
     - Mesh nodes
     - Grading, division
     - Worst pair, error
   * - uniform15
     - cell_pair_unequal
     - cell
     - 20,078
     - 1.5, 12
     - c2-reference, +1.39 %
   * - uniform15
     - cell_three
     - cell
     - 22,671
     - 1.5, 10
     - c2-reference, -1.53 %
   * - uniform15
     - squares10_d30
     - paper
     - 38,892 (two meshes)
     - 1.3, 20
     - c1-c2, -0.07 %
   * - uniform15
     - strips_d30
     - paper
     - 37,272 (two meshes)
     - 1.4, 20
     - c2-reference, +1.08 %
   * - epi7_p0p05
     - cell_pair_unequal
     - cell
     - 21,672
     - 1.5, 10
     - c1-reference, -1.74 %
   * - epi7_p0p05
     - cell_three
     - cell
     - 18,667
     - 1.5, 6
     - c1-c2, -1.65 %
   * - epi7_p0p05
     - squares7_d35
     - paper
     - 33,792 (two meshes)
     - 1.4, 20
     - c1-c2, +0.03 %
   * - epi7_p0p05
     - strips_d30
     - paper
     - 47,132 (two meshes)
     - 1.4, 20
     - c1-c2, +0.08 %

The cell-scale geometries have no mirror plane across their contacts and are meshed whole, so they get the steepest grading; their errors are about the size of the mesh error estimates of the tuning geometry pair_unequal_gap3 (1.37 % and 1.58 %, see the tuning report below), which stand in signoff/pending.

Extraction and mesh times
-------------------------

``tclsh proof/times.tcl``, run on commit 49284ea on 2026-12-22 (the other sections of this page come from commit 3988dcf, whose extractor, meshes and results are the same): every proof geometry, the extraction time of a fresh run beside the committed solve time of its mesh deck, and their ratio. Every extraction takes under 2 s (the longest, 0.577 s, is epi7_p0p05 strips_d30 with 1,344 elements); the mesh solves take 0.5 to 29 s.

::

    family       set      geometry            elements  extract s     nodes     mesh s      ratio
    uniform15    tuning   pair1_gap2               512      0.038     32724      13.49    0.00282
    uniform15    tuning   pair_unequal_gap3        576      0.048     23693      14.17    0.00339
    uniform15    tuning   square10                 256      0.014      5976       0.52    0.02692
    uniform15    tuning   strips_d20              1088      0.233     36170      11.69    0.01993
    uniform15    heldout  cell_pair_unequal        608      0.035     20078       7.36    0.00476
    uniform15    heldout  cell_three               864      0.096     22671      11.87    0.00809
    uniform15    heldout  squares10_d30            512      0.038     38892      15.46    0.00246
    uniform15    heldout  strips_d30              1088      0.182     37272      10.25    0.01776
    epi7_p0p05   tuning   pair1_gap2               512      0.028     39636      17.51    0.00160
    epi7_p0p05   tuning   pair_unequal_gap3        576      0.039     19966      12.04    0.00324
    epi7_p0p05   tuning   square7                  256      0.013      7976       1.06    0.01226
    epi7_p0p05   tuning   squares10_d40            512      0.055     31856       8.25    0.00667
    epi7_p0p05   heldout  cell_pair_unequal        608      0.041     21672      12.51    0.00328
    epi7_p0p05   heldout  cell_three               864      0.080     18667       9.09    0.00880
    epi7_p0p05   heldout  squares7_d35             512      0.060     33792      10.22    0.00587
    epi7_p0p05   heldout  strips_d30              1344      0.577     47132      29.40    0.01963

Planted faults
--------------

``signoff run signoff/substrate.toml`` (SIGNOFF PASS; faults 3 of 3 caught). Each fault's bench, from its log under build/signoff/substrate/faults:

.. list-table::
   :header-rows: 1

   * - Fault
     - Row that fails
     - Figure under the fault (bound)
     - Named geometry and its worst pair under the fault
     - Other held-out geometries under the fault
   * - reflection_sign
     - proof_epi7_p0p05
     - 2364.80 % (5)
     - strips_d30 c1-reference, +2364.80 %
     - squares7_d35 +268.57 %, cell_three +37.59 %, cell_pair_unequal +35.82 %
   * - thickness_mm
     - proof_epi7_p0p05
     - 153.83 % (5)
     - strips_d30 c1-reference, +153.83 %
     - squares7_d35 +30.95 %, cell_pair_unequal +5.32 %, cell_three +5.04 %
   * - reference_dropped
     - proof_uniform15
     - 569.64 % (5)
     - squares10_d30 c1-c2, +491.51 %
     - cell_pair_unequal +569.64 %, cell_three +395.25 %, strips_d30 +127.12 %; 9 pairs to the reference unreachable

On the cell-scale geometries the mm-thickness fault moves the worst pair by only about 5 %, as design review finding 6 predicts; the paper-scale geometries in the CI sample catch every fault by a factor of 25 or more over the bound.

Mesh tuning report
------------------

``tclsh proof/tune.tcl`` writes proof/results/tuning_report.txt. Its mesh error estimates, per tuning geometry (the larger of estimate a, refined steps, and estimate b, extent doubled):

.. list-table::
   :header-rows: 1

   * - Tuning geometry
     - uniform15
     - epi7_p0p05
   * - pair1_gap2
     - 0.51 %
     - 0.13 %
   * - pair_unequal_gap3
     - 1.37 %
     - 1.58 %
   * - square10 / square7
     - 0.32 %
     - 0.25 %
   * - strips_d20 / squares10_d40
     - 1.29 %
     - 0.66 %

The full halving of every step was solved where the halved deck has at most 60,000 nodes: square10 changed by 0.37 % and square7 by 0.07 %. Against the closed form of a square plate on a uniform half space (0.433914 rho / a, 6508.71 ohm), the square10 mesh is +0.07 % (base), +0.23 % (median refined) and +0.43 % (fully halved); with the plain boundary law (conductance sigma A / r without the cosine) it is -0.62 %, which is why the recipe keeps the cosine law.
