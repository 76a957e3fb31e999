File formats
============

Stack and geometry files are Tcl scripts. Each is evaluated one command at a time in a safe interpreter that knows only the words below, so any other word, a missing or negative value, or an unbalanced brace is an error that names the file and line (``stacks/x.stack:3: invalid command name "substrate"``). Lengths are in micrometres and resistivities in ohm centimetres, as in the paper.

Stack file
----------

::

    stack epi7_p0p05_open
    layer epi  -thickness 7 -resistivity 15
    layer bulk -resistivity 0.05
    bottom open

.. list-table::
   :header-rows: 1

   * - Word
     - Arguments
     - Rule
   * - stack
     - name
     - once
   * - layer
     - name, ``-thickness UM``, ``-resistivity OHMCM``
     - from the top down, every layer before the bottom line; values positive
   * - bottom
     - open, insulating or backside
     - once, after the layers
   * - well
     - ``-sheet OHMS -depth UM``
     - optional, the n-well of the VPB network

With an open bottom the last layer is semi-infinite and must have no thickness. With an insulating or backside bottom every layer needs one, and the chip thickness is their sum.

.. list-table:: Stacks of this release
   :header-rows: 1

   * - File
     - Layers from the top
     - Bottom
   * - stacks/uniform15.stack
     - 15 ohm cm
     - open
   * - stacks/epi7_p0p05_open.stack
     - 7 um of 15 ohm cm on 0.05 ohm cm
     - open
   * - stacks/epi7_p0p05_backside.stack
     - 7 um of 15 ohm cm on 293 um of 0.05 ohm cm
     - backside
   * - stacks/epi20_7um_bB_open.stack
     - 7 um of 20 ohm cm on B ohm cm
     - open
   * - stacks/epi20_7um_bB_t10.stack
     - 7 um of 20 ohm cm on 3 um of B ohm cm
     - insulating
   * - stacks/epi20_7um_bB_t300.stack
     - 7 um of 20 ohm cm on 293 um of B ohm cm
     - insulating
   * - stacks/epi20_5um_b3p5_open.stack
     - 5 um of 20 ohm cm on 3.5 ohm cm
     - open
   * - stacks/epi15_5um_b0p05_open.stack
     - 5 um of 15 ohm cm on 0.05 ohm cm
     - open

The epi20_7um stacks are those of the paper's Figure 4, with B one of 0p05, 1 and 100 (0.05, 1 and 100 ohm cm).

The two 5 um stacks carry the five contacts of the paper's Table 1 in the band study (results/schur). The paper gives that structure a 5 um epilayer and nothing more, so their resistivities are the project's own choice, taken from the paper's other structures: 20 on 3.5 ohm cm as in its Figures 5 and 6, and 15 on 0.05 ohm cm as in its Figure 9 and the epi7_p0p05 stacks.

Geometry file
-------------

::

    geometry strips_d30
    contact c1 -box {-25 -50 -15 50}
    contact c2 -box {15 -50 25 50}
    die -box {-200 -200 200 200}

A contact is a rectangle {x1 y1 x2 y2} with x1 < x2 and y1 < y2, and its name is used once. Contacts may touch but must not overlap with positive area. The die line is optional and must enclose every contact. The origin may be anywhere.

The contact list that extract_substrate takes with ``-contacts`` has one element ``{name x1 y1 x2 y2}`` a rectangle. A name may repeat there, and its rectangles then form one contact, as the diffusion shapes of one device will when extract_contacts is built.
