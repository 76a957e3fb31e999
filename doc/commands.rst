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

``extract_substrate ?-stack NAME? (-geometry FILE | -contacts LIST) ?-name NAME? ?-out DIR?`` panels the contacts with the parameters of tcl/ubiety/parameters.tcl, forms the contact admittance matrix with the virtual reference node, and returns a handle. P, H and F stay in memory. Only when -out DIR is given are P, F and the admittance matrix written to DIR as substrate_STACK.P (little-endian doubles, row-major), substrate_STACK.F and substrate_STACK.Y, and the result's matrices entry then holds that prefix. They are not written by default because a dense P of a proof geometry can take several hundred MB (589 MB for strips_d120 on the 10 um chips), and a tree over 3 GB makes signoff run every spec row a second time.

On a finite chip P covers the bottom elements too, and their lines of F read ``bottom``. The last row and column of Y are the reference node, or on a backside chip the backside. More than 16,000 elements in all, top and bottom, are refused with the element count, which is the cap of the exact path. reduce_substrate takes larger blocks.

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

reduce_substrate
----------------

``reduce_substrate ?-stack NAME? (-geometry FILE | -contacts LIST) -band B ?-name NAME? ?-out DIR?`` sets up the kernel exactly as extract_substrate does and forms the banded network by the approximate Schur inversion (reference manual, method) in place of the full inverse. The contacts are ordered along a scanline by the x, then the y, of their centres of area, and a window holds every element of B consecutive contacts. A contact is therefore joined to the contacts less than B places from it along the scanline and to the reference, and the network has far fewer resistors than the full one. B = 1 joins every contact to the reference alone, and B equal to the contact count gives the full network. The bottom of a finite chip is never banded.

B must be a whole number from 1 to the contact count (the distinct contact names). Any other value, or a missing -band, is refused with the value and the range. The kernel refuses a window of more than 16,000 elements and, for now, a geometry with a die line. On an insulating chip the leak limit judges only the pairs that share a window. Pairs farther apart along the scanline meet through the reference alone, whose conductances are the leak past the bottom's end, so their leak is reported in pair_leak and not refused, and the reference leak is that of the band.

Every reduction of at most 4,000 elements, top and bottom, measures band_residual, the largest relative difference on the band between the banded matrix and the inverse of its approximate inverse (reference manual, method). The specification requires it to be under 1e-8 (::ubiety::parameters::band_residual_limit), and the report says whether it is.

Given -out DIR, reduce_substrate writes substrate_STACK_bB.F and substrate_STACK_bB.Y to DIR, and nothing without it. No P file is written, because only the band of P is filled, so read_matrices does not read these.

Both commands put these keys in the result beside those of an extraction, and report_substrate prints them:

.. list-table:: Keys of the band
   :header-rows: 1

   * - Key
     - Full network (extract_substrate)
     - Reduced network (reduce_substrate)
   * - network
     - full
     - reduced
   * - band
     - the contact count
     - B
   * - band_checked
     - 0
     - 1 when band_residual was measured
   * - band_residual
     - empty
     - the largest relative difference on the band, or empty when not measured
   * - window_elements
     - the element count
     - the elements of the largest window
   * - resistors
     - the non-zero off-diagonal entries of the upper triangle of Y, contacts and reference, which is the resistor count of a written subcircuit
     - the same
   * - scanline
     - the contact names in scanline order
     - the same

report_substrate
----------------

``report_substrate ?-format table|list? HANDLE`` returns the pair table. The list format is read by the proof and by scripts, one item a line. This is the output of ``tclsh bin/extract.tcl -stack stacks/uniform15.stack -geometry tests/cases/proof/heldout/uniform15/cell_three.geom -format list``, run on 2026-12-24 with the kernel of the banded path (seconds is the extraction time of that run, memory the peak resident memory of the process in kB, which bin/extract.tcl adds)::

    geometry cell_three
    stack uniform15
    contacts c1 c2 c3
    elements 864
    seconds 0.048
    pair c1 c2 110903.156
    pair c1 c3 113318.561
    pair c1 reference 65859.3125
    pair c2 c3 107824.437
    pair c2 reference 65108.7541
    pair c3 reference 55170.9813
    network full
    band 3
    band_checked 0
    band_residual none
    window_elements 864
    resistors 6
    scanline c1 c2 c3
    memory 27364

