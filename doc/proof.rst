Proof against a finite-difference mesh
======================================

Every pair resistance that the extractor gives is compared with an independent solution of the same geometry: a finite-difference resistor mesh written by proof/ and solved in ngspice. proof/ has its own stack and geometry readers and shares no code with tcl/ubiety or the kernel, so a fault in the extractor's reading of a file cannot move both sides together.

Commands
--------

``tclsh proof/prove.tcl -stack FILE -geometry FILE``
   proves one geometry: it meshes and solves it (or reads the cache), runs bin/extract.tcl on the same files, and prints every pair with the extractor's value, the mesh's value and the error in per cent.

``tclsh proof/run_set.tcl -set heldout|tuning ?-family F?``
   solves every geometry of a set and writes proof/results/FAMILY/SET/GEOMETRY.txt: the deck's SHA-256, its node count and solve time, the ngspice version line, the terminal admittance matrix and the pair resistances. ``make proof`` runs both sets.

``tclsh proof/bench.tcl FAMILY``
   the command bench of signoff (see below).

``tclsh proof/tune.tcl``
   the mesh's tuning run: every tuning geometry with the base, median-refined, extent-doubled and (up to 60,000 nodes) fully halved mesh, and the plain square against its closed form. It writes proof/results/tuning_report.txt.

``tclsh proof/times.tcl``
   the extraction time of every proof geometry beside the committed solve time of its mesh, and their ratio.

``tclsh proof/histogram.tcl``
   the error histogram of the held-out sets in 0.5 % bins, from the committed mesh results and fresh extractions.

Families
--------

.. list-table::
   :header-rows: 1

   * - Family
     - Stack file
     - Geometry folders
     - Refinement geometry (CI)
     - CI sample
   * - uniform15
     - stacks/uniform15.stack
     - tests/cases/proof/{tuning,heldout}/uniform15
     - square10
     - squares10_d30 (paper scale, catches the planted faults of this family), cell_pair_unequal
   * - epi7_p0p05
     - stacks/epi7_p0p05_open.stack
     - tests/cases/proof/{tuning,heldout}/epi7_p0p05_open
     - square7
     - strips_d30 (paper scale, catches the planted faults of this family), cell_pair_unequal

Held-out geometries are solved by proof/run_set.tcl and bench.tcl; scripts/tune.tcl and proof/tune.tcl read the tuning folders only. One exception in how the mesh recipe came about is recorded here: while the recipe was being changed to keep every base mesh within 25,000 nodes, the held-out geometry cell_pair_unequal of uniform15 was solved at four trial pairs of grading and division (1.3 and 20, 1.4 and 20, 1.5 and 20, 1.5 and 12; runs of 2026-12-22 by a throw-away script), which showed that its mesh moves by up to 3 % with the recipe. The order of the recipe was then chosen on the tuning geometries alone, as the next section says, and the held-out results were solved afresh with it.

Mesh
----

The mesh is a graded tensor grid. Contact edges and layer interfaces lie on faces of the nodes' dual cells, half a step from the nearest node line, so that the dual cells of the surface nodes inside a contact cover exactly its rectangle; the writer checks this for every edge and refuses a mesh where it fails. A resistor joins neighbouring nodes with the conductance sigma A / length of the dual face between them; a vertical link integrates the resistivity over the layers it crosses. The surface nodes inside a contact are one node, its terminal.

The step at a contact's edges is its shorter side over the edge division, the surface step is the finest of these, and a layer interface has a step of an eighth of the layer above it (not finer than the surface step). Away from them the steps grow by the grading ratio. The grid reaches ten times the half-diagonal of the contacts' bounding box from its centre, sideways and downwards; there every boundary node has a resistor to the reference node with the conductance sigma A cos(theta) / r, the current of a point source at the centre through the node's boundary face (the asymptotic boundary of an open bottom).

A geometry that is mirror-symmetric about x = 0 or y = 0 is meshed on one side of the plane. About y = 0 every excitation is symmetric and the plane is a Neumann boundary. About x = 0, where each contact has a mirror partner, the deck holds an even mesh (Neumann plane) and an odd mesh (plane at zero volts), and the full admittance matrix is rebuilt from the two.

The recipe (proof/recipe.tcl) lists edge divisions {20 16 12 10 8 6} and grading ratios {1.3 1.4 1.5}. The mesh takes the first pair, the division outermost and each list finest first, whose base mesh has at most 25,000 nodes (a mirror-reduced geometry counts one of its meshes), and a geometry that no pair fits is refused. Each mesh's grading and division stand in its result file.

The order was chosen on the tuning geometries by the least worst mesh error estimate (estimate a below). Of the eight tuning geometries, four get other meshes under the two orders:

