Proof against a finite-difference mesh
======================================

Every pair resistance that the extractor gives is compared with an independent solution of the same geometry: a finite-difference resistor mesh written by proof/ and solved in ngspice. proof/ has its own stack and geometry readers and shares no code with tcl/ubiety or the kernel, so a fault in the extractor's reading of a file cannot move both sides together.

Commands
--------

``tclsh proof/prove.tcl -stack FILE -geometry FILE``
   proves one geometry: it meshes and solves it (or reads the cache), runs bin/extract.tcl on the same files, and prints every pair with the extractor's value, the mesh's value and the error in per cent.

``tclsh proof/run_set.tcl -set heldout|tuning ?-family F | -group G?``
   solves every geometry of a set and writes proof/results/FAMILY/SET/GEOMETRY.txt: the deck's SHA-256, its node count and solve time, the ngspice version line, the terminal admittance matrix and the pair resistances. ``make proof`` runs both sets.

``tclsh proof/bench.tcl GROUP``
   the command bench of signoff (see below).

``tclsh proof/tune.tcl ?-family F | -group G?``
   the mesh's tuning run: every tuning geometry with the base, median-refined, extent-doubled and (up to 60,000 nodes) fully halved mesh, and the plain square against its closed form. It writes proof/results/tuning_report.txt and proof/results/tuning_estimates.txt. With -family or -group it solves those families alone and merges their lines into the committed files, keeping every other family's lines as they are, and it refuses to merge into a report of another recipe.

``tclsh proof/times.tcl``
   the extraction time of every proof geometry beside the committed solve time of its mesh, and their ratio.

``tclsh proof/histogram.tcl``
   the error histogram of the held-out sets in 0.5 % bins, from the committed mesh results and fresh extractions, followed by the worst pair of each family and the worst pair over all, each with its geometry.

``tclsh proof/extraction.tcl ?-group G?``
   element count, extraction time and peak memory of every tuning and held-out geometry, written to proof/results/extraction_report.txt. It fails when a geometry takes more than 10 s or 4 GB.

``tclsh proof/thickness.tcl``
   the sweep of the paper's Figure 4 (results page, thickness), written to proof/results/thickness_report.txt.

``tclsh proof/cost.tcl``
   nodes and one-thread solve time of the rows of 2, 4, 6 and 8 contacts in tests/cases/proof/cost, on uniform15.

Families
--------

A family is one stack with its geometry folders and its CI sample. A group is one bench and one set of spec rows, and holds one family or, for the epi20_7um stacks, the three bulks of one bottom.