On a backside chip the last node of the pairs is named backside. On an insulating chip a line ``leak CONTACT PERCENT`` follows the pairs for each contact. A geometry with a die line has a line ``wall_rings N`` after seconds. A die whose rings do not settle within wall_ring_limit (100) is refused with the ring count.

The seven lines from network to scanline come last, in that order, for the full and the reduced network alike. They carry the keys of the band above. band_residual is printed with 17 significant digits, or as ``none`` when it was not measured.

In the table format a reduced network has a line after the parameters with the band, the elements of the largest window, the resistors and band_residual. It says whether band_residual is within the limit of 1e-8 or over it, and, for a reduction of more than 4,000 elements, that it was not measured.

write_substrate_spice
---------------------

``write_substrate_spice ?-file FILE? HANDLE`` writes the network of an extract_substrate or reduce_substrate result as a subcircuit file (reference manual, file formats) and returns a summary. It writes one resistor of :math:`R = -1/Y_{ij}` for every non-zero entry above the diagonal of the admittance matrix, so the count equals the result's resistors. The contacts are the ports in dictionary order whatever their order in the geometry, with the backside last on a backside stack, and the virtual reference of an open or insulating stack is an internal node. The default file is substrate_STACK.spice for a full network and substrate_STACK_bB.spice for a reduced one, in build/GEOMETRY, or in the -out DIR of the extraction where one was given.

A conductance that comes out negative (a positive :math:`Y_{ij}`) is written as a negative resistance and counted. It is never clipped, because the matrix stays positive definite and a clipped value would change the network.

.. list-table:: Summary of write_substrate_spice
   :header-rows: 1

   * - Key
     - Value
   * - file
     - the file written
   * - subcircuit
     - substrate_BLOCK
   * - ports
     - the ports in order
   * - contacts
     - the contact of each port (backside for the backside)
   * - resistors
     - the resistors written
   * - negative
     - the resistors of negative value among them
   * - bytes
     - the size of the file

These are refused with a message that names the handle or the contacts:

* a handle that names no result,
* a result that is not a dict, lacks one of geometry, stack, contacts, bottom, network, band and admittance, or whose admittance is not (n + 1)^2 numbers or not symmetric,
* two contacts whose ports ngspice would take for one node (Tap and tap, or a.b and a_b),
* a contact whose port would be backside on a backside stack.

This is the file that the session below wrote. It was run on commit 2fc3294 with OMP_NUM_THREADS=2::

    lappend auto_path tcl
    package require ubiety
    ::ubiety::define_stack stacks/epi7_p0p05_backside.stack
    set handle [::ubiety::reduce_substrate -geometry tests/cases/schur/taps5.geom -band 2]
    ::ubiety::write_substrate_spice $handle

The command returned ``file .../build/taps5/substrate_epi7_p0p05_backside_b2.spice subcircuit substrate_taps5 ports {a1 a2 t1 t2 v1 backside} contacts {a1 a2 t1 t2 v1 backside} resistors 9 negative 0 bytes 429``, and the file reads::

    * substrate resistor network of taps5 on stack epi7_p0p05_backside, banded network of 5 contacts, band 2, written by write_substrate_spice (package ubiety)
    .subckt substrate_taps5 a1 a2 t1 t2 v1 backside
    r1 a1 t1 8.03393e+05
    r2 a1 v1 6.74927e+05
    r3 a1 backside 7.86855e+04
    r4 a2 t2 1.24650e+06
    r5 a2 v1 8.79829e+05
    r6 a2 backside 1.08759e+05
    r7 t1 backside 1.20830e+05
    r8 t2 backside 1.15335e+05
    r9 v1 backside 1.02557e+05
    .ends

The band of two joins each contact to its neighbours along the scanline (t1, a1, v1, a2, t2) and to the backside, and the resistors are the direct resistances of the pair table of bin/reduce.tcl below.

measure_substrate_spice
-----------------------

