Commands
========

The commands are in the namespace ``::ubiety`` of the package ``ubiety``. The package loads the kernel from build/kernel/ubiety_kernel.so, which ``make kernel`` builds.

::

    lappend auto_path tcl
    package require ubiety
    ::ubiety::define_stack stacks/uniform15.stack
    set handle [::ubiety::extract_substrate -geometry tests/cases/proof/heldout/uniform15/cell_three.geom]
    puts [::ubiety::report_substrate $handle]

define_stack
------------

``define_stack FILE`` reads a stack file, keeps the stack under its name and makes it the current stack. It returns the name.

extract_substrate
-----------------

``extract_substrate ?-stack NAME? (-geometry FILE | -contacts LIST) ?-name NAME? ?-out DIR?`` panels the contacts with the parameters of tcl/ubiety/parameters.tcl, forms the contact admittance matrix with the virtual reference node, and returns a handle. It writes P, F and the admittance matrix to DIR (default build/GEOMETRY) as substrate_STACK.P (little-endian doubles, row-major), substrate_STACK.F and substrate_STACK.Y.

On a finite chip P covers the bottom elements too, and their lines of F read ``bottom``. The last row and column of Y are the reference node, or on a backside chip the backside.

``read_matrices PREFIX`` reads the three files back for the later steps and returns a dict with contacts (the contact index of each element, or bottom), panel (P, row-major) and admittance (the rows of Y). A P file whose size is not that of the elements in F, a line of F that is neither a contact index nor bottom, or a row of Y that is not a full row of numbers is refused with the file and line.

.. list-table:: Figures of an extraction
   :header-rows: 1

   * - Figure
     - Meaning
   * - two-terminal
     - resistance with one volt between two contacts, or a contact and the last node (the reference, or the backside), every other node floating
   * - direct
     - -1/Y_ij, the direct resistance of the paper's Table 1
   * - R_is
     - 1/Y_ii, the short-circuit resistance of a contact with every other node at zero
   * - elements
     - panels over all contacts, and over the chip bottom of a finite chip
   * - leak
     - on a finite chip, the percentage of a contact's short-circuit current that reaches the virtual reference, which the chip itself does not have
   * - explicit images
     - images summed term by term, at most NIMAGES (a constant of the kernel)
   * - asymmetry
     - largest abs(P_ij - P_ji) over the largest entry of P, before P is made symmetric
   * - wall rings
     - in a die, the rings of wall images summed, and the largest relative change of a pair's resistance that the last one made (at most wall_tolerance, 1e-3)

A pair that the network does not connect has a two-terminal resistance of inf.

report_substrate
----------------

``report_substrate ?-format table|list? HANDLE`` returns the pair table. The list format is read by the proof and by scripts, one item a line. This is the output of ``tclsh bin/extract.tcl -stack stacks/uniform15.stack -geometry tests/cases/proof/heldout/uniform15/cell_three.geom -format list``, run on 2026-12-23 (seconds is the extraction time of that run, memory the peak resident memory of the process in kB, which bin/extract.tcl adds)::

    geometry cell_three
    stack uniform15
    contacts c1 c2 c3
    elements 864
    seconds 0.042
    pair c1 c2 110903.156
    pair c1 c3 113318.561
    pair c1 reference 65859.3125
    pair c2 c3 107824.437
    pair c2 reference 65108.7541
    pair c3 reference 55170.9813
    memory 20920

On a backside chip the last node of the pairs is named backside. On an insulating chip a line ``leak CONTACT PERCENT`` follows the pairs for each contact. A geometry with a die line has a line ``wall_rings N`` after seconds. A die whose rings do not settle within wall_ring_limit (100) is refused with the ring count.

bin/extract.tcl
---------------

``tclsh bin/extract.tcl -stack FILE -geometry FILE ?-format table|list? ?-out DIR?`` runs define_stack, extract_substrate and report_substrate and prints the report. It exits with 1 and a message on stderr on any error.
