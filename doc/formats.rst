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

Subcircuit file
---------------

write_substrate_spice writes a network as one SPICE subcircuit of resistors, which a deck takes with ``.include``::

    * substrate resistor network of taps5 on stack epi7_p0p05_backside, banded network of 5 contacts, band 2, written by write_substrate_spice (package ubiety)
    .subckt substrate_taps5 a1 a2 t1 t2 v1 backside
    r1 a1 t1 8.03393e+05
    r2 a1 v1 6.74927e+05
    r3 a1 backside 7.86855e+04
    ...
    .ends

The first line is a comment that names the geometry, the stack and the network and says that write_substrate_spice wrote it. On an open or insulating stack a second comment line names the internal node of the virtual reference. The subcircuit is named substrate_BLOCK after the geometry. Every resistor line is ``rK NODE NODE OHMS``, numbered from r1, with the value to six significant digits (``%.5e``). The file holds no multiplier (m=), no continuation line and no element other than resistors.

.. list-table:: Nodes of the subcircuit
   :header-rows: 1

   * - Node
     - Kind
     - Name
   * - a contact
     - port, in dictionary order of the port names
     - the contact's name with every character other than a letter, digit or underscore made ``_``, and ``c_`` put in front of a name that does not start with a letter or that is gnd
   * - the backside (backside stack)
     - port, last
     - backside
   * - the virtual reference (open and insulating stacks)
     - internal
     - ``_reference``

The contact names are changed because ngspice takes 0 and gnd for the global ground even inside a subcircuit. No port starts with an underscore, so the internal node cannot meet a port. ngspice does not tell upper from lower case in a node name, so two contacts whose ports differ only in case are one node to it.