``measure_substrate_spice ?-folder DIR? FILE`` reads a subcircuit that write_substrate_spice wrote and measures the two-terminal resistance of every pair of its ports in ngspice 45. It returns ``{FROM TO OHMS}`` for each pair, in port order. The virtual reference is not a port, so its pairs are not measured, while on a backside stack the pairs of a contact and the backside are.

The deck holds one instance of the subcircuit a pair, with a current source of 1 A into the first port, the second port grounded and every other port floating. One operating point solves every instance, and the voltage of the driven port is the pair's resistance. ngspice runs once, in batch mode and on one thread (OMP_NUM_THREADS=1), in the run folder DIR (default FILE without .spice, followed by ``_readback``). The folder holds deck.cir, a copy of the subcircuit as substrate.spice and the output as ngspice.log. The deck repeats the network for every pair, so it is meant for blocks of tens of contacts.

The readback is strict and never defaults a value. These fail it with a message that names the line, the file or the log:

* a subcircuit line other than a comment, .subckt, a resistor or .ends, or a resistor whose value is not a non-zero number,
* a subcircuit with one port,
* ngspice missing from PATH, or a non-zero exit of ngspice,
* an output line that holds error, warning, singular or a like word, or that the reader does not know,
* a voltage that is missing, given twice or not a number.

The readback of the taps5 file above differs from the two-terminal resistances of the extraction by 3.7e-6 relative at most (the same run), which is the rounding of the resistors to six digits. tests/spice.test holds it to 1e-4 for a full and a reduced network on an open and on the backside stack.

bin/extract.tcl
---------------

``tclsh bin/extract.tcl -stack FILE -geometry FILE ?-format table|list? ?-out DIR? ?-spice FILE?`` runs define_stack, extract_substrate and report_substrate and prints the report. It exits with 1 and a message on stderr on any error.

With -spice FILE it also runs write_substrate_spice to FILE and prints where the subcircuit went, after the report and before the peak memory. The table format gives a line such as ``subcircuit substrate_cell_three written to build/cell_three/substrate_uniform15.spice: 3 ports, 6 resistors, 0 of them negative, 397 bytes``, and the list format a line ``spice FILE``. Without -spice the output is as above. ``make run`` gives ``-spice build/cell_three/substrate_uniform15.spice``.

bin/reduce.tcl
--------------

``tclsh bin/reduce.tcl -stack FILE -geometry FILE -band B ?-format table|list? ?-out DIR? ?-spice FILE?`` runs define_stack, reduce_substrate and report_substrate in the same way, and takes -spice as bin/extract.tcl does. This is its output for ``tclsh bin/reduce.tcl -stack stacks/epi7_p0p05_backside.stack -geometry tests/cases/schur/taps5.geom -band 2``, run on 2026-12-24 with OMP_NUM_THREADS=2::

    geometry taps5 on stack epi7_p0p05_backside
    1969 elements, 1803 explicit images (NIMAGES 4000), asymmetry 2.64e-02, 2.503 s
    parameters: panels across 16, grading 2.0, largest fraction 0.5, bottom under fraction 0.8, reach 3.0 T, span reach 4.0, growth 0.5
    backside bottom: 625 of the elements on the chip bottom
    reduced network: band 2 of 5 contacts, 1201 elements in the largest window, 9 resistors, band_residual 3.556e-15, within the limit of 1e-08

    from         to               two-terminal           direct
    t1           a1                  155096.45       803393.338
    t1           v1                 186657.745              inf
    t1           a2                 197192.517              inf
    t1           t2                 212368.657              inf
    t1           backside           106165.661       120830.203
    a1           v1                 132817.499       674927.048
    a1           a2                 155850.786              inf
    a1           t2                 172336.483              inf
    a1           backside           66254.6573        78685.506
    v1           a2                 156863.399       879829.442
    v1           t2                 187371.421              inf
    v1           backside           82587.0394       102556.793
    a2           t2                 182008.522        1246495.5
    a2           backside           91242.0365        108759.02
    t2           backside            106221.22       115334.566

    contact                  R_is           leak %
    t1                 105033.226         0.756229
    a1                 64787.0527          0.71556
    v1                 80847.7997         0.684113
    a2                 89819.2341         0.717582
    t2                 105566.782         0.796261
    peak memory 167384 kB

