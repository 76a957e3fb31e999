Scaling benchmark
=================

The banded path must take time in proportion to the number of contacts at a fixed band, and memory set by the band, as section 2.3 of the paper states and its Figure 7 shows on rows of MOS inverters. ``make bench`` (reference manual, commands) measures this on rows of 10 to 1,000 sky130_fd_sc_hd inverters at bands of 3 and 9 contacts on two open stacks, uniform15 and epi7_p0p05_open, and times the exact network from 1,000 to 16,000 elements beside it.

Rows of inverters
-----------------

A row holds sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__tapvpwrvgnd_1 cells side by side on the unithd site grid, unflipped. It starts with a tap, and after every nine inverters and after the last one comes another tap, so a row of n inverters has ceil(n / 9) + 1 taps. Nine inverters put the taps 12.88 um apart, centre to centre, and ten would put them 14.26 um apart, past the 14 um allowed. Each inverter is one contact (INST/vnb) and each tap another (INST/ptap).

scripts/bench_measure.tcl reads the contacts from the kit's files under $PDK_ROOT and builds the row in memory. A contact is the union of its layers' rectangles, which must cover their bounding box exactly.

.. list-table:: Cells of a row, from the kit
   :header-rows: 1

   * - Item
     - File under $PDK_ROOT/sky130A
     - What is read
     - Value
   * - unit of the Magic views
     - libs.tech/magic/sky130A.tech and each view's magscale line
     - ``scalefactor 10 nanometers`` of the CIF output, ``magscale 1 2``
     - 5 nm
   * - site
     - libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
     - ``SITE unithd``, ``SIZE 0.46 BY 2.72``
     - 0.46 um
   * - inverter
     - libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__inv_1.mag
     - FIXED_BBOX 0 0 276 544, and the ndiff, ndiffc and scnmos rectangles (68 47 120 177, 150 47 202 177 and 120 47 150 177 with the contact cuts inside them)
     - 1.38 um wide, contact x 0.34 to 1.01 um, y 0.235 to 0.885 um
   * - tap
     - libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__tapvpwrvgnd_1.mag
     - FIXED_BBOX 0 0 92 544, and the psubdiff and psubdiffcont rectangles (29 64 63 111, 29 145 63 169 and 29 111 63 145)
     - 0.46 um wide, contact x 0.145 to 0.315 um, y 0.32 to 0.845 um

Runs
----

Every run is a fresh process pinned with ``taskset`` to two cores, with OMP_NUM_THREADS, OPENBLAS_NUM_THREADS and UBIETY_WORKERS set to 2, under GNU time (``/usr/bin/time -v``). scripts/bench_run.tcl sets up the kernel with the package's parameters through kernel_substrate, which run_substrate uses as well, and times the kernel's ``reduce B`` alone. reduce_substrate is not used for the timing because it also builds the pair table and the admittance list in Tcl, which grow with the square of the contact count. Peak memory is the maximum resident set size that GNU time reports for the whole process. Every point was run three times, and the tables give the medians.

The numbers on this page come from a clean worktree of commit 84bb3e8 on 2026-12-24 from 03:54 to 04:20. That commit is the bench of this page on 6942ba3, whose kernel is that of c3dd096, and it is not on main: main holds the same bench as commit e93f31b, whose kernel, tcl/ubiety/extract.tcl and bench scripts are those of 84bb3e8 (the two differ in write_substrate_spice and the command line of bin/extract.tcl alone). The commands were

::

    tclsh scripts/bench.tcl -slots "4,5 6,7" -wide none -part banded
    tclsh scripts/bench.tcl -slots "4,5 6,7" -wide none -part exact
    tclsh scripts/bench.tcl -slots "4,5 6,7" -wide none -part report

which are the parts of ``make bench BENCH_SLOTS="4,5 6,7" BENCH_WIDE=none``. Two runs went side by side, on cores 4 and 5 and on cores 6 and 7. The machine was shared throughout, with a CI run on cores 0 and 1 and other work on cores 2 and 3. The three runs of a banded point differ in time by up to 23 % from 30 inverters upwards and by up to 52 % at 10 inverters, and in peak memory by under 1 %. Those of the exact path differ by up to 23 % from 2,000 elements upwards, and at 1,000 elements they took 0.09, 0.25 and 0.26 s.

Banded path
-----------

A row of 10 inverters has 3,568 elements. Every reduction of up to 4,000 elements checks band_residual (reference manual, method), which inverts every window and the whole approximate inverse explicitly. This is why 10 inverters take longer and use more memory than 30. The linearity is judged from 30 inverters upwards.

.. list-table:: uniform15, band 3
   :header-rows: 1

   * - Inverters
     - Contacts
     - Elements
     - Window elements
     - Median time (s)
     - Time per contact (ms)
     - Median peak memory (MB)
   * - 10
     - 13
     - 3568
     - 928
     - 4.58
     - 352.69
     - 322
   * - 30
     - 35
     - 9360
     - 848
     - 1.18
     - 33.77
     - 36
   * - 100
     - 113
     - 29968
     - 928
     - 4.47
     - 39.52
     - 44
   * - 300
     - 335
     - 88560
     - 848
     - 12.91
     - 38.53
     - 41
   * - 1000
     - 1113
     - 293968
     - 928
     - 38.91
     - 34.96
     - 60

