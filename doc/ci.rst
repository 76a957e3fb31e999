Continuous integration
======================

.ci/run is the whole of CI. It sets HOME to a fresh folder when HOME is empty and runs ``make test``, the README's test command, which

1. runs scripts/setup: installs with apt-get whatever of g++, cmake, make, libeigen3-dev, tcl-dev, swig and tcllib is missing, and fails with a message when ngspice 45, signoff or tclsh is not on PATH;
2. builds the kernel with CMake (Release, no -march=native);
3. runs scripts/test: the tcltest suite (tests/all.tcl, each test file in its own tclsh, ending with "N passed, N failed"), then ``signoff run signoff/substrate.toml``, then prints signoff/pending and checks that no row of it names an accuracy gate (scripts/pending_check.tcl).

CI fails when a test fails, when signoff fails or when the pending list names an accuracy gate. A test listed as a miss (a knownMiss constraint in the test file, and a row ubiety:tests:NAME in signoff/pending) is run, printed as a listed miss and does not fail CI. Any other skipped test, a test file that crashes, or a file that prints no counts fails it.

Sign-off
--------

signoff runs the two command benches (proof/bench.tcl uniform15 and epi7_p0p05, each with UBIETY_WORKERS=1 so that the benches run side by side one ngspice each), judges the rows of signoff/substrate.toml and its locked limits, and plants the three faults of tests/faults in copies of the project. Each copy builds the kernel with ``make kernel`` before its benches run. Only SIGNOFF PASS is signed off; while signoff/pending holds rows, the verdict is SIGNOFF OPEN at best.

Time
----

@TIME@
