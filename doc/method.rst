Method
======

The extractor follows Extraction of Circuit Models for Substrate Cross-talk, sections 2.1 to 2.3. A Green's function that already meets the layer interfaces and the insulating top surface leaves only the contact areas to be discretised. The contacts are split into panels, the potential of each panel centre due to a unit current on every panel gives the collocation matrix P, and its inverse gives the admittance matrix between contacts.

Green's function
----------------

For a source and an observer on the top surface of a layered semispace the Green's function is a sum of images, each a weight and a depth (section 2.1 of the paper):

.. math::

   G(\rho) = \frac{\rho_1}{2\pi} \sum_n \frac{w_n}{\sqrt{\rho^2 + d_n^2}}, \qquad w_0 = 1,\ d_0 = 0

For two layers :math:`w_n = 2K^n` and :math:`d_n = 2nh` with :math:`K = (\sigma_1 - \sigma_2)/(\sigma_1 + \sigma_2)` (equation 10 of the paper). The kernel finds the images of any number of layers from the spectral form, whose reflection coefficient is built from the bottom up,

.. math::

   \Gamma_{N-1} = K_{N-1}, \qquad
   \Gamma_i = \frac{K_i + \Gamma_{i+1} y_{i+1}}{1 + K_i \Gamma_{i+1} y_{i+1}}, \qquad
   F = \frac{1 + \Gamma_1 y_1}{1 - \Gamma_1 y_1}, \qquad y_i = e^{-2kh_i}

by sums, products and geometric series of truncated exponential series. Each term :math:`c\,e^{-kd}` of F is an image of weight c at depth d.

