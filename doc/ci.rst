Continuous integration
======================

.ci/run is the whole of CI. It sets HOME to a fresh folder when HOME is empty and runs ``make test``, the README's test command, which

1. runs scripts/setup: installs with apt-get whatever of g++, cmake, make, libeigen3-dev, libopenblas-dev, liblapacke-dev, tcl-dev, swig, tcllib and time is missing, and fails with a message when ngspice 45, signoff or tclsh is not on PATH;
2. builds the kernel with CMake (Release, no -march=native);
3. runs scripts/test: the tcltest suite (tests/all.tcl, each test file in its own tclsh, ending with "N passed, N failed"), then ``signoff run signoff/substrate.toml``, then prints signoff/pending and checks that no row of it names an accuracy gate (scripts/pending_check.tcl).

CI fails when a test fails, when signoff fails or when the pending list names an accuracy gate. A test listed as a miss (a knownMiss constraint in the test file, and a row ubiety:tests:NAME in signoff/pending) is skipped in its file's run and then run alone; it is printed with its result and does not fail CI while it still fails, and fails CI once it passes, so that it comes off the list. Any other skipped test, a test file that crashes, a file that prints no counts, or a folder with no test file fails it (tests/runner.test).

Sign-off
--------

signoff runs the eight command benches (proof/bench.tcl uniform15, epi7_p0p05, epi7_p0p05_backside, epi20_7um_open, epi20_7um_t10, epi20_7um_t300 and epi22_bulk3p5, each with UBIETY_WORKERS=1 so that the benches run side by side one ngspice each, and bin/band_residual.tcl, the bench reduce of the row band_residual), judges the rows of signoff/substrate.toml and its locked limits, and plants the four faults of tests/faults in copies of the project. Each copy builds the kernel with ``make kernel`` before its bench runs. signoff also runs every spec row again in a clean copy of the project (faults/clean-spec in its logs), which takes about as long as the spec step itself. Only SIGNOFF PASS is signed off. The rows of signoff/pending under the project's own keys (ubiety:...) are not checks of signoff, so signoff can pass while they stand; no release is cut while the list holds a row.

Time
----

A clean clone of commit 74b79c8, run on 2026-12-24 as ``HOME=<empty folder> taskset -c 2,3 bash .ci/run`` (two cores, every package already installed, so scripts/setup installed nothing), took 5,612 s and ended with SIGNOFF PASS and exit status 0. For its first 16 minutes the machine was shared with a CI run of bfc4a9f on two other cores, and for about two minutes with timing runs on two more.

.. list-table::
   :header-rows: 1

   * - Step
     - Seconds
   * - scripts/setup, kernel build and tcltest suite (486 passed, 0 failed, two listed misses)
     - 298
   * - signoff spec: the seven proof benches two at a time, each rebuilding the decks of the held-out geometries of its families, solving their CI samples and the three decks of its hardest tuning geometry, and extracting every held-out geometry, and the bench reduce
     - 2,830
   * - signoff faults: the four fault copies, each building the kernel and running one bench, and the clean copy that runs every spec row again
     - 2,484

The spec step took 2,830 s here against 2,239 and 2,374 s for the runs of dc094fe and 62dc393 before the exact network went through LAPACK. The proof benches run two at a time on the two cores, and in each the exact path's OpenBLAS now takes two threads beside the kernel's two OpenMP threads. Two extractions of the held-out strips_d40 of epi20_7um_t10 side by side on two cores took 42.9 s of wall time, and 35.5 s with OPENBLAS_NUM_THREADS=1 (runs of 2026-12-24 on 74b79c8). The benches do not set it yet (signoff/pending, ubiety:ci:blas-threads). The CI run of bfc4a9f, the head of the Schur inversion before write_substrate_spice and the scaling benchmark, took 5,750 s on a machine shared with two helpers' benchmarks and with the run above: 229 s for setup, build and tests (444 passed), 2,786 s for spec and 2,735 s for faults, with SIGNOFF PASS and the fault schur_overlap caught.

The architecture budgets 60 minutes for the whole of CI and 30 minutes for the proof sample. No run here has been within 60 minutes, and the runs here share the machine. The CI of commit 39afb9b passed in 2,795 s on the landing machine, and that of commit cf570fc in 3,010 s. The full sets (``make proof``, all tuning and held-out geometries, ``tclsh proof/tune.tcl`` and ``tclsh proof/thickness.tcl``) and ``make bench`` are not part of CI.
