# ubiety-substrate

ubiety-substrate extracts a resistor network of the silicon substrate under a block of sky130_fd_sc_hd cells, so that the coupling from a switching cell to a quiet one can be simulated in ngspice. The extractor is the boundary element method of the paper Extraction of Circuit Models for Substrate Cross-talk (Smedes, van der Meijs and van Genderen). It is a Tcl package (`package require ubiety`) with its numeric kernel in a small C++ extension built with Eigen and wrapped by SWIG. An independent finite-difference mesh, solved in ngspice 45, checks the extractor on every proof geometry.

This release extracts contacts on the top surface, as the exact network of up to 16,000 elements or as a banded network, of a stack with an open bottom, an insulating bottom or a backside contact, on the stacks of stacks/: uniform15, epi7_p0p05 (open and with a 300 um backside) the epi20_7um stacks of the paper's Figure 4 (7 um of 20 ohm cm on three bulks, open and as 10 um and 300 um insulating chips) and epi22_bulk3p5, the paper's Figure 5 chip, and two open 5 um epilayers for the band study of the paper's Table 1 (epi20_5um_b3p5_open and epi15_5um_b0p05_open). A geometry may carry a die line, whose walls are taken into account by images. A full or banded network is written as a SPICE subcircuit of resistors with the contacts as its ports (write_substrate_spice), and a written subcircuit can be measured pair by pair in ngspice (measure_substrate_spice). The parts not built yet are listed in signoff/pending.

## Commands

The three commands install what they need on a fresh Debian machine (apt-get, as root or through sudo) and build the kernel first.

    make run     # extracts the default geometry on uniform15, prints its pair table and writes its subcircuit
    make test    # unit tests, signoff run signoff/substrate.toml and the pending list
    make bench   # the scaling benchmark of the banded path (doc/results/bench.rst)

`make run` extracts tests/cases/proof/heldout/uniform15/cell_three.geom on stacks/uniform15.stack and writes its subcircuit to build/cell_three/substrate_uniform15.spice, whose path its output gives. Either command below writes the subcircuit of its network as well when given `-spice FILE`. Any stack and geometry can be extracted with

    tclsh bin/extract.tcl -stack stacks/epi7_p0p05_open.stack -geometry tests/cases/proof/heldout/epi7_p0p05_open/strips_d30.geom

A banded network, by the approximate Schur inversion with a band of B contacts along the scanline, comes from

    tclsh bin/reduce.tcl -stack stacks/epi7_p0p05_open.stack -geometry tests/cases/schur/two_rows.geom -band 5

Any geometry can be compared with its mesh with

    tclsh proof/prove.tcl -stack stacks/epi7_p0p05_open.stack -geometry tests/cases/proof/heldout/epi7_p0p05_open/strips_d30.geom

`make proof` solves the meshes of every tuning and held-out geometry and rewrites proof/results.

## Tools

The project needs these tools on PATH, which `make test` checks before it runs:

| Tool | Use |
|---|---|
| ngspice 45 | the proof meshes and the readback of a written subcircuit |
| signoff | the project's sign-off (`signoff run signoff/substrate.toml`) |
| tclsh 8.6 with tcllib, g++, cmake, make, swig, Eigen 3.4, OpenBLAS with LAPACKE, tcl-dev | the package and its kernel (installed by scripts/setup) |
| GNU time (/usr/bin/time), taskset, ImageMagick convert, and the sky130A kit under $PDK_ROOT | `make bench` (time is installed by scripts/setup) |

Only a run of signoff whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in signoff/pending, and no release is cut while the list holds a row.

## Documents

The reference manual is in doc/ (reStructuredText), starting at doc/index.rst.
