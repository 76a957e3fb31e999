Tuning run of the discretisation
================================

Run: ``tclsh scripts/tune.tcl`` on commit 3988dcf, 2026-12-22, on this machine. It read the tuning geometries alone, every file under tests/cases/proof/tuning:

- epi7_p0p05_open: pair1_gap2, pair_unequal_gap3, square7, squares10_d40
- uniform15: pair1_gap2, pair_unequal_gap3, square10, strips_d20

Each candidate set (panels across the shortest side, grading ratio, largest panel fraction) extracts every tuning geometry; the table gives the largest element count of one geometry, the longest extraction, and the largest change of any pair resistance against the finest set (32, 2.0, 0.25). The run picks the set with the fewest elements whose largest change is under 0.5 % (scripts/tune_pick.tcl, with its tests in tests/tune.test). The seconds column is printed and not used in the choice.

::

    parameters         elements      seconds largest change %
    8 1.5 0.25              704        0.051          2.774
    8 2.0 0.25              810        0.071          1.529
    12 1.5 0.25            1152        0.174          1.084
    12 2.0 0.25            1274        0.228          0.384
    16 1.5 0.25            1664        0.405          0.454
    16 1.5 0.5             1152        0.239          0.454
    16 2.0 0.5             1088        0.202          0.111
    20 1.5 0.5             1600        0.544          0.182
    24 1.5 0.5             2112        0.877          0.064

The chosen set, panels_across 16, grading 2.0 and largest_fraction 0.5, is frozen in tcl/ubiety/parameters.tcl.

Bottom panels of finite chips
-----------------------------

Run: ``tclsh scripts/tune_bottom.tcl`` on commit 0f53366, 2026-12-23, with OMP_NUM_THREADS=2 while four benches shared the machine. It read the tuning geometries of the finite families alone (pair_unequal_gap3 and squares10_d40 on epi7_p0p05_backside and on the six 10 um and 300 um epi20_7um stacks) and their committed meshes (proof/results/FAMILY/tuning).

Each candidate (under_fraction, bottom reach in chip thicknesses) extracts every one of those geometries. The table gives the largest element count of one geometry, the longest extraction, the largest change of a contact pair against the finest candidate (0.5, 3) and the worst error of a pair against the mesh. The run picks, among the candidates that keep the panels over the contacts finer than T/4, the one with the fewest elements whose largest change is under 0.5 % (the rule of scripts/tune_pick.tcl). Panels of T/4 over the contacts (1.0) and a bottom that reaches 6T are shown beside them and not chosen: the first because the specification asks for finer panels under the contacts, the second because its reach is the specification's 3T.

::

    candidate    elements    seconds largest change % worst mesh error %
    0.5 3.0          3028      1.858            0.000            1.324
    0.65 3.0         2591      1.505            0.001            1.324
    0.8 3.0          2078      0.848            0.005            1.324
    1.0 3.0          1856      0.864            0.006            1.324
    0.8 6.0          4646      4.675            1.485            1.325

The chosen under_fraction, 0.8, is frozen in tcl/ubiety/parameters.tcl with the reach of 3T. The panels over the contacts barely matter on these geometries (at most 0.006 % between 0.5 and 1.0). Doubling the reach moves a pair by up to 1.5 % and leaves the worst error against the mesh where it is. The effect of the reach on the held-out strips of the 10 um chip is in the Figure 4 comparison and in design review finding 27.

Far reach of an insulating bottom
---------------------------------

Run: ``tclsh scripts/tune_bottom.tcl`` on commit ce1154e with its candidates widened to the frames of the bottom, 2026-12-23, with OMP_NUM_THREADS=4 while helpers shared the machine. It read the tuning geometries of the finite families alone, which now include strips_d60 and squares10_d100 on the three 10 um epi20_7um chips, pairs six and ten chip thicknesses apart, and the committed meshes of every tuning geometry.