.. list-table:: uniform15, band 9
   :header-rows: 1

   * - Inverters
     - Contacts
     - Elements
     - Window elements
     - Median time (s)
     - Time per contact (ms)
     - Median peak memory (MB)
   * - 10
     - 13
     - 3568
     - 2464
     - 7.92
     - 609.54
     - 424
   * - 30
     - 35
     - 9360
     - 2464
     - 7.03
     - 200.74
     - 162
   * - 100
     - 113
     - 29968
     - 2464
     - 23.91
     - 211.56
     - 163
   * - 300
     - 335
     - 88560
     - 2464
     - 80.82
     - 241.25
     - 166
   * - 1000
     - 1113
     - 293968
     - 2464
     - 294.09
     - 264.23
     - 185

.. list-table:: epi7_p0p05_open, band 3
   :header-rows: 1

   * - Inverters
     - Contacts
     - Elements
     - Window elements
     - Median time (s)
     - Time per contact (ms)
     - Median peak memory (MB)
   * - 10
     - 13
     - 3568
     - 928
     - 4.32
     - 332.46
     - 322
   * - 30
     - 35
     - 9360
     - 848
     - 1.33
     - 38.14
     - 36
   * - 100
     - 113
     - 29968
     - 928
     - 4.46
     - 39.50
     - 44
   * - 300
     - 335
     - 88560
     - 848
     - 10.69
     - 31.91
     - 41
   * - 1000
     - 1113
     - 293968
     - 928
     - 37.24
     - 33.46
     - 60

.. list-table:: epi7_p0p05_open, band 9
   :header-rows: 1

   * - Inverters
     - Contacts
     - Elements
     - Window elements
     - Median time (s)
     - Time per contact (ms)
     - Median peak memory (MB)
   * - 10
     - 13
     - 3568
     - 2464
     - 8.09
     - 622.54
     - 424
   * - 30
     - 35
     - 9360
     - 2464
     - 7.10
     - 202.86
     - 162
   * - 100
     - 113
     - 29968
     - 2464
     - 26.72
     - 236.50
     - 163
   * - 300
     - 335
     - 88560
     - 2464
     - 80.70
     - 240.91
     - 166
   * - 1000
     - 1113
     - 293968
     - 2464
     - 284.16
     - 255.31
     - 185

.. image:: bench.png
   :alt: median time of the banded reduction against the number of inverters, log axes, bands 3 and 9 on both stacks

Linearity
---------

The time per contact and the peak memory must each stay within a factor of 2 from 30 to 1,000 inverters, taken as the largest over the smallest of the four medians for each stack and band. All eight figures are within it.

.. list-table:: Linearity from 30 to 1,000 inverters, largest over smallest, limit 2
   :header-rows: 1

   * - Stack
     - Band
     - Figure
     - Ratio
     - Verdict
   * - uniform15
     - 3
     - time per contact
     - 1.17
     - within
   * - uniform15
     - 3
     - peak memory
     - 1.65
     - within
   * - uniform15
     - 9
     - time per contact
     - 1.32
     - within
   * - uniform15
     - 9
     - peak memory
     - 1.14
     - within
   * - epi7_p0p05_open
     - 3
     - time per contact
     - 1.24
     - within
   * - epi7_p0p05_open
     - 3
     - peak memory
     - 1.65
     - within
   * - epi7_p0p05_open
     - 9
     - time per contact
     - 1.26
     - within
   * - epi7_p0p05_open
     - 9
     - peak memory
     - 1.14
     - within

The time per contact at band 9 rises by 26 to 32 % from 30 to 1,000 inverters. At band 3 the peak memory rises from 36 to 60 MB. The kernel holds the grouped admittance and Y densely (design review, finding 69), and at 1,113 contacts these two matrices alone take 2 × 1,113² doubles, about 20 MB. They grow with the square of the contact count, so the memory of band 3 would leave its factor of 2 on longer rows than those measured here.

Exact path
----------

scripts/time_exact.tcl extracts one uniform15 contact cut into 20 by N / 20 equal panels by the exact path and prints its seconds. The peak memory is again GNU time's. The 2-core series ran on cores 4 and 5 and on cores 6 and 7, side by side, with OMP_NUM_THREADS=2.

.. list-table:: Exact network, medians of 3 runs
   :header-rows: 1

   * - Elements
     - 2 cores (s)
     - 2 cores (MB)
     - 8 cores (s)
     - 8 cores (MB)
   * - 1000
     - 0.25
     - 30
     - not run
     - not run
   * - 2000
     - 0.26
     - 78
     - not run
     - not run
   * - 4000
     - 1.08
     - 265
     - not run
     - not run
   * - 8000
     - 5.38
     - 1005
     - not run
     - not run
   * - 12000
     - 18.35
     - 2235
     - not run
     - not run
   * - 16000
     - 39.82
     - 3952
     - not run
     - not run

The 8-core series was not run. It needs all eight cores, and the CI run on cores 0 and 1 had not finished when the rest of the benchmark was done.
