Design review
=============

The table keeps the findings of the design review of the architecture, made before any design work, and the cases of the second review of the plan. Each row gives the failing case, its severity, the fix (or the reason for none) and the test or run that covers it. A row whose part is not built yet names the part that will cover it, and that part stands in signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - high
     - Halving every step of a 13,500-node proof mesh gives about 108,000 nodes and hours of CI at a solve time that grows as the square of the nodes.
     - Only steps finer than the median are halved (about twice the nodes), the change is scaled by Richardson's rule, and one more solve doubles the extent. The full halving runs in the tuning run only.
     - Rows proof_uniform15_mesh and proof_epi7_p0p05_mesh (figure mesh_refinement_pct of the benches proof_uniform15 and proof_epi7_p0p05), measured on the hardest tuning geometry of each family as the committed tuning run names it (proof/results/tuning_estimates.txt, tests proof-hardest-1 to proof-hardest-3). On the box mesh the halving of the boxes at or under the median gives about five times the nodes, not two. proof/results/tuning_report.txt gives every tuning geometry's estimate, all at 1 % or less. The estimate does not see the whole grading error (doc/proof.rst), which stands in signoff/pending as ubiety:tests:proof-closed-2.
   * - 2
     - high
     - Four 1 um contacts 28 um apart need about 29,000 nodes, and the proof sample, faults and coupling together overrun 60 minutes on 2 cores.
     - Base mesh cap of 25,000 nodes, mirror symmetry, the proof's own mesh cache copied into each fault copy, and a CI sample sized by the budget. Bounds never shrink, only the sample.
     - The mesh is locally refined (finding 13), so a geometry's node count grows with the length of its contact edges and not with the product of its grid lines. The base mesh of a tuning geometry or of the CI sample keeps within 25,000 nodes and that of a held-out geometry outside the sample within 60,000, and a geometry that the coarsest edge division does not fit is refused with its count (tests/proof.test, proof-budget-1 to proof-budget-3). CI time measured on 2 cores, doc/ci.rst.
   * - 3
     - medium
     - At K = -0.9934 the image weights are still 0.27 at n = 300, so a series cut by count misstates the resistance to the reference, and 770 images an entry overrun the extraction budget.
     - Images are summed while their depth is under ten times the largest lateral distance, and the rest of the series is added in closed form with a rho squared correction.
     - tests/kernel.test, the two-layer sum against a numerical Hankel integral at K = -0.9934.
   * - 4
     - medium
     - Bottom panels scaled by the 7 um epi on a 300 um backside chip give about 12,400 bottom elements and several GB of dense matrices.
     - Bottom panels sized from the chip thickness (largest T/4), bottom extent 3T or the die.
     - tests/kernel.test, kernel-10.9 (T/4 and a span just past it), kernel-10.16 (the 300 um backside chip within its budget of 2,500 elements); bench proof_epi7_p0p05_backside; proof/results/extraction_report.txt (elements, seconds and peak memory of every proof geometry); scripts/tune_bottom.tcl (the effect of a reach of 6T against 3T).
   * - 5
     - high
     - Forming the exact inverse for 1,000 inverters needs 5 to 20 GB and N cubed time, and reduce_substrate had no P to band.
     - Step 3 writes elements, P, H and F; the exact inverse is formed only for the full network up to 6,000 elements; the scaling bench uses the banded path.
     - not built yet: approximate Schur inversion and make bench (ubiety:release2:schur, ubiety:release2:bench_scaling).
   * - 6
     - medium
     - On 0.8 um contacts the mm-thickness fault moves pair resistances by under 3 % and the sign fault by under 5 %, so a cell-scale CI sample lets both pass.
     - Each fault names a paper-scale held-out geometry that is always in the CI sample.
     - Faults reflection_sign and thickness_mm of signoff/substrate.toml on heldout/epi7_p0p05_open/strips_d30; margins in doc/results/proof.rst.
   * - 7
     - medium
     - With the band counted in panels, R_1s of the paper's five-contact structure falls to 0.39 to 0.44 of exact, against the near-constant R_1s of Table 1.
     - The band counts contacts, as the Schur window of the paper does.
     - not built yet: band study on the five-contact structure (ubiety:release2:schur_study).
   * - 8
     - medium
     - The largest panel was given in top-layer thicknesses, which uniform15 does not have.
     - The largest panel is a fraction of the least of the contact side, the distance to the nearest contact and the top-layer thickness where it is finite.
     - Row proof_uniform15; kernel tests of the panel division.
   * - 9
     - high
     - Below 40 mV or 40 ps the tolerance is the 2 mV or 2 ps floor, so a reduced network with no couplings still passes on a weak glitch.
     - A control deck with VNB and VPB tied to the rails gives each victim's coupling signal, victims under twice the floor are reported as such, and a planted reduction fault must fail a resolved row.
     - not built yet: run_coupling and the reduction fault (ubiety:release3:run_coupling, ubiety:release3:fault_schur_overlap).
   * - 10
     - high
     - With an insulating bottom the mesh has no reference node, and resistance to the reference on a laterally infinite 10 um chip grows without limit.
     - The reference follows the bottom mode: infinity (open), the backside (backside), none (insulating, contact pairs only, leakage to the virtual reference reported as a model error).
     - tests/proof_bottom.test (pair keys, the single contact refused on an insulating chip); benches proof_epi7_p0p05_backside, proof_epi20_7um_t10 and proof_epi20_7um_t300, which print reference_leak_pct.
   * - 11
     - high
     - A 2 um contact in a die corner on epi22_bulk3p5 comes out 11 % low with images in two walls only.
     - The corner image is added whenever two walls are used, and a corner geometry joins the held-out set. The die walls were then built with every wall and every corner (finding 36), which holds the corner image.
     - tests/kernel.test, kernel-11.3 (a corner source against the exact quarter space) and kernel-11.5 (a corner contact against the square plate); held-out corner2_pair and squares3_corner of proof_epi22_bulk3p5, and the tuning geometry corner_2um. In the scratch run of finding 36 the nearest walls without the corner image put corner_2um at -9.0 % against the mesh.
   * - 12
     - medium
     - A fault that drops the reference row and column leaves no reference resistance or reads past the matrix, so the proof fails on a missing figure or a crash, which is no catch.
     - The fault sets the reference conductances to zero and keeps the shape. Pair resistances are computed on the connected part of the network, so an unreachable reference gives inf and never a crash. The bench judges pairs finite on both sides by worst_pair_error_pct and counts the others in unreachable_pairs, a row of its own with bound 0.
     - Fault reference_dropped of signoff/substrate.toml on heldout/uniform15/squares10_d30; rows proof_uniform15_unreachable and proof_epi7_p0p05_unreachable.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - A backside written as an internal node floats in every deck, so a grounded die attach cannot be simulated and full and reduced networks float alike.
     - The backside becomes a port of the subcircuit whenever the stack has one, and run_coupling states and records whether it is grounded or floating. Only the potential at infinity stays internal.
     - not built yet: ubiety:release2:backside_port and ubiety:release3:run_coupling. The backside contact itself is built (tests/kernel.test, kernel-10.15 and kernel-10.21).
   * - 2
     - A wrong unit or transform in extract_contacts, or two ports swapped by the writer, moves every resistance of the block while every row still passes, because the proof reads hand-written geometries.
     - One test meshes a hand-written geometry of a few placed contacts (a flipped row among them) and compares its named-port pair resistances with the written subcircuit of the same contacts from extract_contacts, solved in ngspice.
     - not built yet: ubiety:release2:extract_contacts.
   * - 3
     - A fixed CI sample lets a held-out geometry outside it miss 5 % while the locked row passes.
     - Every held-out mesh result is committed with its deck hash, node count and generator. CI regenerates every held-out deck and fails on a hash mismatch, re-solves the sample and fails if it differs from the committed result, and judges the extractor on every held-out geometry.
     - Benches proof_uniform15 and proof_epi7_p0p05 (proof/bench.tcl); results in proof/results.
   * - 4
     - A non-inverting and an inverting aggressor driven by the same input edge push VNB in opposite directions, so the glitch can read half the worst case and only one sign of delay shift is run.
     - The aggressors are defined by output edge. Both outputs rise together and then fall together, both senses are run, and the worst is reported with its sense.
     - not built yet: ubiety:release3:run_coupling.
   * - 5
     - Bottom panels of a finite chip belong to no contact window, so the banded inverse has no terms between them and the contacts and the reduced network sees a semi-infinite chip.
     - The bottom panels are eliminated from P and H first, which leaves a contacts-only potential matrix for each bottom mode, and the band is applied to that. A test compares reduced with full pair resistances on an insulating stack.
     - not built yet: ubiety:release2:schur.

