Continuous integration
======================

.ci/run is the whole of CI. It sets HOME to a fresh folder when HOME is empty and runs ``make test``, the README's test command, which

1. runs scripts/setup: installs with apt-get whatever of g++, cmake, make, libeigen3-dev, tcl-dev, swig and tcllib is missing, and fails with a message when ngspice 45, signoff or tclsh is not on PATH;
2. builds the kernel with CMake (Release, no -march=native);
3. runs scripts/test: the tcltest suite (tests/all.tcl, each test file in its own tclsh, ending with "N passed, N failed"), then ``signoff run signoff/substrate.toml``, then prints signoff/pending and checks that no row of it names an accuracy gate (scripts/pending_check.tcl).

CI fails when a test fails, when signoff fails or when the pending list names an accuracy gate. A test listed as a miss (a knownMiss constraint in the test file, and a row ubiety:tests:NAME in signoff/pending) is skipped in its file's run and then run alone; it is printed with its result and does not fail CI while it still fails, and fails CI once it passes, so that it comes off the list. Any other skipped test, a test file that crashes, a file that prints no counts, or a folder with no test file fails it (tests/runner.test).

Sign-off
--------

signoff runs the seven command benches (proof/bench.tcl uniform15, epi7_p0p05, epi7_p0p05_backside, epi20_7um_open, epi20_7um_t10, epi20_7um_t300 and epi22_bulk3p5, each with UBIETY_WORKERS=1 so that the benches run side by side one ngspice each), judges the rows of signoff/substrate.toml and its locked limits, and plants the three faults of tests/faults in copies of the project. Each copy builds the kernel with ``make kernel`` before its benches run. Only SIGNOFF PASS is signed off. The rows of signoff/pending under the project's own keys (ubiety:...) are not checks of signoff, so signoff can pass while they stand; no release is cut while the list holds a row.

Time
----

A clean clone of commit 56092ef, run on 2026-12-23 as ``HOME=<empty folder> taskset -c 0,1 bash .ci/run`` (two cores, every package already installed, so scripts/setup installed nothing), took 1,664 s and ended with SIGNOFF PASS and exit status 0:

.. list-table::
   :header-rows: 1

   * - Step
     - Seconds
   * - scripts/setup, kernel build and tcltest suite (302 passed, 0 failed, six listed misses): the rest of the 1,664 s
     - 68
   * - signoff spec: the seven benches side by side with an empty mesh cache, each rebuilding the decks of the held-out geometries of its families and solving their CI samples and the three decks of its hardest tuning geometry
     - 1,302
   * - signoff faults: three copies, each building the kernel and running one bench with the mesh cache of the run
     - 294

The architecture budgets 60 minutes for the whole of CI and 30 minutes for the proof sample; this release uses about 28 minutes of it. Most of the time of a bench is Tcl building the decks of the held-out geometries for their hash check. The full sets (``make proof``, all tuning and held-out geometries, ``tclsh proof/tune.tcl`` and ``tclsh proof/thickness.tcl``) are not part of CI.