The scanline of taps5 is t1, a1, v1, a2, t2. With a band of two each contact has a direct resistor to its neighbours along it and to the backside, and no other, so the pairs further apart show a direct resistance of inf. Their two-terminal resistances run through the network.

make bench
----------

``make bench`` runs scripts/bench.tcl, the scaling benchmark of the banded path (results, bench). Its rows of inverters are built in memory by scripts/bench_measure.tcl from the kit's Magic views under $PDK_ROOT, and each run is a fresh process of scripts/bench_run.tcl or scripts/time_exact.tcl under ``taskset`` and GNU time (``/usr/bin/time -v``). scripts/bench_run.tcl sets up the kernel for the row with the package's parameters (kernel_substrate, as reduce_substrate does) and times the kernel's reduce alone. It prints one line with the inverters, taps, contacts, elements, window elements, band and seconds.

``tclsh scripts/bench.tcl ?-slots "CORES CORES ..."? ?-wide CORES|none? ?-runs N? ?-part all|banded|exact|wide|report?``

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - -slots
     - 0,1
     - taskset core lists, one run at a time on each, with as many threads as the list has cores (BENCH_SLOTS of make)
   * - -wide
     - every core
     - the cores of the second exact series, or none to leave it out (BENCH_WIDE of make)
   * - -runs
     - 3
     - runs of every point
   * - -part
     - all
     - banded, exact or wide runs one series, report reads the saved runs and writes the tables

Every run leaves its output, its GNU time report and a line with the commit, the cores and the command in build/bench/raw. The report takes the median of the runs of every point, writes the tables to build/bench/tables.rst and the plot to doc/results/bench.png, and prints the linearity verdicts. A run that failed, a missing or garbled output or GNU time report, or runs of one point that disagree on the contacts or elements stop it with exit status 1. A linearity figure past its factor of 2 is printed as a miss and also gives exit status 1, after the tables are written.

bin/band_residual.tcl
---------------------

``tclsh bin/band_residual.tcl ?CASES?`` is the command bench of band_residual. It runs ``tclsh bin/reduce.tcl -format list`` on every case of tests/cases/schur/band_residual_cases.tcl (or of the file CASES), one at a time and with the OMP_NUM_THREADS of its environment, or 1 where that is not set, and prints::

    band_residual = ...    the largest band_residual of the cases, %.6e
    cases = ...            the reductions run

with a comment line (starting with #) for each case that gives its elements, the elements of its largest window and its band_residual, and one that names the case of the largest. A run that exits with an error, an output without a band_residual line or with a garbled one, band_checked 0, or a band that is not strictly between 1 and the contact count fails the bench with a message on stderr and exit status 1.

A case is a stack file, a geometry file and a band, with paths from the project root. Every case stays within the 4,000 elements up to which band_residual is measured, and the cases cover an open stack and both finite bottoms. The figures below are from a run of 2026-12-24 with OMP_NUM_THREADS=2, which took 10 s.

.. list-table:: Cases of the band_residual bench
   :header-rows: 1

   * - Stack
     - Geometry (tests/cases/schur)
     - Contacts
     - Band
     - Elements (bottom)
     - Largest window
     - band_residual
   * - epi7_p0p05_open
     - row6
     - 6
     - 3
     - 1600
     - 832
     - 3.98e-15
   * - uniform15
     - cells12
     - 12
     - 4
     - 3264
     - 1136
     - 4.41e-15
   * - epi7_p0p05_backside
     - taps5
     - 5
     - 2
     - 1969 (625)
     - 1201
     - 3.56e-15
   * - epi20_7um_b1_t10 (insulating)
     - row6
     - 6
     - 2
     - 2302 (702)
     - 576
     - 3.86e-15
   * - epi20_7um_b1_t300 (insulating)
     - taps5
     - 5
     - 3
     - 1969 (625)
     - 832
     - 3.71e-15

The inverse of the approximate inverse reproduces the banded matrix on the band up to rounding, so these figures measure the arithmetic of the windows and their overlaps.