.. list-table::
   :header-rows: 1

   * - Group
     - Families (stack files in stacks/)
     - Geometry folders
     - CI sample of each family
   * - uniform15
     - uniform15
     - tests/cases/proof/{tuning,heldout}/uniform15
     - squares10_d30 (paper scale, catches the planted faults of this family), cell_pair_unequal
   * - epi7_p0p05
     - epi7_p0p05 (epi7_p0p05_open.stack)
     - tests/cases/proof/{tuning,heldout}/epi7_p0p05_open
     - strips_d30 (paper scale, catches the planted faults of this family), cell_pair_unequal
   * - epi7_p0p05_backside
     - epi7_p0p05_backside
     - tests/cases/proof/{tuning,heldout}/epi7_p0p05_backside
     - strips_d30, cell_pair_unequal
   * - epi20_7um_open
     - epi20_7um_b0p05_open, epi20_7um_b1_open, epi20_7um_b100_open
     - tests/cases/proof/{tuning,heldout}/epi20_7um
     - strips_d30 (the paper's Figure 4 structure), cell_pair_unequal
   * - epi20_7um_t10
     - epi20_7um_b0p05_t10, epi20_7um_b1_t10, epi20_7um_b100_t10
     - tests/cases/proof/{tuning,heldout}/epi20_7um and epi20_7um_t10
     - strips_d30, cell_pair_unequal
   * - epi20_7um_t300
     - epi20_7um_b0p05_t300, epi20_7um_b1_t300, epi20_7um_b100_t300
     - tests/cases/proof/{tuning,heldout}/epi20_7um
     - strips_d30, cell_pair_unequal
   * - epi22_bulk3p5
     - epi22_bulk3p5
     - tests/cases/proof/{tuning,heldout}/epi22_bulk3p5
     - fig5_d2p5 (the paper's Figure 5 structure, walls 2.5 um away), cell_pair_narrow

The finite and epi20_7um families have the tuning geometries pair_unequal_gap3 (cell scale) and squares10_d40 (paper scale), and the held-out geometries strips_d30, squares7_d35 (paper scale), cell_pair_unequal and cell_three (cell scale).

Every geometry of epi22_bulk3p5 but one has a die line. Its tuning geometries are squares10_d40_wall15, strips_d40_wall0 and squares10_corner (paper scale, walls 15 um from two squares, touching two strips, and a square in a corner), pair_unequal_gap3_wall2 and cell_pair_wall (cell scale, by a wall and on it), and the structure of the paper's Figure 5, two 10 x 100 um strips 30 um apart, in a die whose walls stand 0, 5, 10, 20, 40 or 80 um from the strips on every side (fig5_d0 to fig5_d80), with no die (fig5_nodie), and a 2 um square in a die corner with a 10 um square away from the walls (corner_2um). fig5_d0 to fig5_nodie, corner_2um and cell_pair_wall were held out at first, and their results were read when the set of wall images was chosen (design review, findings 36 and 45), so they moved to the tuning set. The held-out geometries were written and solved after that choice: the strips with walls 2.5, 15, 30 and 60 um away (fig5_d2p5 to fig5_d60), with walls on their ends only (fig5_ends0), on their outer edges only (fig5_sides0) and on the outer edge of c1 alone (fig5_left0), three 10 um squares in a corner (squares3_corner), a 2 um square in a corner with a 5 um square away from the walls (corner2_pair), and the cell-scale pairs and triple cell_pair_narrow (a die 8 um wide), cell_pair_corner and cell_three_wall. After the rings of wall images were added and their tolerance fixed on the tuning geometries, narrow20_d120 was written and meshed: a die 20 um wide and 240 um long with two 10 um squares on opposite walls 120 um apart. epi7_p0p05_backside holds die3mm_pair, written and meshed after the far tables of wide dies were fixed: a 3 mm die with two 10 um squares 30 um apart, the nearer 20 um from a wall. Both were compared with the extractor once before a fresh review changed the rule that stops the rings (design review, finding 57). That change came from the review's own geometries and its tolerance from the tuning set, and neither looked at these two. Two more were written and meshed after it: narrow20_d150, a die 20 um wide and 300 um long with a 5 x 20 um strip across it and a 10 um square on a wall 150 um away, and die3mm_corner, a 10 um square 5 um from a corner of a 3 mm die with a 20 x 5 um strip on the wall 20 um from it.

The three 10 um chips have a second folder, epi20_7um_t10, of pairs far apart against the chip thickness. Its tuning geometries strips_d60 and squares10_d100 chose the far reach of the insulating bottom. Its held-out geometries, strips_d40 and strips_d120 (the Figure 4 strips 40 and 120 um apart) and squares10_d60 and squares7_d120, were written and meshed after that choice, and no extraction was run on them before it was frozen.

The refinement geometry of each group in CI is its hardest tuning geometry, the one with the largest mesh error estimate of any of its families in the committed tuning run (proof/results/tuning_estimates.txt). The held-out sets hold three placed-contact geometries as well (placed_four, placed_five and placed_six): four to six cell-scale contacts in two cell rows, one row flipped as a cell row is, with a tap-sized contact among them and gaps from 0.3 um. They were written before the recipe below was chosen, and they are outside the CI sample.

Held-out geometries are solved by proof/run_set.tcl and bench.tcl; scripts/tune.tcl and proof/tune.tcl read the tuning folders only. One exception in how the tensor grid's recipe came about in the first release is recorded here: while that recipe was being changed to keep every base mesh within 25,000 nodes, the held-out geometry cell_pair_unequal of uniform15 was solved at four trial pairs of grading and division (runs of 2026-12-22 by a throw-away script). The locally refined mesh below was chosen on square10 and pair_unequal_gap3 of the tuning set and then checked by the tuning run on every tuning geometry; no held-out geometry was solved while it was being chosen. The finite-chip mesh rules were written before any held-out geometry of the new families was solved. Before the bottom panels of the extractor were tuned, the held-out geometries of the 10 um and 300 um epi20_7um stacks were meshed once in a scratch run to measure their node counts, and a few of them were compared with the extractor at its first bottom parameters (runs of 2026-12-23). The bottom parameters were then chosen by scripts/tune_bottom.tcl, whose rule reads the tuning geometries alone, and the reach stayed at the specification's 3T.

Mesh
----

The mesh is a set of boxes, each joined to its neighbours by a resistor between their centres. A coarse tensor base grid holds only the key planes: the top surface, every layer interface, the lines of every contact edge and the ends of the mesh. Each base cell is then refined on its own by halving one axis at a time until its size along every axis meets a target, so a box is always a dyadic part of one base cell and never crosses a contact edge or an interface. The target sizes grow from the contact edges by the grading ratio, as step + (grading - 1) d, where the step is a contact's shorter side over the edge division and d is the distance from the box to the edge. Each contact edge is a segment on the surface, and the distance is taken in three dimensions:

.. list-table::
   :header-rows: 1

   * - Axis
     - Target
   * - across an edge (x for an edge along y)
     - graded from the nearest such edge, so boxes are long beside a long edge and short at its ends
   * - depth
     - graded from the nearest edge of any direction, and from each layer interface with an interface step of an eighth of the layer above (not finer than the finest edge step)

Boxes are therefore flat where a layer is thin and wide far from the contacts, and an interface costs one plane of faces. The axis furthest over its target is halved first. Before a box is halved, each neighbour across a face that the cut crosses is halved first where it is coarser along the cut axis, so boxes that share a face differ by at most a factor of two along each axis of the face (the 2:1 balance, checked by ``::proof::tree::unbalanced`` in the tests).

A resistor joins the centres of two boxes across each shared face, including a partial face where one large box meets two or four smaller ones, with the conductance A / (d1 / sigma1 + d2 / sigma2), where A is the shared area and d1 and d2 are the distances from the centres to the face. The top face of a box inside a contact joins the contact's node through half the box height. The far sides and the bottom end ten times the half-diagonal of the contacts' bounding box from its centre, and at least twice the depth of the deepest interface; there each boundary box has a resistor to the reference node made of half its own depth in series with r^2 / (sigma A |n|), the asymptotic law of a point source at the centre (r is the distance of the face centre and n its offset along the face normal).

A geometry that is mirror-symmetric about x = 0 or y = 0 is meshed on one side of the plane. About y = 0 every excitation is symmetric and the plane is a Neumann boundary. About x = 0, where each contact has a mirror partner, the deck holds an even mesh (Neumann plane) and an odd mesh (plane at zero volts, through half a box), and the full admittance matrix is rebuilt from the two. A mesh of a symmetric geometry that is kept whole (only the tests do this) is built as the mirror image of its half, so the two give the same resistances.

Finite chips and die walls
--------------------------

A stack with an insulating or backside bottom is meshed down to the chip bottom at z = T, and the side ends lie at least T from the centre as well as at the open rule's extent. The extent check doubles the lateral extent only. A geometry with a die line ends at the die box, and its walls have no resistor. A die line on an open bottom is refused, because the column under a die has no potential at infinity. A contact may touch a wall, and its edge is then the wall's key line. The boxes beside such an edge are still refined for it, although an edge on a wall carries no singularity. On an insulating chip with a die line the extent check moves no boundary, so its deck repeats the base deck and estimate b is zero.

.. list-table::
   :header-rows: 1

   * - Bottom
     - Bottom faces
     - Far sides
     - Pairs compared
   * - open
     - asymptotic resistor to node 0, the reference
     - asymptotic resistor to node 0
     - every contact pair and every contact to the reference
   * - backside
     - half a box height to node 0, which is the backside
     - asymptotic resistor to node 0
     - every contact pair and every contact to the backside
   * - insulating
     - none
     - r / (sigma A) to a floating node of the mesh, or to node 0 in the odd mesh
     - contact pairs only

An insulating chip has no reference, so a geometry with fewer than two contacts is refused on it. A pair excitation carries no net current, and far from the contacts a thin slab carries the field of a two-dimensional dipole, whose potential falls as 1/r, so the far sides end in the plain law to a node that floats with the mean potential. In the odd mesh of a mirrored geometry that node is at zero by antisymmetry and is node 0.

A slab whose one contact covers the whole die top has the resistance rho T / A. The mesh gives it exactly where every box spans its layer, and the tests check that on one and two layers. At the recipe's grading the boxes along the die walls are refined for an edge that carries no singularity there, and where boxes of unequal height meet side by side their centres lie at different depths, so a potential that varies with depth alone is no exact solution of the network. The whole-die slab then comes out low: -2.50 % on one layer 5 um thick, -0.17 % on two layers and -0.86 % on the 300 um chip of epi7_p0p05_backside (runs of 2026-12-23 by a scratch script). Backside pairs, whose current runs mostly downwards, carry some of this error, and the mesh rows of the backside family measure what the estimate sees of it.

Recipe
------

The recipe (proof/recipe.tcl) has grading 1.3 and the edge divisions {56 40 28 20 14 10}. A mesh takes the finest division whose base mesh keeps within its node budget: 25,000 nodes for the tuning geometries and the CI sample, and 60,000 for a held-out geometry outside the sample, which is solved once and committed. The budget counts the boxes and contact nodes of one mesh, so the deck of a geometry with an even and an odd mesh has twice as many. A geometry that the coarsest division does not fit is refused with its node count. A trial stops as soon as it passes the budget. Each mesh's division and grading stand in its result file.

The grading and the list were chosen on two tuning geometries, square10, which has a closed form, and pair_unequal_gap3, the hardest for the tensor grid, by runs of 2026-12-22 and 2026-12-23 with a throw-away script. The grading was held at 1.3, since a finer grading needs about (0.3 / (grading - 1))^3 times the boxes away from the contacts. Division 80 keeps pair_unequal_gap3 within 25,000 nodes, but there the estimate of square10 (0.35 %) falls short of its error against the closed form (-0.75 %). At division 56 the estimate of square10 (0.92 %) exceeds its error (-0.50 %), and the list starts there. The tuning run then made the estimate of every tuning geometry (results page).

A finite chip takes the list {112 80 56 40 28 20 14 10}. On the 10 um chip the paper-scale tuning geometry squares10_d40 keeps within 8,214 nodes a mesh at division 56, far under the budget, and its estimate there was 1.59 % (1 ohm cm bulk) and 1.50 % (0.05 ohm cm) in the tuning run of 2026-12-23, over the 1 % of the mesh rows. Runs of the same day by a scratch script on that geometry gave these changes of the median-refined mesh, on the 1 ohm cm bulk:

.. list-table::
   :header-rows: 1

   * - Variant of the base mesh
     - Nodes of the deck
     - c1-c2 (ohm)
     - Median change
   * - division 56 (open list)
     - 16,427
     - 13,266.0
     - -0.79 %
   * - interface steps halved (0.0625)
     - 20,353
     - 13,262.7
     - -0.79 %
   * - grading 1.2
     - 33,783
     - 13,312.9
     - -0.62 %
   * - division 80
     - 19,137
     - 13,212.3
     - -0.52 %
   * - division 112
     - 23,139
     - 13,182.2
     - -0.28 %
   * - division 160
     - 26,995
     - 13,141.5
     - -0.26 %

Halving the boxes under the median along x and y alone gave -0.62 %, and along z alone -0.22 %, so the lateral edge steps carry the error. At division 112 the change on the 0.05 ohm cm bulk was -0.32 %. The list starts at 112, because 160 gains little more for half again the nodes of the median deck. The open list keeps 56 for the reason above.

Accuracy of the mesh against the closed form
--------------------------------------------

The square plate on a uniform half space has the closed form 0.433914 rho / a (6,508.71 ohm for square10), to which the extractor converges within 0.01 % at 2,304 elements. Runs of 2026-12-23 on square10 (``tclsh`` with proof/lib.tcl and a recipe changed one key at a time) showed two errors of opposite sign:

.. list-table::
   :header-rows: 1

   * - Mesh
     - Nodes
     - Ohm
     - Error against the closed form
   * - division 20, grading 1.3
     - 1,690
     - 6,576.8
     - +1.05 %
   * - division 40, grading 1.3
     - 2,689
     - 6,502.9
     - -0.09 %
   * - division 56, grading 1.3 (the recipe)
     - 3,478
     - 6,476.5
     - -0.50 %
   * - division 80, grading 1.3
     - 4,059
     - 6,459.9
     - -0.75 %
   * - division 160, grading 1.3
     - 6,070
     - 6,436.1
     - -1.12 %
   * - division 80, grading 1.15
     - 17,439
     - 6,488.8
     - -0.31 %
   * - division 20, grading 1.3, every box halved
     - 13,513
     - 6,523.0
     - +0.22 %
   * - division 20, grading 1.3, every box halved twice
     - 124,801
     - 6,512.0
     - +0.05 %
   * - division 56, grading 1.3, every box halved
     - 27,817
     - 6,483.6
     - -0.39 %

The error of the edge step is positive and falls by about half each time the division doubles. The error of the grading is negative and does not fall with the division, so at grading 1.3 the value keeps falling as the division grows, and the series points to a limit near -1.5 %; at grading 1.15 it is smaller. Halving every box removes both, because it halves the size of a box against its distance from the edges as well, and the twice-halved mesh is within 0.05 % of the closed form. (The twice-halved run was made with isotropic targets, before the sizes along and across an edge were told apart; its once-halved mesh gave the same value to 0.01 %.)

The estimate halves the boxes at or under the median size. Those carry the edge error, which the estimate sees, but the grading error of the larger boxes is seen only in part, so the estimate does not bound the error in general: at division 80 it was 0.35 % against an error of -0.75 %. At the recipe's division the edge error still outweighs the grading error's share that the estimate misses on square10, and the estimate there is larger than the error. The same holds for the cell-scale geometries only as far as they behave like square10, which no closed form shows.

A variant that corrects the conductance of the hanging faces for the offset of the smaller box's centre (a negative conductance on the link between the smaller box and its partner facing the same larger box, which makes any linear potential an exact solution of the network) was tried in the same runs and not kept. Its error was positive and larger at every division (+1.46 % at division 80, +1.12 % at 160 on square10, tending to about +0.7 % at grading 1.3), and it needed more nodes for the same estimate.

The tensor grid of the first release
------------------------------------

On square10 the tensor grid moved away from the closed form under refinement (+0.07 % at the base mesh, +0.23 % median refined, +0.43 % fully halved). Runs of 2026-12-22 in a copy of commit e21535b, varying one factor at a time, found the cause in the grading. Its error is negative (-0.72 % at grading 1.3 in the limit of a fine edge step, -2.45 % at 1.6, about -0.23 % at 1.15), while the error of the edge step is positive, and at the base mesh the two cancelled. Halving every step halves the grading's effect faster than the edge error falls, so the value rose. Extrapolated in the grading, the limit is within about 0.3 % of the closed form. The boundary law moves the value by a constant -0.7 % at every level (plain against cosine), the extent by at most 0.06 %, and contact edges on node lines instead of dual faces give a first-order error that refinement removes from below; none of these explains the drift.

Deck and cache
--------------

One deck solves one geometry: every terminal has a zero-volt source, and a .control block sets one source to one volt in turn (alter, op) and prints every source current, with .options klu. ngspice runs in batch mode, single-threaded, one run folder a worker. A log with an error or warning line, a line the reader does not know, or a missing current gives no value and fails the run. The cache under build/proof/cache is keyed by the SHA-256 of the deck text and the ngspice version line and keeps the printed currents only.

Pair resistances follow the extractor's definition: the two-terminal resistance with one volt between two terminals (or a terminal and the reference), every other node floating, from the terminal Laplacian with the reference appended.

Mesh error
----------

The mesh's own error is estimated in CI on the hardest tuning geometry of each family, the one with the largest estimate in the committed tuning run (design review finding 1). Every box at or under the median size along an axis is halved along that axis, which gives about five times the nodes, and the change of each pair is doubled by Richardson's rule for a first-order method (estimate a). A second solve doubles the extent (estimate b). The larger is mesh_refinement_pct. The tuning run (``tclsh proof/tune.tcl``) makes the same estimate on every tuning geometry, and the full halving where the halved deck has at most 60,000 nodes. It writes proof/results/tuning_report.txt and proof/results/tuning_estimates.txt, one line a geometry, which the bench reads to pick its geometry; a missing or garbled file fails the bench.

Bench and gates
---------------

``tclsh proof/bench.tcl GROUP`` checks, for every family of the group, that every held-out deck still has the SHA-256 of its committed result, solves the CI sample again and requires it to equal the committed values within 1e-6 (relative), solves the hardest tuning geometry three times, runs the extractor on every held-out geometry and prints::

    worst_pair_error_pct = ...     largest |extractor - mesh| / mesh over all held-out pairs, per cent
    unreachable_pairs = ...        pairs that one side connects and the other does not
    mesh_refinement_pct = ...      the mesh error estimate above
    heldout_pairs = ...
    extraction_seconds = ...
    mesh_solve_seconds = ...       the committed solve times of the held-out decks
    extraction_to_mesh_time_ratio = ...
    reference_leak_pct = ...       insulating groups only: the largest leak of the extractor (reference manual, method)

with comment lines (starting with #) that name the worst pair, the two refinement estimates, and the worst pair and unreachable count of each held-out geometry as FAMILY/GEOMETRY, so that a fault's log shows which geometry caught it.

signoff/substrate.toml binds, for each group, worst_pair_error_pct at most 5 (row proof_GROUP), mesh_refinement_pct at most 1 (row proof_GROUP_mesh) and unreachable_pairs at most 0 (the project's row proof_GROUP_unreachable). The rows of uniform15 and epi7_p0p05 for the first two figures stand in the locked limits file. worst_pair_error_pct and mesh_refinement_pct are accuracy gates of the specification and never stand on the pending list.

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
