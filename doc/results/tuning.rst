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
