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

Images are summed term by term while their depth is under ten times the largest lateral distance of the problem (the diagonal of the contacts' bounding box), and at most NIMAGES of them. The rest of the series is added in closed form. Far out the weights form a geometric sequence :math:`w_n = c r^n` on depths :math:`d_n = nD`, so the tail is

.. math::

   \sum_{n>N} \frac{w_n}{\sqrt{\rho^2+d_n^2}} \approx \frac{c}{D}\Big(-\ln(1-r) - \sum_{n\le N}\frac{r^n}{n}\Big) - \frac{\rho^2 c}{2D^3}\Big(\mathrm{Li}_3(r) - \sum_{n\le N}\frac{r^n}{n^3}\Big)

This matters on epi7_p0p05_open, where K = -0.9934 and the weights are still 0.27 at n = 300. A constant tail leaves every resistance between two contacts unchanged, because their net current is zero, but it moves every resistance to the reference.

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

Collocation is at the panel centres. The potential of a uniform unit current over a panel is the integral of each image term over the rectangle, in closed form,

.. math::

   \int\!\!\int \frac{dx\,dy}{\sqrt{x^2+y^2+d^2}} = \Big[\, x\,\mathrm{asinh}\frac{y}{\sqrt{x^2+d^2}} + y\,\mathrm{asinh}\frac{x}{\sqrt{y^2+d^2}} - d\,\arctan\frac{xy}{d\sqrt{x^2+y^2+d^2}} \Big]

taken between the corners. A panel whose image lies more than ten panel sizes from the observer uses the point form.

Matrices
--------

P is made symmetric as :math:`(P + P^T)/2`, and its asymmetry before that step is reported. The element admittance matrix is :math:`Y_e = P^{-1}` (H is the identity on an open bottom), the incidence matrix F groups the elements of a contact, and :math:`Y = F^T Y_e F`. The virtual reference node is appended as one more row and column so that every row and column sums to zero (equation 7 of the paper). On an open bottom it stands for the potential at infinity.

Every resistance that the project reports between two contacts is a two-terminal resistance: one volt between them, every other contact and the reference floating. It is found from the full Laplacian with one terminal grounded, over the part of the network connected to the other, so a terminal that the network does not reach gives inf. Resistance to the reference is found the same way. The direct resistances :math:`-1/Y_{ij}` and the short-circuit resistance :math:`R_{is} = 1/Y_{ii}` of the paper's Table 1 are reported beside them.