Findings of the second round
----------------------------

The second round took the revision that replaced the proof's tensor grid, raised the exact path to 16,000 elements, added the band_residual self-check, the layout-to-subcircuit proof and the n-well model.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 13
     - high
     - A tree of cubes with faces on the 7 um interface of epi7_p0p05 needs cubes of at most 7 um in the epi, about 20,000 of them at 500 um and 326,000 at 2,000 um, before any refinement, and a tree halved from one root box needs 5 nm boxes to put faces on contact edges 15 nm apart.
     - A coarse tensor base grid holds only the key planes (top, interfaces, contact edges), and each base cell is refined by halving each axis on its own, so boxes are flat in thin layers. The conductance across an interface is A / (d1 / sigma1 + d2 / sigma2).
     - The box mesh of proof/mesh.tcl and proof/network.tcl. tests/proof.test: proof-slab-1 (rho L / A with hanging faces), proof-column-1 and proof-column-2 (the series sum across an interface, and a box across one refused), proof-balance-1 and proof-balance-2 (the 2:1 balance), proof-extent-1 (the paper-scale epi7_p0p05 geometry within 25,000 nodes, and less than half again as many at twice the extent). Node counts of every tuning and held-out geometry in doc/results/proof.rst; rows proof_uniform15_mesh and proof_epi7_p0p05_mesh.
   * - 14
     - high
     - On a finite chip Ye = P^-1 H, so the inverse of the banded Ye differs from P on the band even at b = N; insulating bottom elements fall in no contact window, and the backside's centre puts it mid-scanline, banded with its neighbours only.
     - Bottom elements are never banded: the bottom block is eliminated exactly (insulating) or kept whole as the backside contact; the band applies to the top elements, and band_residual is taken on the approximate inverse before H.
     - The banded path of the kernel (Substrate::reduce), doc/method.rst, Approximate Schur inversion. tests/band.test: band-3.1 (b = N against the exact network within 1e-10 on an open, an insulating and a backside stack), band-3.2 (b = 1), band-3.3 (a band between 1 and N on the backside stack, residual under 1e-12), band-1.3 (the residual with rows in every window). The row band_residual of signoff/substrate.toml, with the fault schur_overlap.
   * - 15
     - medium
     - Eigen 3.4's LLT is not threaded (85 s at 12,000 elements on 2 cores), so the placement cannot extract in 10 s, and the proof's check meshes were budgeted at 40 s a terminal while the refined check mesh of the hardest tuning geometry is about four times the base.
     - Factor and solve through LAPACK of threaded OpenBLAS, P filled with OpenMP; 10 s is a benchmark goal on 8 cores and CI budgets 2 minutes a stack on 2 cores; check meshes are counted at their real size.
     - The check meshes are solved at their real size in CI (about 80,000 nodes for pair_unequal_gap3), with the measured time in doc/ci.rst. The exact network goes through LAPACK: tests/band.test, band-2.1 and band-2.2 (against Eigen's LLT within 1e-12), and tests/kernel.test, kernel-6.10 and kernel-6.12 (16,000 planned, 16,001 refused with the count). tclsh scripts/time_exact.tcl on commit 96e365e: 12,000 elements in 17.7 s on 2 cores against 73 s with Eigen's LLT, 16,000 in 40.6 s on 2 cores and 18.2 s on 8 (doc/method.rst, Matrices). The benchmark of the placement on 2 and 8 cores is not built yet: ubiety:release2:bench_scaling.
   * - 16
     - medium
     - In a two-row geometry whose rows share VPWR, dropping the row's mirror moves the worst pair by only about 6 %, so a wrong flip can pass the 5 % row; proof_placed checks only its own few contacts, so a port order that breaks past nine instances is never seen.
     - The proof geometry is chosen so that a wrong flip moves some pair by at least three times the tolerance, and the sensitivity is reported; the placement's own subcircuit is measured port to port in ngspice against the matrix it was written from.
     - not built yet: ubiety:release2:proof_placed and ubiety:release2:extract_contacts. The placed-contact held-out geometries of the proof (placed_four, placed_five, placed_six) show that the mesh proves such geometries.
   * - 17
     - medium
     - Rows that share VPWR overlap their wells into one well about 2.8 um wide, so per-row strips miss the bounce across the rail, and Magic's nwell resist in milliohms copied as ohms is 1,000 times too large.
     - The well is the union of the n-well shapes, solved as a two-dimensional sheet and reduced to its VPB and n-tap contacts; the technology value is converted from milliohms with a test, and one strip is checked against a hand calculation.
     - not built yet: ubiety:release2:nwell_network.

Review of the box mesh
----------------------

The revision that replaced the proof's tensor grid by the box mesh had one design review of its own, by a reviewer with no part in it who had the requirements, the plan and a list of what changed. It worked by reading and by small runs of the proof's code in a scratch copy (decks up to 60,000 nodes, so no median deck of a tuning geometry and no placed geometry was solved), and it did not run signoff or CI.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 18
     - high
     - The committed mesh results were those of the tensor grid, so the bench would stop at the hash of the first held-out geometry's deck, and the placed geometries had no result.
     - Every tuning and held-out geometry was solved again with the box mesh and committed.
     - tests/proof.test, proof-results-1; the bench's hash check of the deck of every held-out geometry.
   * - 19
     - high
     - On square10 the estimate falls as the error grows with the edge division: 0.92 % against -0.50 % at division 56, 0.35 % against -0.75 % at 80, 0.19 % against -1.12 % at 160 and 0.34 % against -1.35 % at 320 (the last two from the review's runs). The halving of boxes under the median sees the edge error but only part of the grading error.
     - Not fixed in the estimate, whose definition is the specification's. The recipe's divisions stop at 56, where the estimate of square10 still exceeds its error against the closed form.
     - tests/proof.test, proof-closed-1 (at the recipe) and the listed miss proof-closed-2 (division 80), which stands in signoff/pending.
   * - 20
     - high
     - The placed geometries keep within 60,000 nodes only at edge divisions of 14 to 40, coarser than any tuning geometry, so their mesh error is larger than the mesh rows show and no row measures it.
     - Not fixed: no finer division fits the budget of 60,000 nodes. The error of pair_unequal_gap3 at those divisions is measured and listed.
     - signoff/pending, ubiety:proof:placed-mesh-division, with the estimates of pair_unequal_gap3 at divisions 14 to 40.
   * - 21
     - medium
     - The budget counts one mesh of a mirror-reduced geometry, whose deck holds two, and a geometry that loses its mirror plane by 5 nm must fit whole, so it takes a coarser division and moves by about 1.4 % (the review's runs on strips_d30 of epi7_p0p05).
     - The budget is per mesh (doc/proof.rst), and the tuning estimates record the nodes of one mesh. A geometry with no mirror plane keeps the coarser division.
     - tests/proof.test, proof-budget-1 to proof-budget-3.
   * - 22
     - medium
     - A geometry smaller than a tenth of the deepest interface was refused, because the mesh ended above the interface (a tap alone on epi7_p0p05, a 2 um square on a 22 um epi).
     - The mesh reaches at least twice the depth of the deepest interface, in every direction.
     - tests/proof.test, proof-depth-1.
   * - 23
     - medium
     - On a stack whose thin top layer conducts far better than the layer under it, the current spreads far beyond ten half-diagonals, so the mesh is cut too close and the doubled extent understates the error (the review's runs, a 0.3 um layer of 0.01 ohm cm on 15 ohm cm under pair_unequal_gap3: +11.7 % from doubling the extent, still rising at 400 times); the interface steps then cover the whole plane.
     - Not fixed: no stack of the specification has such a layer. The extent would have to grow with the spreading length of the top layers.
     - None yet.
   * - 24
     - medium
     - The hardest tuning geometry was taken from a file that recorded neither the recipe nor the decks, so after a change of the mesh the old choice would stand unseen.
     - Each line of the tuning estimates carries the SHA-256 of its base deck, and the bench fails when the rebuilt deck differs.
     - tests/proof.test, proof-estimates-1 to proof-estimates-6; the bench.
   * - 25
     - low
     - The bench rebuilds the deck of every held-out geometry, trying divisions from the finest down, which takes minutes of Tcl a bench.
     - Not changed; the time is measured in CI.
     - doc/ci.rst.
   * - 26
     - low
     - The proof's reader accepted contacts that touch, which the extractor refuses, and whose mesh resistance does not converge.
     - Touching contacts, along an edge or at a corner, are refused with the line of the second contact.
     - tests/proof.test, proof-read-11 and proof-read-12.

Review of the finite chips
--------------------------

The revision that added finite chips (the surface-to-bottom and bottom series, H, the insulating elimination, the backside, and the finite chips and die walls of the mesh) had one design review of its own, by a reviewer with no part in it who had the requirements, the plan, the paper and a list of what changed. It worked by reading and by runs of the built kernel and of the proof's code in a scratch folder, two ngspice runs at a time, and it did not run signoff or CI. "Exact" below is the same geometry on an open stack whose last layer is 1e9 ohm cm, which holds an insulating bottom in its images.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 27
     - high
     - Past the bottom's reach of 3T the semispace carries on below an insulating chip, so current leaks there. On the 10 um chip the strips_d30 pair is -6.2 % against the mesh with a 20 ohm cm bulk, -5.0 % with 5, -2.8 % with 100 and -2.5 % with 1 ohm cm, and a uniform chip is -7.3 % against exact. The error falls only about as 1/(reach + 1.5T), and the T/4 panels are not its cause.
     - The tensor grid still reaches 3T with panels of at most T/4 (finding 4). Past it, frames of panels that grow with their distance from the contacts carry the bottom out to span_reach (8) times the diagonal of the contacts' box, so the element count grows with the logarithm of the reach. Each pair's leak, the change of its resistance when the bottom ends at half its reach, is reported, and a pair that leaks more than 1 % is refused. The uniform 5 um chip is now -0.60 % against exact with a pair leak of 0.05 % (probe of 2026-12-23).
     - tests/kernel.test, kernel-10.19 (a uniform 5 um chip against exact, within 2 %); tests/bottom.test (frames, the pair leak against a rebuild of both networks in Tcl, the limit just under and just over); doc/results/thickness.rst.
   * - 28
     - high
     - Three-layer stacks of incommensurate thicknesses do not extract, open or finite: the image weights oscillate under several roots of the same size and never settle into one ratio, so the tail is not summed ({2 5} on {10 20 0.05}, {7 3} on {20 100 10}). kernel-4.6 passes only because its stack has one ratio.
     - Where the weights do not settle into one ratio, the tail is a sum of geometric sequences, one per root of the stack's common denominator (a companion-matrix eigensolve), with amplitudes fitted on the deepest complete terms and each sequence summed term by term to a bound on its remainder. Two count limits refuse with the count: 1,000,000 terms of a sequence and a recurrence over 256 depth steps. Stacks whose roots lie very near the unit circle (a bulk under about 0.0025 ohm cm under {2 5} um) pass the first and are refused.
     - tests/kernel.test, kernel-10.20 (the pair extracts), kernel-10.22 (Green's function against a Hankel transform of the image function at 1, 5 and 20 um, within 1e-5), kernel-10.23 to kernel-10.31 (largest root, finite-chip paths, bounds of the pair, both limits just inside and just past).
   * - 29
     - medium
     - The leak does not measure the model error of an insulating chip: strips_d30 on 0.05 ohm cm leaks 96.8 % with a pair error of -0.03 %, the uniform chip 41.7 % with -7.3 %.
     - The reference manual says that the leak is no bound on the pair error. A figure of the change of every pair between reaches of 3T and 1.5T is not built.
     - doc/method.rst.
   * - 30
     - medium
     - The 6,000-element cap refuses paper-scale geometries on thin chips: strips 60 um apart on the 10 um chip need 6,080 elements and the paper's 7.1 um chip with strips_d30 needs 7,044. strips_d30 on the 10 um chip has 4,970.
     - The cap stays until the exact path of the next release raises it to 16,000. A test holds the 10 um strips under it. The die-wall release raised it to 12,000 for the 1.04 um epi of the paper's Figure 6 (finding 37).
     - tests/kernel.test, kernel-10.18 and kernel-6.12; ubiety:release2:exact_path.
   * - 31
     - medium
     - The 10 s limit on 2 cores has little margin: strips_d30 on the 10 um chip takes 6.6 to 7.5 s to extract, and 5,600 elements took 8.6 to 9.8 s. The kernel factors with Eigen's own unthreaded LLT and LU.
     - The extraction report fails any geometry over 10 s or 4 GB. LAPACK comes with the exact path.
     - proof/extraction.tcl and proof/results/extraction_report.txt; ubiety:release2:exact_path.
   * - 32
     - low
     - The table of a bottom series steps by a 32nd of its shallowest image, twice the last layer's thickness, so a chip bottom just below a layer top costs without bound (25 s and 592 MB for a last layer of 0.0001 um).
     - A finite chip whose last layer is thinner than a thousandth of the chip is refused.
     - tests/kernel.test, kernel-10.17.
   * - 33
     - low
     - The extractor ignored a die line, while the mesh now ends at Neumann die walls, so a die geometry would compare a walled mesh with an unwalled extraction.
     - extract_substrate refused a geometry with a die line until the wall images were built. It now takes the die's images (finding 36).
     - tests/extract.test, extract-3.6 and extract-3.7.
   * - 34
     - low
     - The mesh itself reads low on the insulating slab: strips_d30 on a uniform 10 um chip is -1.15 % against exact, squares7_d35 -0.42 %, on the side where the extractor errs too.
     - Not done: the uniform slab strips are not in the tuning set of the insulating families.
     - None yet.

   * - 35
     - high
     - Found by the tuning run after the review: on the 10 um chip the paper-scale tuning geometry squares10_d40 met the finest division of the open list (56) at 8,214 nodes a mesh, and its mesh estimate was 1.59 % and 1.50 % (1 and 0.05 ohm cm bulks), over the 1 % of the mesh rows. The lateral edge steps carry it.
     - A finite chip's mesh takes its own list of divisions, starting at 112 (doc/proof.rst, Recipe). The open list and its decks are unchanged.
     - The tuning run (proof/results/tuning_report.txt) and the rows proof_epi20_7um_t10_mesh, proof_epi20_7um_t300_mesh and proof_epi7_p0p05_backside_mesh.

Checked and found sound in this review, by runs: a backside uniform 10 um chip against exact within 0.02 % on strips_d30 and squares7_d35, which checks the slopes, the off-diagonal blocks of P and the 1/2 of the bottom rows together; the insulating elimination against F^T P^-1 H F formed from the kernel's own P and H with the bottom nodes then eliminated, to 2.5e-10 on 820 elements; the held-out geometries of epi7_p0p05_backside within 0.5 % of the mesh; the Hermite table to about 2e-8; the floating far node of the insulating mesh (doubling the extent moved a pair by 0.02 %). By reading: the three image series.

Die walls
---------

Findings made while the die walls, epi22_bulk3p5 and the paper's observations were built. The design review of that revision by a reviewer with no part in it follows them.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 36
     - high
     - Images in the nearest wall of each axis with their corner image, as specified, put the Figure 5 strips against the mesh at +6.51 % with the walls touching them (fig5_d0), +5.24 % at 5 um, +4.21 % at 10 um and +1.27 % at 80 um, and the tuning geometry squares10_d40_wall15 at -1.30 %. The set leaves out the image that an observer across the die sees nearest: the image of c2 in the wall behind c1 lies 40 um from c1 while c2 itself is 30 um away.
     - Every source is mirrored in the four walls and the four corners. A scratch build of the kernel compared three sets on every epi22_bulk3p5 geometry, the held-out ones included (run of 2026-12-23): the nearest walls with the corner (above), the nearest walls alone as in the paper (fig5_d0 +2.02 %, corner_2um -9.00 %, squares10_d40_wall15 -2.35 %) and all four walls with the four corners (fig5_d0 +2.31 %, corner_2um +0.96 %, squares10_d40_wall15 +0.17 %, every pair within +2.31 %). The last was chosen. Because held-out results were read for this choice, those ten geometries are not held out for the image set. Seven more held-out geometries were written and solved after it (fig5_d2p5, fig5_d15, fig5_d30, fig5_d60, fig5_left0, squares3_corner, cell_pair_narrow), and two tuning geometries whose walls touch their contacts were added (strips_d40_wall0, squares10_corner). On the four tuning geometries alone the three sets give worst pairs of +3.27 % (strips_d40_wall0), -3.53 % (squares10_corner) and +1.88 % (strips_d40_wall0), so the tuning set makes the same choice.
     - tests/kernel.test, kernel-11.1 to kernel-11.6; proof_epi22_bulk3p5; doc/method.rst, Die walls.
   * - 37
     - medium
     - The paper's Figure 6 strips on a 1.04 um epi need 10,800 elements at the frozen discretisation, over the 6,000-element cap.
     - The cap is 12,000 elements. At the cap P and its factor take about 2.3 GB, and one uniform contact of 12,000 elements took 43 s on 8 cores.
     - tests/kernel.test, kernel-6.10 and kernel-6.12 (12,000 planned and 12,001 refused).
   * - 38
     - medium
     - A geometric series of the image algebra took powers until all of them passed the depth limit, so an image set for a lateral distance of 1e9 um over a 7 um layer ran the process out of memory and was killed.
     - Past the term count of powers the series stops, exact to the shallowest depth the next power can reach, and the set is then refused by its term count.
     - tests/kernel.test, kernel-11.12.
   * - 39
     - medium
     - The surface series of 22 um of 20 ohm cm on 3.5 ohm cm (K = -0.70) underflows before ten lateral distances of a 10 mm die, and the ratio of two denormal weights was taken for the tail, so the set was refused.
     - A surface series whose weights fall under 1e-100 of the largest ends there with no tail, as the bottom series already did.
     - tests/kernel.test, kernel-11.13.
   * - 40
     - low
     - On an open bottom the column under a die has no potential at infinity, and a mesh that ends the column in far resistors does not stand for the extractor's images.
     - The mesh refuses a die line on an open bottom. The extractor takes it, and the kernel tests hold it against the exact half-space and quarter-space solutions of a uniform stack.
     - tests/proof_bottom.test; tests/kernel.test, kernel-11.2, kernel-11.3 and kernel-11.5.
   * - 41
     - low
     - The proof mesh of fig5_d0 is about 0.9 % low against a two-dimensional finite-volume solve of the same cross-section in ngspice at four refinements (4,272.8 to 4,276.0 ohm against 4,234.2), while its own median estimate is 0.12 %. The estimate does not see the whole grading error, as the listed miss proof-closed-2 records.
     - Not fixed. The two-dimensional solve was a scratch check and is not in the project.
     - signoff/pending, ubiety:tests:proof-closed-2.

Review of the die walls
-----------------------

The revision that added the die walls, epi22_bulk3p5 and the 12,000-element cap had a design review by a reviewer with no part in it, who had the requirements, the paper and the issue. It worked by reading and by runs of the built kernel, of scratch kernels with planted mutations and more image rings, and of proof meshes of new geometries, two cores at a time, and it did not run signoff or CI.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 42
     - high
     - The images in the far walls size the image series, to ten times about three die widths. Two 5 um squares 15 um apart on epi7_p0p05 take 0.04 s with no die, 1.1 s in a 225 um die, 9.5 s in a 1.825 mm die, and a 2.025 mm die is refused by the term count, as on the backside chip and a 0.05 ohm cm insulating chip. The pair is 21,411.9 ohm in every run, so the far walls carry nothing. epi20_7um_b1_t10 in a 10 mm die takes 16.1 s against 0.33 s.
     - The image series are sized by the elements' own lateral distance, and a wall image farther from its observer is read from far tables in point form, with the tail of the series summed term by term. The 5 mm die gives the no-die value to 1e-10, and a pair in a 3 mm die over the epi7_p0p05 backside gives it to 1e-6. The held-out die3mm_pair of proof_epi7_p0p05_backside was written and meshed after the change.
     - tests/kernel.test, kernel-11.17; tests/walls.test, walls-2.1 to walls-3.1; proof_epi7_p0p05_backside.
   * - 43
     - high
     - One ring of images fails in dies narrow against the contact separation (epi22_bulk3p5, against the mesh): a 20 um wide die with 10 x 20 um contacts 210 um apart is -16.1 %, a 60 um wide one -3.5 %, the Figure 5 strips across a 100 um wide die 390 um apart -3.6 % and 990 um apart -14.5 %. Square dies pass (+0.6 to +0.8 % in 200 and 600 um dies). More rings along the narrow axis converge slowly: -8.8, -5.4, -3.6 and -1.6 % at 2, 3, 4 and 6 rings on the 20 um die.
     - Rings of wall images are added until the estimated remainder of the ring sum is under 1e-3 for every pair's two-terminal resistance, at least five and at most 100 rings, past which the extraction fails with the count (the stop rule of finding 57, which replaced a first rule on the last ring's change). The tolerance was chosen on the tuning geometries and the 20 um die (scripts/tune_rings.tcl). The 20 um die takes 20 rings and reads +0.65 % against the mesh. Rings that grow faster along the narrow axis were tried first and stopped too early, because the images along the long axis add to the sum in steps (+1.6 % at 24 rings against +0.4 % at 27 on the 20 um die). The held-out narrow20_d120 of proof_epi22_bulk3p5 was written and meshed after the rings were added and compared once under the first rule; narrow20_d150 was written and meshed after finding 57 (doc/proof.rst).
     - tests/extract.test, extract-3.8; tests/walls.test, walls-1.1 to walls-1.6; proof_epi22_bulk3p5.
   * - 44
     - medium
     - Nothing checked the images of the bottom panels: kernels with no images of the bottom panels, with no corner images of them, or with no images in the slopes passed every kernel and extract test and moved the epi22_bulk3p5 pairs by at most 0.001 %, because the bottom of that chip is far.
     - Pairs at a wall and in a corner of a 10 um uniform insulating chip, and in a corner of a 10 um backside chip, against the same pairs mirrored with no die. The three mutated kernels fail them by 1.0 to 6.1 % (runs of 2026-12-23).
     - tests/kernel.test, kernel-11.14 to kernel-11.16.
   * - 45
     - medium
     - Ten held-out geometries read for the choice of the image set (finding 36) stayed in the held-out gate, the CI sample among them, and the held-out 2 um corner contact was one of them. doc/proof.rst said that nothing changed between their meshing and their solving.
     - Nine moved to the tuning set. cell_three_corner left the proof, since at the tuning budget its mesh takes edge division 20. Five new held-out geometries were written and solved after the choice (fig5_ends0, fig5_sides0, corner2_pair with the 2 um corner contact, cell_pair_corner, cell_three_wall), and the CI sample is fig5_d2p5 and cell_pair_narrow. doc/proof.rst says which geometries were read.
     - proof_epi22_bulk3p5 and its mesh row; doc/proof.rst, Geometries.
   * - 46
     - low
     - The bottom of a die stops 3T past the contacts where the die is wider, while the specification has it cover the die. Two 10 um squares 20 um apart in a die 10T past them read -0.94 % against a bottom reaching the walls on a 10 um uniform chip, and -0.61 % on 7 um of 20 on 3 um of 100 ohm cm. epi22_bulk3p5 does not move.
     - Not changed. A bottom over the whole die of a thin chip passes the element cap: a 10 um chip in a 500 um die would need 40,000 panels of T/4. The effect is that of finding 27.
     - doc/method.rst, Die walls.
   * - 47
     - low
     - The list report's die line still named the nearest walls.
     - It names the four walls and the four corners.
     - tests/extract.test, extract-3.6.
   * - 48
     - low
     - doc/method.rst cited section 2.3 of the paper for the wall images, which close section 2.2.
     - Corrected.
     - doc/method.rst.
   * - 49
     - low
     - extract_substrate took a die on an open bottom and reported a reference resistance (5,282.54 ohm on epi7_p0p05 in a 200 um die) that stands for nothing, since the column has no potential at infinity.
     - extract_substrate refuses a die line on an open bottom, as the mesh does. The kernel still takes one for its tests of the half space and the quarter space.
     - tests/extract.test, extract-3.6.
   * - 50
     - high
     - The frames widen the box of every element to about 17 contact diagonals, and the explicit images are taken to 10 times its diagonal, so pairs a few hundred um apart pass NIMAGES and are refused. Two 10 x 10 um contacts 250 um apart (c1 -box {-135 -5 -125 5}, c2 -box {125 -5 135 5}) on epi20_7um_b0p05_t10 and on epi20_7um_b0p05_t300 give "the image series needs more than 4000 terms to reach a depth of 63142.6 um", and 500 um apart give the same at 121486 um. At 0978faa the same runs extracted (11920.3 ohm in 8.8 s, 11830.9 ohm in 1.1 s). The kernel run of a pair 100 um apart on the 10 um chip's 0.05 ohm cm bulk needs 956, 1848 and 3632 images at span reach 4, 8 and 16, and is refused at 32. The message names neither the bottom's reach nor span_reach. Runs: tclsh bin/extract.tcl -stack stacks/epi20_7um_b0p05_t10.stack (and _t300) -geometry pair_d250.geom in both trees, and the kernel script p3_b0p05.tcl.
     - The far reach is cut back until the bottom's transfer and bottom image series fit NIMAGES: it is halved, at most 16 times, and a pair that the shorter reach leaves leaking past the limit is refused by its leak. extract_substrate reports the far reach used. The far form of the slab for frame panels, which would keep the images sized to the tensor grid, is not built.
     - tests/bottom.test, bottom-6.1 (a pair 500 um apart on the 0.05 ohm cm bulk of the 10 um chip extracts with a shorter far reach).
   * - 51
     - high
     - The frames are built on a backside chip too, where the virtual reference is joined to the backside and the frames change nothing. On epi7_p0p05_backside two 10 x 10 um contacts 150 um apart give 8877.427 ohm with span reach 0 and 8 alike, and take 0.68 s against 2.46 s. At 250 um apart the frames make the run refuse with the image-series message at 63142.6 um, where span reach 0 gives 8877.787 ohm in 0.98 s, and at 500 um the same happens (8878.013 ohm in 1.0 s without frames). Runs: kernel scripts p5_thick.tcl and p6_backside.tcl.
     - The frames are built for an insulating bottom only, and the reference manual says so.
     - tests/bottom.test, bottom-6.2 (a backside pair 250 um apart has no frame panels).
   * - 52
     - medium
     - Where span_reach times the box diagonal lands just past 3T, bottom_frames makes one frame as thin as the excess and cuts its sides into panels as long as it is wide. On epi20_7um_b1_t10 with a box 1 um high and far = 30 um (1 + e), e = 0.01 gives 838 frame panels (0.72 s), e = 0.001 gives 8314 (39.4 s against 0.27 s for e = -0.001), and e = 1e-4 is refused with "more than 12000 elements (512 on the contacts and 83732 on the chip bottom), coarsen the discretisation", which no coarser surface discretisation cures. At e = 1e-5 the frames hold 830768 panels. Run: kernel script p7_thinframe.tcl.
     - bottom_frames takes a narrowest frame width, T/4 from the extractor: a far reach less than that past 3T gives no frame, and the frame count is lowered until the first frame is at least that wide.
     - tests/bottom.test, bottom-6.3 (far/near - 1 = 1e-3 gives no frame).
   * - 53
     - medium
     - The reduced network keeps every panel that reaches inside half the reach, so it ends at the outer edge of the frame straddling R/2. For the 40 um pairs this is 278 of 402 um (0.69 R), not R/2. The leak is then about equal to what is left at the full reach, not three times it as the reference manual says, and with a frame ratio of 1.5 it can fall to 0.78 times it. At span reach 4 against span reach 64 the uniform 5 um chip's pair d40 leaks 0.156 % with 0.143 % left, and epi20_7um_b1_t10's leaks 0.0208 % with 0.0199 % left. Past span reach 8 the frame mesh itself moves the pair by about 0.05 % (uniform 5 um chip: 51313.73 ohm at 8, 51289.95 at 16, 51315.75 at 64), more than the leak (0.015 % at 16). Every pair measured at span reach 8 leaks 0.05 % or less, 20 times under leak_limit. Run: kernel script p2_estimate.tcl.
     - The reference manual now says that the leak is about what is left at the full reach, from 0.8 to 1 times it, and that the frame mesh itself moves a pair by about 0.05 %. The cut is not moved to a frame edge.
     - doc/method.rst, Finite chips; tests/bottom.test, bottom-3.1 to bottom-3.4.
   * - 54
     - medium
     - The run time grows far beyond the doubled solve that the reference manual gives, because the explicit images grow with the frames' lateral extent. For the 250 um pair on epi20_7um_b1_t10 the images go from 242 to 2301 and the run from 7.9 s to 64.1 s (66 s on the 100 ohm cm bulk). The 500 um pair on the 1 and 100 ohm cm bulks did not finish within a 60 s cap, where 0978faa took 33 s on the 0.05 ohm cm bulk. With a die 300 um past 3T around the 40 um pair the run is 15.8 s against 2.0 s with the die at 3T. Runs: bin/extract.tcl in both trees, kernel script p1_dieclip.tcl.
     - The reference manual gives the measured times of this row. The far form of finding 50 is not built.
     - doc/method.rst, Finite chips; proof/results/extraction_report.txt.
   * - 55
     - low
     - Where a die clips the bottom between half and the full reach on every side, the bottom is complete and nothing leaks, but the reduced network still drops the panels past R/2 and reports a leak. The 40 um pair on epi20_7um_b1_t10 with the die 200, 300 and 500 um past 3T reports 0.0064 %, 0.029 % and 0.0091 %, while the die at 150 reports 0. The values are far under the limit, but a tight channel of die could be refused for no error. Run: kernel script p1_dieclip.tcl.
     - Not changed, because the values are under a thirtieth of the limit.
     - none.
   * - 56
     - low
     - The pair leak is a change in the two-terminal resistances with every other contact floating. The coupling through a grounded guard moves more. For a, a 5 x 40 um guard and b 100 um apart on epi20_7um_b1_t10, the transfer resistance from a to b with the guard and b grounded moves 0.085 % from span reach 4 to 8 while R_ab moves 0.041 %. The pair leaks are 0.044 % (a-b) and 0.015 % (a-guard) at span reach 4. Run: kernel script p4_guard.tcl.
     - The reference manual says that the leak bounds the two-terminal figures and that transfer figures through a grounded contact can move about twice as much.
     - doc/method.rst, Finite chips.
   * - 57
     - high
     - Rings stopped when the last one changed no pair by more than 1e-3, which is no bound on what the rings past it add. The sum converges slowly in long narrow dies: on the 20 um die the stop at ring 14 was 0.24 % under the sum at 100 rings, on a die 10 um wide with 5 x 10 um contacts 500 um apart 1.3 % under at ring 31, and 1,000 um apart 2.7 % under at ring 54. Against their meshes the two long dies read -0.57 % and -1.66 % (the review's ring_probe.tcl, mesh_only.tcl and prove.tcl runs).
     - The rings stop on an estimated remainder of the sum, from the changes over two rings of the same parity taken as algebraic or geometric, whichever leaves more, at least five rings (doc/method.rst, Die walls). The 20 um die then takes 20 rings and is 0.05 % under the sum at 100 rings. The tolerance was chosen again on the tuning set.
     - tests/walls.test, walls-1.1, walls-1.2 and walls-1.5 to walls-1.8; doc/results/tuning.rst.
   * - 58
     - medium
     - The cost of the rings grows with the square of the ring count, since ring k fills every element pair again with 8k images and solves the network again. Six 1 x 10 um strips (3,282 elements) in a 30 x 300 um die took 88.7 s at eight rings against 16.2 s at two, the 1,000 um die 87.8 s for 593 elements, and a 12,000-element die would run for hours before reaching the ring limit.
     - A ring that would bring the image evaluations, elements squared times the cells out to it, past 4e10 is refused with that count before it is filled. The rings themselves are not made cheaper. A table of the lattice sum over the die, or a spectral sum along the narrow axis, would make the cost independent of the ring count.
     - signoff/pending, ubiety:kernel:ring-cost.
   * - 59
     - low
     - The last change alone could stop before a larger one, because rings of odd and even order pull the sum differently: in a 100 x 50 um die with contacts in opposite corners ring 2 changed the pair by 4.5e-4 and ring 3 by 1.3e-3, and the stop at ring 2 was 0.10 % under the sum at 24 rings.
     - The remainder of finding 57 uses the changes over two rings and at least five rings.
     - tests/walls.test, walls-1.6.
   * - 60
     - low
     - A ring limit of 1 was taken and then failed on every die with two contacts.
     - The limit must lie in 5 to 1000, since the remainder needs five rings.
     - tests/walls.test, walls-1.3.
   * - 61
     - low
     - The resistance to the virtual reference and the leaks of an insulating chip in a die depend only on where the rings stop (94.5 % leak at two rings on the 20 um die, 49.9 % at 14, 31.3 % at 22), and the reports print them as before.
     - The table report says so on a line of its own, and the reference manual says it under Die walls. The list report keeps them, because the proof reads every leak of an insulating chip.
     - tests/extract.test, extract-3.6; doc/method.rst, Die walls.
   * - 62
     - high
     - The list report's new wall_rings line was refused by the proof's reader of the extractor, so prove.tcl, the benches and the histogram failed on every geometry with a die, and no test read the list output of a die.
     - The reader takes wall_rings as a positive whole number and refuses any other.
     - tests/proof.test, proof-extract-8; proof_epi22_bulk3p5 and proof_epi7_p0p05_backside.
   * - 63
     - low
     - The reference manual still sized the image series by the box of the elements and their wall images, and the wall tolerance in tcl/ubiety/parameters.tcl did not name its tuning run.
     - Both corrected. The architecture's own paragraph on the nearest walls is part of the specification and is not edited here.
     - doc/method.rst, Green's function; tcl/ubiety/parameters.tcl.

Checked and found sound in this review, by runs: finding 36 reproduced on rebuilt kernels; every held-out and tuning pair of epi22_bulk3p5 against the committed meshes as documented; a contact 0 to 1 um from a wall against the mirrored contact within 0.0002 %; a transposed, mirrored and shifted geometry giving identical resistances; the refusals of contacts outside or across a wall by the extractor and the proof reader; the point form for every image moving the proof pairs by at most 0.05 %; 4,361 elements in a die in 14.9 s on 2 cores. By reading: the radial tables stay within their reach, the stop rule of the geometric series, the mirror planes of the mesh, and the bottom blocks, slopes and 1/2 term with images.

The rows from 50 were found by a fresh review of the frames of the insulating bottom and its pair leak (runs of 2026-12-23). Checked and found sound (throw-away kernel scripts of the review, no held-out geometry run): the 40 um pair with a die 0.001 to 500 um past 3T, which clips the frames into slivers and gives a continuous resistance (30776.4 down to 30115.5 ohm) and a leak of 0 while the die lies inside half the reach; a pair 70 um apart on the 300 um chip with no frames (pair leak 0.0002 %, under 0.0001 % left) and a close pair on the 10 um chip (0.0010 % against 0.0004 %); the asymmetry, 2.64e-2 on every run in both trees and recorded from the full network only; the refusal path of extract_substrate, which errors before anything is written.

The rows from 57 were found by a fresh review of the rings of wall images and the far tables (runs of 2026-12-23 on commit 19205d9, with scripts kept outside the project, no held-out geometry run). Checked and found sound: the tests and the figures of the reference manual on the 20 um die; the symmetric part of rings 2 and up, whose skew is at most 5.4e-7 of P against 2.6e-2 for ring 1; a square die with contacts in opposite corners, within 0.04 % of the 30-ring value at its stop; a narrow die over the epi7_p0p05 backside, which converges geometrically in four rings. By reading: the cells of the lattice against the table of Die walls; the range of the far tables, which reach every image out to the ring limit and whose reads past it throw and reach the caller; both kinds of tail in tail_at; the near images of large bottom panels past the lateral distance, which are still integrated.

Review of the approximate Schur inversion
-----------------------------------------

The revision that added the banded path (Substrate::reduce), the exact network through LAPACK of OpenBLAS and the fault schur_overlap (commits 96e365e, 6704f8a and 429591b) had a design review by a reviewer with no part in it. It worked by reading and by runs of the built kernel in its own worktree, first at 429591b and then at 91f1b08 (main with reduce_substrate, the bench and 3cc93c6 landed), two cores at a time (OMP_NUM_THREADS=2 and taskset). Its scripts are kept outside the project. It did not run signoff, the bench bin/band_residual.tcl or CI. The fixes and tests named below were made after the review, on its findings.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 64
     - high
     - At 429591b every reduction formed the banded matrix and the approximate inverse of the check at their whole size, not only those of up to 4,000 elements, so memory grew as N squared. A row of 4,000 contacts of 16 elements each (64,000 elements, 64 in a window, band 4, open stack) failed with std::bad_alloc. At 91f1b08, after 3cc93c6, the same row took 1.72 s with a peak of 390 MB.
     - Fixed by 3cc93c6, which forms them only when the check runs.
     - tests/band.test, band-3.9 (the 64,000-element row reduced at band 4, band_checked 0, a peak under 1 GB).
   * - 65
     - high
     - The pair leak of an insulating chip on the banded path measures the band, not the semispace past the bottom. Pairs outside the band meet only through the reference node, and the half bottom moves each contact's conductance to it, so reduce_substrate refuses geometries that the exact network passes by far. Five 1 x 10 um strips 1 um apart (strips5) on stacks/epi20_7um_b1_t10.stack: bin/reduce.tcl refuses band 1 ("pair e-a of strips5 leaks 1.306 %, over the limit of 1.0 %") and band 2 (1.121 %), while bands 3 and 5 and bin/extract.tcl pass. With the kernel at the test discretisation the largest pair leak is 0.0179 % exact and at band 5, 0.743 % at band 3, 1.11 % at band 2 and 1.29 % at band 1. The reference leak is 100 % for every contact at band 1 against 29.4 to 50.8 % exact.
     - The leak limit judges only the pairs that share a window. The others are reported in pair_leak and not refused, and the reference manual says that the reference leak of a banded insulating network is that of the band.
     - tests/reduce.test, reduce-9.1 (the five strips of tests/cases/schur/table1_five.geom on epi20_7um_b1_t10 accepted at band 1, with all ten pairs over the limit reported, and at band 5 the pair leaks of extract_substrate within 1e-9). doc/method.rst and doc/commands.rst.
   * - 66
     - medium
     - The banded path opens two OpenMP regions a window (fill_surface_block for the newest contact's rows and columns), each a few hundred kernel calls, and libgomp's threads spin while they wait. On two cores that anything else shares, each region waits for a descheduled thread. A row of 1,000 contacts of 16 elements at band 4 on cores 6 and 7, with a busy loop on core 6, took 16.13 s as built, 16.02 s with OPENBLAS_NUM_THREADS=1, 0.46 s with OMP_WAIT_POLICY=passive and 0.31 s with both, against 0.25 to 0.36 s on idle cores. An earlier run of the same row on cores shared with other jobs took 12.36 s against 0.47 s with OPENBLAS_NUM_THREADS=1, and perf put 45 % of its samples in OpenBLAS's thread server and 47 % in libgomp's wait. CI and the benches run on shared machines.
     - A window's fill runs serially under 65,536 entries (an if clause on the pragma), and OpenBLAS takes one thread for a window under 2,000 elements. Parallelism across windows is not built.
     - No timing run was made after the fix; the timing of the scaling benchmark (ubiety:release2:bench_scaling) is to show it.
   * - 67
     - medium
     - Two-terminal resistances cost O(C^5) for C contacts, since each pair factors the whole admittance matrix again (resistance_between). The banded path is where C is large. On an open row of one-element contacts at band 4, reduce took 0.02 to 0.05 s, and two_terminal over every pair, as collect_result of reduce_substrate calls it, took 0.78 s for 100 contacts, 13.6 s for 200 and 296 s for 400. The kernel's own pair leak of an insulating chip does the same: a grid of 49, 100 and 196 one-element contacts in a 15 um box took 0.58, 2.51 and 37.9 s at band 4, 78 % of it in resistance_between and its LDLT.
     - The kernel's two_terminals gives every pair from one inverse with the best-joined node grounded (largest diagonal), R_ij = Z_ii + Z_jj - 2 Z_ij, and falls back to each pair on its own for a network that is not joined or not positive definite. collect_result and both pair leaks use it. The inverse is dense, O(C^3), and a banded factor is not built.
     - tests/band.test, band-3.6 (against two_terminal within 1e-10 on every bottom, exact and banded; the two differ by 6e-13 at most, by rounding).
   * - 68
     - medium
     - On a finite chip the banded path does not grow as N w^2 and w^2. The bottom grows with the contacts' box, so B grows along a row. On the backside every window and every overlap factors the whole bottom again, C (B + w)^3 in all: rows of 125, 250, 500 and 1,000 contacts of 16 elements at band 4 had 775, 925, 1,225 and 1,850 bottom elements, windows of 839 to 1,914 and took 16.7 (with the check), 16.5, 53.2 and 214.8 s. The exact network of 500 contacts took 109.3 s (1,460 MB). On an insulating chip P_bt, D_tb, Z and the flux are held whole (N x B each) and the bottom is filled against every top element: 25, 50, 100 and 200 contacts had 1,697 to 8,573 bottom elements and took 2.9, 10.1, 42.2 and 186.0 s with peaks of 108 to 2,762 MB, against 42.2 s (1,106 MB) and 215.2 s (3,773 MB) for the exact network at 100 and 200 (these runs with OPENBLAS_NUM_THREADS=1). No refusal guards the N x B memory, so a long row would end in std::bad_alloc.
     - Not fixed. The reference manual states the cost of the bottom, and the weakness stands in signoff/pending (ubiety:reduce:finite-bottom-cost). The scaling benchmark runs on open stacks.
     - signoff/pending, ubiety:reduce:finite-bottom-cost.
   * - 69
     - low
     - Dense contact matrices make the banded path grow as C^2 in memory and time, whatever the window. Rows of 2,000, 4,000, 8,000 and 16,000 one-element contacts at band 4 (window 4) took 0.75, 4.78, 4.73 and 29.5 s, with peaks of 130, 438, 1,481 and 5,881 MB. At 8,000 contacts set_admittance's row sums took 28 % and the symmetric mean of the grouped matrix 26 % of the samples, and add_contact's and largest_panel's pairwise gaps 13 %. Each window also clears a vector of C entries.
     - Not fixed. The reference manual says that the contact matrices are dense, and the weakness stands in signoff/pending (ubiety:reduce:contact-matrices) until the scaling benchmark measures the rows of inverters.
     - signoff/pending, ubiety:reduce:contact-matrices and ubiety:release2:bench_scaling.
   * - 70
     - low
     - Centres that differ by rounding break the x, then y, order. A column of five contacts from x 0.7 to 1.0 um, stacked in y, gets the scanline 1 0 2 3 4, because (size 0.5 (x1 + x2)) / size gives 0.8499999999999999 for the second contact and 0.85 for the others. Its band-2 network is 7.9 % off the exact one on the open test stack, against 4.6 % for the same column moved to x 0 to 0.5 um, where the order is right.
     - The centres are rounded to 1e-6 um before sorting.
     - tests/band.test, band-3.7 (that column gives the scanline 0 1 2 3 4).
   * - 71
     - low
     - The band is filled more than once. Every band entry is evaluated in both directions for its symmetric mean, and an insulating chip's second sweep (the half bottom) fills every window and factors it again, where the exact path reuses P. strips5 on epi20_7um_b1_t10 (3,625 elements) took 10.2 s at band 5, which is the exact network, and 7.6 s at band 3, against 5.0 s for extract_substrate. Each overlap is also factored afresh, though it is a principal block of its window.
     - A far pair's two directions now come from one call, as in fill_panel_matrix (commit 490c479), and a window's rows run from its newest contact to its oldest, so that one Cholesky factor serves the window and its overlap (commit c3dd096). The insulating chip's second sweep still fills the band again, and the reference manual says so.
     - signoff/pending, ubiety:reduce:finite-bottom-cost. No timing row.
   * - 72
     - low
     - A window that is not positive definite is reported by its row inside the window and names no contact. approximate_inverse of {1 0 0 0 1 2 0 2 1} with groups {0 1 2} and band 2 says "a window of the matrix is not positive definite, its Cholesky factorisation failed at row 2", where row 2 of that window is row 3 of the matrix. reduce gives "a window of the panel matrix is not positive definite" in the same way. The kernel's own refusal of a fractional band is SWIG's "TypeError in method 'Substrate_reduce', argument 2 of type 'int'", which reduce_substrate hides by refusing first.
     - A window or overlap that is not positive definite is named by its first and last group, or contact and scanline place, with the row of the matrix.
     - tests/band.test, band-3.8.
   * - 73
     - low
     - The reference manual says more than the code does. "Time grows as N w^2 and memory as w^2" holds on an open stack with few contacts alone (findings 68 and 69). "P is filled once on the band" does not hold (finding 71). "A residual of 0.5 to 0.8 on every band between 1 and n" is right only for bands strictly between them, and for band 1 on a backside chip. With the fault the residual was 0.50 to 0.67 at bands 2 to 4 on open and insulating stacks, 0.80, 0.75, 0.67 and 0.50 at bands 1 to 4 on the backside, and about 1e-15 at band 1 on open and insulating stacks and at band n, where no overlap exists. band_residual checks the inversion of the windows that were filled, not the fill, so a band filled wrong the same way in every window passes it.
     - The three sentences are corrected, the manual says where the fault shows and that the check does not see the fill, and the fill is held by a test on a single layer, where no image series depends on the window.
     - doc/method.rst, Approximate Schur inversion. tests/band.test, band-3.10 (the banded Y at bands 2 and 3 against F^T Q F of the exact path's P within 1e-12 on uniform 15 ohm cm).

Checked and found sound, by runs: tests/band.test at 429591b (12 passed). Every band from 1 to n on five geometries on the open, insulating and backside test stacks (correctness.tcl): five strips given out of scanline order, a 20 x 20 um contact among 1 um squares, a 3 x 3 grid whose columns share x, an L-shaped contact of two rectangles, and a guard ring of four rectangles around four contacts. band_residual was 7.9e-16 to 5.4e-15 everywhere, and band n matched extract within 8.7e-15 on every pair of every bottom. The same L-shaped geometry with its rectangles given apart and the contacts reordered gave identical figures (interleaved.tcl). The banded Y matched F^T Q F of extract's own P within 3.6e-8 (fill_check.tcl). The fault schur_overlap applies cleanly at 91f1b08, deletes five lines of approximate_terms and changes no interface, and it fails only where an overlap exists (fault.tcl). scripts/time_exact.tcl gave 19.22 s and 2,235 MB at 12,000 elements and 41.21 s and 3,952 MB at 16,000 on 2 cores, as the reference manual says. The refusals of band 0, -1 and past the contact count by the kernel, and of 0, -1, 1.5, 6 and 07 by reduce_substrate, read clearly. ldd shows that dpotrf, dpotrs and dgesv resolve to OpenBLAS 0.3.29 (pthread), including liblapack.so.3, and CMakeLists.txt builds at -O2 with no -march. By reading: each window takes the entries of the one before it at the right offsets, the overlap is the window less its first group, the last window has none, and shared rows sit in every window, so the windows and overlaps form a junction tree and Q is the maximum-entropy inverse. The insulating S is the elimination of the exact path, the backside right-hand side is that of solve_backside, and the asymmetry is recorded from the first sweep alone. Not run: signoff, the bench bin/band_residual.tcl, CI and any timing on 8 cores.