Each candidate is (under_fraction, reach in chip thicknesses, span reach, growth), and the finest set is (0.65, 3, 8, 0.25). The columns are those of the run above. A set with no far reach, the bottom of the first release, is shown and not chosen.

::

    candidate            elements    seconds largest change % worst mesh error %
    0.8 3.0 4 0.5            6300     32.299            0.413            2.305
    0.8 3.0 8 0.5            6356     40.315            0.314            2.305
    0.8 3.0 4 0.25           6820     35.930            0.156            2.305
    0.8 3.0 0 0.5            6080     18.020            8.206            6.795

The rule of scripts/tune_pick.tcl chose span reach 4 and growth 0.5, which tcl/ubiety/parameters.tcl holds. With no far reach the pairs far apart move by 8.2 % and reach 6.8 % against the mesh. With any of the candidates the worst pair against the mesh is 2.3 %, the same for all of them. The run was made before the review of the frames (design review, findings 50 to 52), whose changes leave these geometries' frames as they were, since all of them lie within NIMAGES and none has a die or a backside in reach of the frames.

Rings of wall images
--------------------

Run: ``tclsh scripts/tune_rings.tcl 1e-3 3e-3`` on commit a79340f, 2026-12-23, with OMP_NUM_THREADS=3 while two extractions and a helper's runs shared the machine. It read the tuning geometries of epi22_bulk3p5 and the 20 um die of the tests (tests/cases/die/channel20.geom), with their committed meshes, and no held-out geometry.

Each tolerance bounds the estimated remainder of the ring sum, relative to every pair's two-terminal resistance (doc/method.rst, Die walls). The table gives the ring count and the error of each pair against its mesh. fig5_nodie has no die.

.. list-table::
   :header-rows: 1

   * - Geometry
     - Rings at 1e-3
     - Error at 1e-3 (%)
     - Rings at 3e-3
     - Error at 3e-3 (%)
   * - cell_pair_wall
     - 5
     - +0.87
     - 5
     - +0.87
   * - corner_2um
     - 5
     - +0.55
     - 5
     - +0.55
   * - fig5_d0
     - 5
     - +0.99
     - 5
     - +0.99
   * - fig5_d5
     - 5
     - +0.91
     - 5
     - +0.91
   * - fig5_d10
     - 5
     - +0.90
     - 5
     - +0.90
   * - fig5_d20
     - 5
     - +0.86
     - 5
     - +0.86
   * - fig5_d40
     - 5
     - +0.86
     - 5
     - +0.86
   * - fig5_d80
     - 5
     - +0.85
     - 5
     - +0.85
   * - fig5_nodie
     - 0
     - +0.84
     - 0
     - +0.84
   * - pair_unequal_gap3_wall2
     - 5
     - +0.83
     - 5
     - +0.83
   * - squares10_corner
     - 6
     - +0.75
     - 6
     - +0.75
   * - squares10_d40_wall15
     - 5
     - +0.65
     - 5
     - +0.65
   * - strips_d40_wall0
     - 5
     - +1.00
     - 5
     - +1.00
   * - channel20 (tests)
     - 20
     - +0.65
     - 16
     - +0.55

The whole set took 28.8 s at 1e-3 and 25.3 s at 3e-3, with the worst pair at +1.00 % for both. Only the 20 um die tells them apart, with 20 rings and +0.65 % against 16 rings and +0.55 %, and its sum at 100 rings is 0.05 % above the value at 1e-3. The tolerance 1e-3, which ends nearer the 100-ring sum for 2.3 s more on this set, is frozen in tcl/ubiety/parameters.tcl with the limit of 100 rings.

An earlier run on commit 19205d9 stopped the rings when the last one changed no pair by more than the tolerance. At 1e-3 it gave 2 to 6 rings and a worst pair of +0.91 %, and at 1e-4 up to 22 rings in five times the time. A fresh review showed that rule leaving 0.24 % out on the 20 um die and 2.7 % on a longer one (design review, finding 57), so it was replaced by the remainder.
