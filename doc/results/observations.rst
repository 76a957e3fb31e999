Separation and sidewalls: the paper's Figures 5 and 6
=====================================================

Section 3.1 of the paper (Extraction of Circuit Models for Substrate Cross-talk) makes two observations on pairs of strip contacts. The resistance between two strips stops changing with their separation beyond about four epi thicknesses, which is the rule of thumb that the paper takes from Su et al. (its reference [4]) and confirms with its Figure 6. The sidewalls of the die can be neglected once every contact is more than about twice the epi thickness from them, which the paper reads from its Figure 5 (negligible beyond 40 um on a 22 um epi). proof/observations.tcl recomputes both with the extractor, and the sidewall curve also with the committed proof meshes. These are comparisons with the paper and not gates.

Run: ``tclsh proof/observations.tcl`` on commit 3b6f397, 2026-12-23, with UBIETY_WORKERS=3, so that three single-threaded extractions ran at a time (proof/results/observations_report.txt). The 120 extractions took 1,136 s of wall time. Every resistance on this page is the c1-c2 two-terminal resistance.

Criteria
--------

Both criteria were fixed before the run and use the same limit of 1 %. A curve whose last step (or last point) already fails gets no number and is reported as never.

.. list-table::
   :header-rows: 1

   * - Figure
     - Criterion
   * - Saturation separation
     - The least sampled separation :math:`s_k` from which every later step changes R by less than 1 % per epi thickness t of added separation, :math:`|R_{i+1} - R_i| / R_i \cdot t / (s_{i+1} - s_i) < 0.01` for every :math:`i \ge k`.
   * - Negligible wall distance
     - The least sampled wall distance :math:`D_k` from which every later R is within 1 % of the same structure with no die, :math:`|R_i - R_{ref}| / R_{ref} < 0.01` for every :math:`i \ge k`.

Both finders are in proof/saturation.tcl, with their tests in tests/observations.test.

Separation
----------

Two 10 by 100 um strips lie side by side at separation s on an epi of 10, 20 or 40 ohm cm and 1.04, 4.15 or 16.6 um, over a bulk of 3.5 ohm cm. The bulk has an open bottom and there is no die, because the paper computes its Figure 6 with its infinite-thickness method. The separations are 1, 1.5, 2, 3, 4, 5, 6, 8, 10, 12, 16 and 20 epi thicknesses. None is under one thickness, because the panel size follows the gap and the 1.04 um epi would then pass the element cap of 12,000. An extraction took 10,800 elements and up to 103 s on the 1.04 um epi, 2,040 elements and up to 1.4 s on 4.15 um, and 1,088 elements and up to 0.3 s on 16.6 um.

The saturation separation of each curve, in micrometres and in epi thicknesses t:

.. list-table::
   :header-rows: 1

   * - Epi
     - 10 ohm cm
     - 20 ohm cm
     - 40 ohm cm
   * - 1.04 um
     - 16.64 um (16 t)
     - 12.48 um (12 t)
     - 8.32 um (8 t)
   * - 4.15 um
     - 41.5 um (10 t)
     - 33.2 um (8 t)
     - 20.75 um (5 t)
   * - 16.6 um
     - 99.6 um (6 t)
     - 66.4 um (4 t)
     - 49.8 um (3 t)

.. image:: observations_separation.png
   :alt: c1-c2 resistance against separation for the nine epi layers

The resistance in ohm against the separation in epi thicknesses, with a column for each epi thickness (um) and resistivity (ohm cm):

::

    s/t         1.04/10      1.04/20      1.04/40      4.15/10      4.15/20      4.15/40      16.6/10      16.6/20      16.6/40
    1            412.19      620.184      1006.23      736.743      1318.91      2459.49       1237.8      2407.95      4736.46
    1.5         432.892      641.024      1029.07       785.39      1382.77      2551.62       1326.6      2553.62      4991.19
    2           448.953      656.643       1045.2       819.81      1423.99      2605.07      1380.68      2633.53      5119.16
    3           474.245      680.817      1069.15      867.979      1476.92      2666.02      1442.44      2713.16      5230.12
    4           494.591      700.265      1088.13      902.066      1512.24      2703.11      1477.07      2752.14      5275.74
    5           511.968          717      1104.47      928.466      1539.06      2730.34      1499.62      2775.87      5300.95
    6           527.267      731.844      1119.03      949.932      1560.72      2752.15      1515.65      2792.29      5317.72
    8            553.42      757.433      1144.27      983.257      1594.29      2785.85       1537.1      2813.97      5339.54
    10          575.317      779.026      1165.68      1008.24      1619.45      2811.11      1550.85      2827.78      5353.37
    12          594.142      797.685      1184.25      1027.81      1639.14      2830.87       1560.4      2837.37      5362.97
    16          625.234       828.65      1215.17      1056.59       1668.1      2859.94      1572.81       2849.8       5375.4
    20          650.166      853.581      1240.14      1076.78      1688.39      2880.29      1580.49      2857.49       5383.1

