Continuous integration
======================

.ci/run is the whole of CI. It sets HOME to a fresh folder when HOME is empty and runs ``make test``, the README's test command, which

1. runs scripts/setup: installs with apt-get whatever of g++, cmake, make, libeigen3-dev, libopenblas-dev, liblapacke-dev, tcl-dev, swig and tcllib is missing, and fails with a message when ngspice 45, signoff or tclsh is not on PATH;
2. builds the kernel with CMake (Release, no -march=native);
3. runs scripts/test: the tcltest suite (tests/all.tcl, each test file in its own tclsh, ending with "N passed, N failed"), then ``signoff run signoff/substrate.toml``, then prints signoff/pending and checks that no row of it names an accuracy gate (scripts/pending_check.tcl).

CI fails when a test fails, when signoff fails or when the pending list names an accuracy gate. A test listed as a miss (a knownMiss constraint in the test file, and a row ubiety:tests:NAME in signoff/pending) is skipped in its file's run and then run alone; it is printed with its result and does not fail CI while it still fails, and fails CI once it passes, so that it comes off the list. Any other skipped test, a test file that crashes, a file that prints no counts, or a folder with no test file fails it (tests/runner.test).

Sign-off
--------

signoff runs the seven command benches (proof/bench.tcl uniform15, epi7_p0p05, epi7_p0p05_backside, epi20_7um_open, epi20_7um_t10, epi20_7um_t300 and epi22_bulk3p5, each with UBIETY_WORKERS=1 so that the benches run side by side one ngspice each), judges the rows of signoff/substrate.toml and its locked limits, and plants the three faults of tests/faults in copies of the project. Each copy builds the kernel with ``make kernel`` before its bench runs. signoff also runs every spec row again in a clean copy of the project (faults/clean-spec in its logs), which takes about as long as the spec step itself. Only SIGNOFF PASS is signed off. The rows of signoff/pending under the project's own keys (ubiety:...) are not checks of signoff, so signoff can pass while they stand; no release is cut while the list holds a row.

Time
----

A clean clone of commit dc094fe, run on 2026-12-23 as ``HOME=<empty folder> taskset -c 0,1 bash .ci/run`` (two cores, every package already installed, so scripts/setup installed nothing), took 4,896 s and ended with SIGNOFF PASS and exit status 0. The machine was shared: an extraction of every proof geometry on six other cores ran through the first 15 minutes, and a second CI run on two other cores through the last 27.

.. list-table::
   :header-rows: 1

   * - Step
     - Seconds
   * - scripts/setup, kernel build and tcltest suite (377 passed, 0 failed, two listed misses)
     - 197
   * - signoff spec: the seven benches two at a time, each rebuilding the decks of the held-out geometries of its families, solving their CI samples and the three decks of its hardest tuning geometry, and extracting every held-out geometry
     - 2,239
   * - signoff faults: the three fault copies, each building the kernel and running one bench, and the clean copy that runs every spec row again
     - 2,460

The slowest bench is epi20_7um_t10, 23 minutes in the spec step, of which 642 s is the extraction of its held-out geometries. Its pairs 40 to 120 um apart carry the frames of the insulating bottom, up to 8,580 elements, whose bottom block is eliminated by an LU factor (signoff/pending, ubiety:proof:extraction_time). The architecture budgets 60 minutes for the whole of CI and 30 minutes for the proof sample, and this run took 82 minutes on a shared machine. A second clean clone, of commit 62dc393, run the same way on two other cores and sharing the machine with the first run for its first 27 minutes, took 4,796 s: 202 s for setup, build and tests (377 passed), 2,374 s for spec and 2,220 s for faults, and ended with SIGNOFF PASS. The CI of the previous landing, commit 39afb9b, passed in 2,795 s on the landing machine, and that of commit cf570fc, which differs from 62dc393 in the kernel's sum of far images and in documents, in 3,010 s, within the bound of 60 minutes. The full sets (``make proof``, all tuning and held-out geometries, ``tclsh proof/tune.tcl`` and ``tclsh proof/thickness.tcl``) are not part of CI.