.. list-table::
   :header-rows: 1

   * - Tuning geometry
     - Grading outermost: grading, division, estimate a
     - Division outermost: grading, division, estimate a
   * - uniform15 pair_unequal_gap3
     - 1.3, 6, 3.48 %
     - 1.5, 20, 1.37 %
   * - epi7_p0p05 pair_unequal_gap3
     - 1.3, 6, 3.89 %
     - 1.5, 12, 1.58 %
   * - uniform15 strips_d20
     - 1.3, 12, 0.35 %
     - 1.4, 20, 1.29 %
   * - epi7_p0p05 squares10_d40
     - 1.3, 16, 0.22 %
     - 1.4, 20, 0.66 %

The worst is 3.89 % with the grading outermost and 1.58 % with the division outermost. The figures of the division-outermost order are those of the committed tuning report (``tclsh proof/tune.tcl``, proof/results/tuning_report.txt). Those of the other order come from runs of 2026-12-22: the strips and squares from the tuning report of the earlier recipe, whose list of divisions ended at 10 and which let a mesh over the node budget through at its coarsest division, and pair_unequal_gap3 from a throw-away script that built the candidate meshes with proof/ and solved their base, median-refined and extent-doubled variants.

Three tuning geometries stay above the 1 % bound that the rows proof_uniform15_mesh and proof_epi7_p0p05_mesh apply to the refinement geometries square10 and square7. Within a 25,000-node base mesh, geometries with no mirror plane across their contacts, and long strips, get coarser meshes than a single square, so their mesh error is larger than those rows show. This stands in signoff/pending as the project's row ubiety:proof:mesh-error-cell-asymmetric.

Deck and cache
--------------

One deck solves one geometry: every terminal has a zero-volt source, and a .control block sets one source to one volt in turn (alter, op) and prints every source current, with .options klu. ngspice runs in batch mode, single-threaded, one run folder a worker. A log with an error or warning line, a line the reader does not know, or a missing current gives no value and fails the run. The cache under build/proof/cache is keyed by the SHA-256 of the deck text and the ngspice version line and keeps the printed currents only.

Pair resistances follow the extractor's definition: the two-terminal resistance with one volt between two terminals (or a terminal and the reference), every other node floating, from the terminal Laplacian with the reference appended.

Mesh error
----------

The mesh's own error is estimated on one tuning geometry a family in CI (design review finding 1). The steps finer than the median step are halved, about doubling the nodes, and the change of each pair is doubled by Richardson's rule for a first-order method (estimate a). A second solve doubles the extent (estimate b). The larger is mesh_refinement_pct. The tuning run makes the same estimate on every tuning geometry, and the full halving where the halved deck has at most 60,000 nodes.

Bench and gates
---------------

``tclsh proof/bench.tcl FAMILY`` checks that every held-out deck still has the SHA-256 of its committed result, solves the CI sample again and requires it to equal the committed values within 1e-6 (relative), solves the refinement geometry three times, runs the extractor on every held-out geometry and prints::

    worst_pair_error_pct = ...     largest |extractor - mesh| / mesh over all held-out pairs, per cent
    unreachable_pairs = ...        pairs that one side connects and the other does not
    mesh_refinement_pct = ...      the mesh error estimate above
    heldout_pairs = ...
    extraction_seconds = ...
    mesh_solve_seconds = ...       the committed solve times of the held-out decks
    extraction_to_mesh_time_ratio = ...

with comment lines (starting with #) that name the worst pair, the two refinement estimates, and the worst pair and unreachable count of each held-out geometry, so that a fault's log shows which geometry caught it.

signoff/substrate.toml binds worst_pair_error_pct at most 5 (rows proof_uniform15 and proof_epi7_p0p05), mesh_refinement_pct at most 1 (rows proof_uniform15_mesh and proof_epi7_p0p05_mesh), and unreachable_pairs at most 0 (the project's rows proof_uniform15_unreachable and proof_epi7_p0p05_unreachable). The first four are accuracy gates of the specification and never stand on the pending list.

Planted faults
--------------

Three patches in tests/faults, each applied by signoff to a copy of the project, must turn a passing row into a failing one by the measured figure.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Caught by
     - Geometry that catches it
   * - the interface reflection coefficient's sign flipped in the kernel
     - tests/faults/reflection_sign.patch
     - spec:proof_epi7_p0p05
     - strips_d30 of epi7_p0p05
   * - layer thickness read in mm instead of um by the stack reader of tcl/ubiety
     - tests/faults/thickness_mm.patch
     - spec:proof_epi7_p0p05
     - strips_d30 of epi7_p0p05
   * - the virtual reference node's conductances set to zero, the matrix keeping its shape
     - tests/faults/reference_dropped.patch
     - spec:proof_uniform15
     - squares10_d30 of uniform15

The patch touches the extractor only; the mesh results come from the committed files and the cache, so the copy solves the same decks. The measured margins stand in the results page.