Every curve saturates within the sampled range, at 3 to 16 epi thicknesses. Only the 16.6 um epi of 20 ohm cm saturates at the paper's four thicknesses. In micrometres the saturation separation grows with the epi thickness, from 8 to 17 um on 1.04 um to 50 to 100 um on 16.6 um, so the distance is mainly set by the epi thickness, as the paper observes, but it is not a fixed multiple of it. From 1 to 20 thicknesses R rises by 58 % on 1.04 um of 10 ohm cm and by 14 % on 16.6 um of 40 ohm cm. The likely reason is the spreading in the bulk, which goes on over lengths set by the 100 um strips and not by the epi, and which carries a larger part of R on a thin epi or on one whose resistivity is close to the bulk's. A criterion per epi thickness then takes more thicknesses to be met.

Sidewalls
---------

The strips c1 {-25 -50 -15 50} and c2 {15 -50 25 50} lie on epi22_bulk3p5 (22 um of 20 ohm cm on 278 um of 3.5 ohm cm, insulating bottom) in a die whose walls are D um from the contacts' bounding box on every side, and with no die as the reference. The extractor takes the walls into account by images (reference manual, method, Die walls). The mesh values are the committed results of the proof meshes (fig5_d0 to fig5_d80 and fig5_nodie under proof/results/epi22_bulk3p5), which cover every distance but 120 um. At the commit of the run they were all held-out results. Seven of them (0, 5, 10, 20, 40 and 80 um and no die) had been read when the image set of the walls was chosen, and they are tuning geometries from commit e1ce03f on, so only the points at 2.5, 15, 30 and 60 um are an independent check of the walls. The script looks a result up in either set. The error is (extractor - mesh) / mesh, and the last column is the extractor against its own value with no die.

.. list-table::
   :header-rows: 1

   * - D (um)
     - D / t
     - Extractor (ohm)
     - Mesh (ohm)
     - Error
     - Against no die
   * - 0
     - 0
     - 4,331.82
     - 4,234.23
     - +2.305 %
     - +57.023 %
   * - 2.5
     - 0.114
     - 3,791.57
     - 3,717.46
     - +1.994 %
     - +37.440 %
   * - 5
     - 0.227
     - 3,465.93
     - 3,407.73
     - +1.708 %
     - +25.636 %
   * - 10
     - 0.455
     - 3,116.88
     - 3,073.98
     - +1.396 %
     - +12.983 %
   * - 15
     - 0.682
     - 2,954.82
     - 2,920.37
     - +1.180 %
     - +7.109 %
   * - 20
     - 0.909
     - 2,873.82
     - 2,842.89
     - +1.088 %
     - +4.172 %
   * - 30
     - 1.36
     - 2,806.75
     - 2,780.42
     - +0.947 %
     - +1.741 %
   * - 40
     - 1.82
     - 2,783.58
     - 2,757.82
     - +0.934 %
     - +0.901 %
   * - 60
     - 2.73
     - 2,768.68
     - 2,745.52
     - +0.844 %
     - +0.361 %
   * - 80
     - 3.64
     - 2,763.93
     - 2,740.12
     - +0.869 %
     - +0.189 %
   * - 120
     - 5.45
     - 2,760.74
     -
     -
     - +0.073 %
   * - no die
     -
     - 2,758.72
     - 2,735.82
     - +0.837 %
     -

.. image:: observations_sidewall.png
   :alt: c1-c2 resistance against wall distance, extractor and mesh, with the values with no die

The walls change R by less than 1 % from D = 40 um (1.82 epi thicknesses) on, by the extractor and by the mesh alike, against the paper's about two thicknesses and its 40 um. At 30 um they are still 1.74 % and 1.63 % above their values with no die. The extractor is high against the mesh by 2.3 % with the walls touching the contacts, the case in which the paper found the largest error of its own wall images (about 3 %). The error falls with the distance to between 0.84 and 0.95 % from 30 um on, close to the 0.84 % that the extractor has with no die at all. On the four independent points it is +1.99 % at 2.5 um, +1.18 % at 15 um, +0.95 % at 30 um and +0.84 % at 60 um.