Images are summed term by term while their depth is under ten times the largest lateral distance of the problem (the diagonal of the contacts' bounding box, and for the bottom blocks of the box holding every element; wall images farther away are read from the far tables of Die walls), and at most NIMAGES of them. A series whose weights fall under 1e-100 of the largest ends there with no tail, which happens on epi22_bulk3p5 (K = -0.70) once the lateral distance passes a few millimetres. The rest of the series is added in closed form. Far out the weights form a geometric sequence :math:`w_n = c r^n` on depths :math:`d_n = nD`, so the tail is

.. math::

   \sum_{n>N} \frac{w_n}{\sqrt{\rho^2+d_n^2}} \approx \frac{c}{D}\Big(-\ln(1-r) - \sum_{n\le N}\frac{r^n}{n}\Big) - \frac{\rho^2 c}{2D^3}\Big(\mathrm{Li}_3(r) - \sum_{n\le N}\frac{r^n}{n^3}\Big)

This matters on epi7_p0p05_open, where K = -0.9934 and the weights are still 0.27 at n = 300. A constant tail leaves every resistance between two contacts unchanged, because their net current is zero, but it moves every resistance to the reference.

Under two or more strongly reflecting interfaces the weights oscillate under several roots of nearly the same size and never settle into one ratio, as on {2 5} um of {10 20 0.05} ohm cm. The tail is then a sum of geometric sequences. The image function of every path through the stack is a ratio N/D of finite exponential series, and the denominator D is the same for all of them. D is built by the upward recursion of the reflection without any geometric series. Its depths are whole multiples of one step, the common step of twice the layer thicknesses, so past the degree of N the weights on that lattice obey the linear recurrence of D, of order m. Each root :math:`r_i` of its characteristic polynomial, real or complex, gives a sequence :math:`c_i r_i^n`. The amplitudes are fitted by least squares on the deepest 2m complete lattice terms, and the fit must reproduce those terms to 1e-9 of the largest. The complete terms past the explicit ones enter the tail as they are. Each sequence is summed term by term past them into a0 to a3 until the bound on its remainder,

.. math::

   \Big|\sum_{n \ge M} c_i r_i^n / d_n\Big| \le rac{|c_i|\,|r_i|^M}{(1-|r_i|)\,d_M}

falls under 1e-12 / (mL), L the lateral distance of the image set. Two limits apply, and past either the build is refused with the count in its message.

.. list-table::
   :header-rows: 1

   * - Limit
     - Value
   * - order m of the recurrence
     - 256 depth steps
   * - terms of one sequence
     - 1,000,000

Thicknesses without a common step, such as 2 um and :math:`5\sqrt{2}` um, recur over far more than 256 steps and are refused by the first limit. The second binds where a root comes close to the unit circle. On {2 5} um of {10 20} ohm cm it is reached at L = 20 um with a bulk of 0.00249 ohm cm, while a bulk of 0.05 ohm cm needs about 50,000 terms.

Panels
------

Each contact rectangle is split into panels graded geometrically towards its edges, where the current density is singular. Three parameters set the division, and tcl/ubiety/parameters.tcl holds them with the tuning run that chose them.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
   * - panels_across
     - panels across the shortest side of a rectangle
   * - grading
     - ratio of neighbouring panel sizes from the edge inwards
   * - largest_fraction
     - largest panel as a fraction of the least of the rectangle's shortest side, the distance to the nearest other contact, and the top layer's thickness where it is finite
   * - under_fraction
     - bottom panels over the contacts' bounding box as a fraction of T/4, on a finite chip

Collocation is at the panel centres. The potential of a uniform unit current over a panel is the integral of each image term over the rectangle, in closed form,

.. math::

   \int\!\!\int \frac{dx\,dy}{\sqrt{x^2+y^2+d^2}} = \Big[\, x\,\mathrm{asinh}\frac{y}{\sqrt{x^2+d^2}} + y\,\mathrm{asinh}\frac{x}{\sqrt{y^2+d^2}} - d\,\arctan\frac{xy}{d\sqrt{x^2+y^2+d^2}} \Big]

taken between the corners. A panel whose image lies more than ten panel sizes from the observer uses the point form.

Finite chips
------------

A stack with an insulating or backside bottom has a finite thickness T. The Green's function stays that of the layered semispace, with the last layer carried on below T, and the chip bottom is discretised as in section 2.2 of the paper. The boundary integral equation then holds over the contacts and the bottom,

.. math::

   \alpha\,\phi(x_0) + \int_{bottom} \sigma_N \frac{\partial G}{\partial z}\,\phi \, dA
   = \int_{contacts} G\, J \, dA + \int_{bottom} G\, J \, dA

with :math:`\alpha = 1` on the surface, where G already holds the mirror in the insulating top, and :math:`\alpha = 1/2` on the bottom. Three image series serve it, each built by the same series algebra:

.. list-table::
   :header-rows: 1

   * - Path
     - Spectral form
     - Prefactor
   * - surface to surface
     - :math:`F` above
     - :math:`\rho_1 / 2\pi`
   * - surface to bottom
     - :math:`e^{-kT} \prod_i (1 + K_i)\,/\,(1 + K_i \Gamma_{i+1} y_{i+1})\;/\,(1 - \Gamma_1 y_1)`
     - :math:`\rho_1 / 2\pi`
   * - bottom to bottom
     - :math:`1 + \Gamma^{up} e^{-2k(T - z_N)}`, where :math:`\Gamma^{up}` is the reflection of the layers above the last, seen from below with the surface reflecting +1, and :math:`z_N` is the top of the last layer
     - :math:`\rho_N / 4\pi`

The bottom-to-bottom series holds the direct term at depth 0. Its images and those of the surface-to-bottom series lie on a depth lattice that is shifted off the origin, so their tails are summed term by term, their depth slopes too. The surface-to-bottom series equals, by reciprocity, the series of a bottom source seen at the surface built by upward transmission, times :math:`\rho_N / 2\rho_1`, and a test compares the two.

The normal derivative of an image at depth d is its depth derivative. Its integral over a rectangle is minus the solid angle that the rectangle subtends,

.. math::

   \int\!\!\int \frac{\partial}{\partial d} \frac{dx\,dy}{\sqrt{x^2+y^2+d^2}} = -\Big[\arctan\frac{xy}{d\sqrt{x^2+y^2+d^2}}\Big]

between the corners. Between a surface observer and a bottom panel the slope carries :math:`\rho_1 / 2\pi\rho_N`, and between two bottom panels :math:`1 / 4\pi`. The direct term contributes only the 1/2 of the bottom's own row. A bottom panel far from its observer takes the point form, and the sum over the images at a lateral distance is read from a table of the image sum and its slope in the lateral distance (cubic Hermite, with a step of 1/32 of the shallowest image).

The bottom covers the contacts' bounding box and 3T beyond it on a tensor grid. Over the box its panels are at most under_fraction times T/4, and beyond it they grow by half each step to at most T/4 (design review, finding 4). Past 3T an insulating bottom carries on in frames around the box out to span_reach times the diagonal of the box, where that is farther. The far reach stops at the farthest die wall, and it is halved, at most 16 times, until the bottom's image series fit NIMAGES. A frame narrower than T/4 is not built. The frames' distances from the box grow by one ratio of at most 1 + growth, evened out so that the last frame ends exactly at the far reach, and each side of a frame is cut into panels about as long as the frame is wide. The element count of the frames therefore grows with the logarithm of the reach. tcl/ubiety/parameters.tcl holds span_reach and growth with the tuning run that chose them. Where there is a die, frame panels are cut at its walls and those outside it are dropped. With P over every element and

.. math::

   H = \begin{pmatrix} I & D_{tb} \\ 0 & I/2 + D_{bb} \end{pmatrix}

the element equations are :math:`H\Phi = P I`.

The element budget of the 300 um backside chip is 2,500 elements. Its largest proof geometry, the paper-scale strips of stacks/epi7_p0p05_backside.stack, has 1,994, 650 of them on the bottom (bin/extract.tcl on 2026-12-23), and the kernel tests hold it to the budget.

.. list-table::
   :header-rows: 1

   * - Bottom
     - Solution
     - Last node
   * - open
     - :math:`Y_e = P^{-1}` over the contacts
     - reference, the potential at infinity
   * - insulating
     - no current through the bottom: Gaussian elimination of the bottom potentials from the element equations leaves :math:`P_{tt} - D_{tb} M^{-1} P_{bt}`, :math:`M = I/2 + D_{bb}`, which is inverted over the contacts. This is the contact admittance that eliminating the bottom nodes from :math:`F^T P^{-1} H F` gives.
     - reference, the virtual reference of the semispace past the bottom's reach
   * - backside
     - every bottom element belongs to the contact named backside: :math:`Y = F^T P^{-1} H F` over the contacts and the backside
     - backside, with the virtual reference joined to it

An insulating chip has no reference. Its contact pairs are the figures that count. Past the bottom's reach the semispace carries on below the chip, so a pair's current can pass below the bottom, and the pair comes out low (design review, finding 27). In a thin slab the region past a reach R acts as a short around the contacts, whose effect on a pair a distance d apart falls about as (d/R)^2. That is why the reach grows with the contacts' span and not with T alone. The network of an insulating chip is solved twice, once with every bottom panel and once with only those that reach inside the box grown by half the bottom's reach. The change of each pair's two-terminal resistance between the two is the pair's leak. The shorter bottom ends at the outer edge of the frame that straddles half the reach, near 0.7 of it, so the leak is about what is left at the full reach, from 0.8 to 1 times it (design review, finding 53). extract_substrate refuses an insulating geometry in which any pair leaks more than leak_limit (1 %), with the pair and its figure, and writes nothing. The leak bounds the two-terminal figures. A transfer figure through a grounded contact can move about twice as much, and past a span reach of 8 the frame panels themselves move a pair by about 0.05 %. The frames make the bottom's image series reach deeper, and with the second solve a pair 250 um apart on the 10 um chip took 64 s against 8 s with no frames (design review, finding 54).

The share of each contact's short-circuit current that reaches the virtual reference is reported as well. It is no bound on the pair error, because in a slab it falls only as the inverse logarithm of the reach: a uniform 5 um chip with two 5 um squares 40 um apart has a short-circuit leak of 58 % and a pair within 0.6 % of the exact series of the same slab at a span reach of 8, where its pair leak is 0.05 % (0.74 % and 0.16 % at the span reach of 4 that the tuning run chose) (tests/kernel.test, kernel-10.19, and the probe of 2026-12-23 that preceded it). On a backside chip the potential at infinity is the backside's, so the virtual reference is joined to the backside, and the leak before that step is reported the same way. A backside chip has no frames, because past the reach its semispace ends at the backside's potential anyway.

Die walls
---------

A geometry's die line gives a die with insulating side walls. The walls are taken into account by the method of images that closes section 2.2 of the paper, with no elements on the walls. The walls repeat every source, top panel or bottom panel, as a lattice of images, and every image uses the full layered Green's function of its own plane. Along x the cell i holds the source shifted by i die widths where i is even, and mirrored in the wall X1 and shifted by i + 1 widths where i is odd, and the same holds along y.

.. list-table::
   :header-rows: 1

   * - Cell
     - Image of a source at (x, y) in the die from X1 to X2 and Y1 to Y2
   * - i even
     - x + i (X2 - X1)
   * - i odd
     - 2 X1 - x + (i + 1)(X2 - X1)
   * - j even
     - y + j (Y2 - Y1)
   * - j odd
     - 2 Y1 - y + (j + 1)(Y2 - Y1)

Ring k holds the cells with max(|i|, |j|) = k. Ring 1 is the four walls and the four corners, and near one wall or in one corner of a die whose other walls are far it holds the exact half-space or quarter-space solution. The paper mirrors a source in the one or two walls nearest to it, which on the paper's Figure 5 structure with the walls touching the strips came out 6.5 % high against the mesh, since it leaves out the image that an observer across the die sees nearest (design review, finding 36).

The lattice sum converges slowly where the die is narrow against the contact separation, because the die then carries the current as a channel. Ring 1 alone put two 10 x 20 um contacts 210 um apart in a die 20 um wide 16 % low against the mesh (finding 43). The network is therefore solved after ring 1 and again after every further ring, and rings are added until the estimated remainder of the ring sum is under the tolerance of 1e-3 for every pair's two-terminal resistance. The pairs are those between contacts and, over a backside, between a contact and the backside. The virtual reference of an insulating chip is left out, because the resistance to it grows with every ring of a closed die (from 9,784 ohm at two rings to 32,606 ohm at 22 on the 20 um die), so in a die it and the leak stand for nothing, as the table report says.

Rings of odd and even order pull the sum differently, so the remainder is estimated from the changes D over two rings, the last one and the one before it, which takes five rings. A change that keeps its sign and shrinks by the ratio r is taken either as algebraic, C k^-q with q from r, whose remainder is about D k / (2 (q - 1)), or as geometric, with the remainder D r / (1 - r), and the larger of the two is used. A change that flips its sign bounds what follows by itself, and one that does not shrink gives no estimate. The last change alone is no bound, since on the 20 um die a last change under 1e-3 left 0.24 % of the sum out, and on a die 10 um wide with contacts 1,000 um apart 2.7 % (design review, finding 57). After 100 rings the extraction fails with the ring count, and before a ring that would bring the image evaluations, elements squared times the cells out to that ring, past 4e10 it fails with that count. The tuning geometries take five or six rings and the 20 um die 20, which reads +0.65 % against its mesh and 0.05 % under the sum at 100 rings. Dies much longer than they are wide reach the limits: in a die 10 um wide, contacts 500 um apart take 74 rings (96 s on three cores), where the estimate is low by up to three times, and 1,000 um apart are refused at 100 rings with an estimated remainder of 0.75 % (signoff/pending).

The tolerance was chosen by the tuning run ``tclsh scripts/tune_rings.tcl 1e-3 3e-3`` on the tuning geometries of epi22_bulk3p5 and the 20 um die of the tests (results/tuning).

The image series are built for the lateral distance of the elements themselves, the diagonal of their box. A wall image farther than that from its observer is read from far tables of the image sum, in point form, over a grid of 32 points per factor e of the distance out to the farthest image of the ring limit. There the tail of the image series is summed term by term until the bound on its remainder falls under 1e-13 of the first image's term. The images of a wide die's far walls therefore no longer size the image series, and a pair in a 5 mm die on epi7_p0p05 gives its value with no die to 1e-10 (finding 42).

Where there is a die, P is filled entry by entry, because the image of a far panel can lie near the observer. A die ends the bottom of a finite chip at its walls, where the images of the bottom panels stand for the mirrored bottom. Where the die is wider than the bottom's reach beyond the contacts, the bottom stops at the reach as with no die. An end panel of the bottom under a quarter of its neighbour is joined to it.

A contact must lie inside the die. It may touch a wall, and one that crosses a wall or lies outside the die is refused. A die line on an open bottom is refused too, because the column under a die has no potential at infinity. The kernel itself takes a die on an open bottom, and its tests hold a source near one wall or two walls of a uniform stack, the other walls 1e9 um away, against the exact half-space and quarter-space solutions.

Matrices
--------

The exact network takes at most 16,000 elements, and extract_substrate refuses a geometry past that with its element count. It never forms :math:`P^{-1}`. P is filled in parallel over columns with OpenMP, factored once by LAPACK's Cholesky (dpotrf) and solved for the columns of F (dpotrs), from Debian's threaded OpenBLAS, because Eigen 3.4's own LLT runs on one core. The insulating elimination below takes its LU factor from LAPACK as well (dgesv). One uniform contact of 12,000 elements took 17.7 s on 2 cores against 73 s with Eigen's own LLT, and one of 16,000 elements took 40.6 s on 2 cores and 18.2 s on 8, with a peak of 3.9 GB (tclsh scripts/time_exact.tcl on commit 96e365e, taskset to the cores, on a machine shared with two other jobs of two cores). P is made symmetric as :math:`(P + P^T)/2`, and its asymmetry before that step is reported. On an open bottom H is the identity and the element admittance matrix is :math:`Y_e = P^{-1}`. The incidence matrix F groups the elements of a contact, and :math:`Y = F^T Y_e F`. The virtual reference node is appended as one more row and column so that every row and column sums to zero (equation 7 of the paper). On an open bottom it stands for the potential at infinity.

Every resistance that the project reports between two contacts is a two-terminal resistance: one volt between them, every other contact and the reference floating. The pair table takes them all from one inverse Z of the Laplacian with its best-joined node g grounded, :math:`R_{ij} = Z_{ii} + Z_{jj} - 2 Z_{ij}` and :math:`R_{ig} = Z_{ii}`. A network that is not joined, or whose grounded Laplacian is not positive definite, takes each pair from the Laplacian with one terminal grounded, over the part of the network connected to the other, so a terminal that the network does not reach gives inf. Resistance to the reference is found the same way. The direct resistances :math:`-1/Y_{ij}` and the short-circuit resistance :math:`R_{is} = 1/Y_{ii}` of the paper's Table 1 are reported beside them.

Approximate Schur inversion
---------------------------

reduce_substrate builds a banded network by the approximate inversion of positive definite matrices specified on a multiple band, which section 2.3 of the paper uses. The contacts are ordered along a scanline by the x, then the y, of their centres of area. The band b counts contacts, as the Schur window of the paper's Table 1 does. A window holds every element of b consecutive contacts of the scanline, so there are n - b + 1 windows for n contacts, and each overlaps the next in b - 1 contacts. The approximate inverse of the banded matrix A is

.. math::

   Q = \sum_k \left(A_{W_k}\right)^{-1} - \sum_k \left(A_{W_k \cap W_{k+1}}\right)^{-1},

each inverse placed at the rows of its window. Q is the inverse of the maximum-entropy completion of A on the band. It is zero between elements of contacts more than b - 1 apart, and its inverse agrees with A on every entry of the band. The grouped admittance :math:`F^T Q H F` is summed window by window, so Q itself is never formed. A window takes over the entries of the one before it and fills only the rows of its newest contact, so P is filled once on the band and nowhere else. On an open stack the windows cost N w^2 in time and w^2 in memory for w elements in the widest window. Beside them the element list grows as N, and the contact matrices (the grouped admittance and Y) are held dense, so they grow as the square of the contact count (design review, finding 69). The surface image series is sized by the diagonal of the widest window. b = n is the exact network, and b = 1 joins each contact to the reference alone, so that its direct resistance to the reference equals its short-circuit resistance.

The bottom of a finite chip is never banded (design review, second round, finding 14). On an insulating chip the bottom is eliminated exactly first, and the band applies to the top matrix that remains, :math:`S = P_{tt} - D_{tb} (I/2 + D_{bb})^{-1} P_{bt}`. Only the band of S is formed. On a backside chip every bottom element is in every window, as the backside contact that couples to all of them, and H enters through the right-hand side as in the exact network. The pair leak of an insulating chip is measured by a second banded solve with the bottom ended at half its reach, as for the exact network, which fills the band a second time. Two contacts that share no window meet through the reference alone, and on an insulating chip the reference conductances are the leak past the bottom's end, so such a pair moves with the bottom's end by about as much as the reference leak of the band (1.3 % for every pair of five strips on the 10 um chip at b = 1, against 0.018 % at most for the exact network). The leak limit therefore judges only pairs that share a window, and the others are reported. The bottom is not banded, so its cost does not follow the band. On a backside chip every window and overlap factors the whole bottom again, and on an insulating chip the blocks between the bottom and every top element are held whole, N times the bottom's elements, and nothing refuses that size before the fill (design review, finding 68, and signoff/pending, ubiety:reduce:finite-bottom-cost). The banded path takes no die yet (signoff/pending, ubiety:reduce:die).

The window matrices are factored by LAPACK's Cholesky. A window's rows run from its newest contact to its oldest, so its overlap with the next window is its leading block, and one factor serves both. OpenBLAS takes one thread for a window under 2,000 elements, because small factors come one after another between parallel fills. A window of more than 16,000 elements is refused. The inverse of Q must reproduce A on the band, and every reduction of up to 4,000 elements in all checks it. The check inverts each window and overlap explicitly, sums them into Q, inverts Q and reports the largest of :math:`|(Q^{-1})_{ij} - A_{ij}| / \sqrt{A_{ii} A_{jj}}` over the band as band_residual. It is taken on A and Q, before any product with H, because :math:`H^{-1}` times the completion differs from P even at b = n. A window whose overlap inverse is not subtracted leaves a residual of 0.5 to 0.8 wherever a window overlaps the next, which is every band strictly between 1 and n, and band 1 on a backside chip, whose bottom is the overlap (tests/faults/schur_overlap.patch). The check sees the inversion of the windows as they were filled and not the fill itself, so a band filled wrong the same way in every window passes it. The fill is held by the full band against the exact network, and on a single layer, where no image series depends on the window, by the banded Y against :math:`F^T Q F` with Q the approximate inverse of the exact path's own P (tests/band.test, band-3.1 and band-3.10). A window that is not positive definite is refused with its first and last contact along the scanline. The row band_residual of signoff/substrate.toml judges the bench bin/band_residual.tcl against 1e-8.
