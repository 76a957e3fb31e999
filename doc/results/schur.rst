Band study: the Schur window
============================

reduce_substrate forms the banded network of section 2.3 of the paper (reference manual, method, Approximate Schur inversion). The contacts are ordered along a scanline, and a window holds b consecutive contacts of it. Two contacts that share no window get no resistor between them, and their coupling passes through the reference node. This page measures what the band costs against the full network of extract_substrate, first on the five contacts of the paper's Table 1, then on two rows of cell-scale contacts. The comparison with the paper is one of trends and not a gate. The gate is tests/schur.test.

Run: ``OMP_NUM_THREADS=2 UBIETY_WORKERS=2 tclsh scripts/schur_study.tcl`` on commit 9e5b2fd, 2026-12-24, on this machine while other runs shared it. The script prints every table of this page. It took 300 s of wall time and 0.92 GB of peak memory. Any failed run, any missing or garbled figure, or a resistor count that does not agree with the admittance matrix stops it with exit code 1. Its measuring procedures are in scripts/schur_measure.tcl, with their tests in tests/schur.test.

In every table the full network is the window or band :math:`\infty`, a change is :math:`|R_{reduced} / R_{full} - 1|`, and a direct resistance with no resistor is :math:`\infty`, as in the paper.

Stacks
------

The paper puts its five contacts on a 5 um epilayer and gives no resistivity and nothing under the epilayer. The project chose two open stacks for them, with the resistivities of the paper's other structures.

.. list-table::
   :header-rows: 1

   * - Stack
     - Layers from the top
     - Taken from
   * - stacks/epi20_5um_b3p5_open.stack
     - 5 um of 20 ohm cm on 3.5 ohm cm, open bottom
     - the 20 ohm cm epilayer and 3.5 ohm cm bulk of the paper's Figures 5 and 6
   * - stacks/epi15_5um_b0p05_open.stack
     - 5 um of 15 ohm cm on 0.05 ohm cm, open bottom
     - the highly doped bulk of the paper's Figure 9 and of epi7_p0p05

The two rows of cells use the project's own stacks uniform15 and epi7_p0p05_open.

Five contacts of Table 1
------------------------

tests/cases/schur/table1_five.geom holds five 1 by 10 um contacts 1 um apart, c1 to c5 from the left, which is their scanline order. Each contact has 544 elements. The resistances are in kilohm.

.. list-table:: c1 on epi20_5um_b3p5_open (kohm), 2720 elements
   :header-rows: 1

   * - Window
     - :math:`R_{1\infty}`
     - :math:`R_{12}`
     - :math:`R_{13}`
     - :math:`R_{14}`
     - :math:`R_{15}`
     - :math:`R_{1s}`
   * - :math:`\infty`
     - 27.2
     - 47.9
     - 261
     - 657
     - 960
     - 15.6
   * - 4
     - 26.7
     - 47.9
     - 256
     - 540
     - :math:`\infty`
     - 15.6
   * - 3
     - 26.0
     - 47.6
     - 222
     - :math:`\infty`
     - :math:`\infty`
     - 15.6
   * - 2
     - 24.3
     - 44.4
     - :math:`\infty`
     - :math:`\infty`
     - :math:`\infty`
     - 15.7
   * - 1
     - 18.1
     - :math:`\infty`
     - :math:`\infty`
     - :math:`\infty`
     - :math:`\infty`
     - 18.1

.. list-table:: c2 on epi20_5um_b3p5_open (kohm), 2720 elements
   :header-rows: 1

   * - Window
     - :math:`R_{2\infty}`
     - :math:`R_{21}`
     - :math:`R_{23}`
     - :math:`R_{24}`
     - :math:`R_{25}`
     - :math:`R_{2s}`
   * - :math:`\infty`
     - 38.5
     - 47.9
     - 51.0
     - 293
     - 657
     - 14.0
   * - 4
     - 38.8
     - 47.9
     - 51.1
     - 303
     - 540
     - 14.0
   * - 3
     - 37.8
     - 47.6
     - 51.3
     - 222
     - :math:`\infty`
     - 14.0
   * - 2
     - 36.8
     - 44.4
     - 44.4
     - :math:`\infty`
     - :math:`\infty`
     - 13.9
   * - 1
     - 18.1
     - :math:`\infty`
     - :math:`\infty`
     - :math:`\infty`
     - :math:`\infty`
     - 18.1

.. list-table:: c1 on epi15_5um_b0p05_open (kohm), 2720 elements
   :header-rows: 1

   * - Window
     - :math:`R_{1\infty}`
     - :math:`R_{12}`
     - :math:`R_{13}`
     - :math:`R_{14}`
     - :math:`R_{15}`
     - :math:`R_{1s}`
   * - :math:`\infty`
     - 18.1
     - 37.7
     - 247
     - 885
     - 2422
     - 11.4
   * - 4
     - 18.0
     - 37.7
     - 245
     - 796
     - :math:`\infty`
     - 11.4
   * - 3
     - 17.7
     - 37.6
     - 224
     - :math:`\infty`
     - :math:`\infty`
     - 11.4
   * - 2
     - 16.9
     - 35.7
     - :math:`\infty`
     - :math:`\infty`
     - :math:`\infty`
     - 11.5
   * - 1
     - 12.9
     - :math:`\infty`
     - :math:`\infty`
     - :math:`\infty`
     - :math:`\infty`
     - 12.9

.. list-table:: c2 on epi15_5um_b0p05_open (kohm), 2720 elements
   :header-rows: 1

   * - Window
     - :math:`R_{2\infty}`
     - :math:`R_{21}`
     - :math:`R_{23}`
     - :math:`R_{24}`
     - :math:`R_{25}`
     - :math:`R_{2s}`
   * - :math:`\infty`
     - 25.3
     - 37.7
     - 39.6
     - 268
     - 885
     - 10.4
   * - 4
     - 25.3
     - 37.7
     - 39.6
     - 271
     - 796
     - 10.4
   * - 3
     - 25.0
     - 37.6
     - 39.7
     - 224
     - :math:`\infty`
     - 10.4
   * - 2
     - 24.4
     - 35.7
     - 35.7
     - :math:`\infty`
     - :math:`\infty`
     - 10.3
   * - 1
     - 12.9
     - :math:`\infty`
     - :math:`\infty`
     - :math:`\infty`
     - :math:`\infty`
     - 12.9

Our copy of the reference has Table 1 partly garbled. The rows of contact 1 can be read, except window 3, of which only 83.6 stands, in the column of :math:`R_{13}`. Of contact 2 the row of the full network can be read. The rows of windows 4, 3 and 2 have run together with a second copy of that row into one line, from which :math:`R_{2\infty}`, :math:`R_{21}`, :math:`R_{24}` and :math:`R_{25}` give four figures each, read here in the order of the windows. :math:`R_{23}` gives 48.0 and 49.2 there, and :math:`R_{2s}` gives 16.6, 16.4 and 16.3. Past the full network's 48.0 and 16.6 these cannot be placed at a window and are left out, although the two of :math:`R_{2s}` would be within 2 % of the full network at whichever windows they belong to. The row of window 1 of contact 2 is lost. An empty cell below could not be read. The paper gives no unit, and its figures of :math:`R_{is}` are of the size of ours in kilohm.

.. list-table:: c1 in the paper's Table 1
   :header-rows: 1

   * - Window
     - :math:`R_{1\infty}`
     - :math:`R_{12}`
     - :math:`R_{13}`
     - :math:`R_{14}`
     - :math:`R_{15}`
     - :math:`R_{1s}`
   * - :math:`\infty`
     - 129
     - 41.8
     - 134
     - 204
     - 193
     - 20.3
   * - 4
     - 117
     - 40.9
     - 122
     - 135
     - :math:`\infty`
     - 20.6
   * - 3
     -
     -
     - 83.6
     -
     -
     -
   * - 2
     - 81.0
     - 31.1
     - :math:`\infty`
     - :math:`\infty`
     - :math:`\infty`
     - 22.5
   * - 1
     - 47.0
     - :math:`\infty`
     - :math:`\infty`
     - :math:`\infty`
     - :math:`\infty`
     - 47.0

.. list-table:: c2 in the paper's Table 1
   :header-rows: 1

   * - Window
     - :math:`R_{2\infty}`
     - :math:`R_{21}`
     - :math:`R_{23}`
     - :math:`R_{24}`
     - :math:`R_{25}`
     - :math:`R_{2s}`
   * - :math:`\infty`
     - 209
     - 41.8
     - 48.0
     - 171
     - 204
     - 16.6
   * - 4
     - 235
     - 40.9
     -
     - 222
     - 134
     -
   * - 3
     - 221
     - 38.9
     -
     - 83.6
     - :math:`\infty`
     -
   * - 2
     - 292
     - 31.1
     -
     - :math:`\infty`
     - :math:`\infty`
     -
   * - 1
     -
     -
     -
     -
     -
     -

Each figure of the paper and of the two stacks, as a ratio to its own full network:

.. list-table:: Ratio to the full network
   :header-rows: 1

   * - Figure
     - Source
     - Window 4
     - Window 3
     - Window 2
     - Window 1
   * - :math:`R_{1\infty}`
     - paper
     - 0.907
     -
     - 0.628
     - 0.364
   * - :math:`R_{1\infty}`
     - epi20_5um_b3p5_open
     - 0.984
     - 0.956
     - 0.894
     - 0.667
   * - :math:`R_{1\infty}`
     - epi15_5um_b0p05_open
     - 0.995
     - 0.981
     - 0.935
     - 0.715
   * - :math:`R_{12}`
     - paper
     - 0.978
     -
     - 0.744
     - :math:`\infty`
   * - :math:`R_{12}`
     - epi20_5um_b3p5_open
     - 0.999
     - 0.993
     - 0.927
     - :math:`\infty`
   * - :math:`R_{12}`
     - epi15_5um_b0p05_open
     - 1.000
     - 0.998
     - 0.947
     - :math:`\infty`
   * - :math:`R_{13}`
     - paper
     - 0.910
     - 0.624
     - :math:`\infty`
     - :math:`\infty`
   * - :math:`R_{13}`
     - epi20_5um_b3p5_open
     - 0.984
     - 0.853
     - :math:`\infty`
     - :math:`\infty`
   * - :math:`R_{13}`
     - epi15_5um_b0p05_open
     - 0.995
     - 0.909
     - :math:`\infty`
     - :math:`\infty`
   * - :math:`R_{1s}`
     - paper
     - 1.015
     -
     - 1.108
     - 2.315
   * - :math:`R_{1s}`
     - epi20_5um_b3p5_open
     - 1.000
     - 1.001
     - 1.006
     - 1.161
   * - :math:`R_{1s}`
     - epi15_5um_b0p05_open
     - 1.000
     - 1.000
     - 1.003
     - 1.130
   * - :math:`R_{2\infty}`
     - paper
     - 1.124
     - 1.057
     - 1.397
     -
   * - :math:`R_{2\infty}`
     - epi20_5um_b3p5_open
     - 1.008
     - 0.983
     - 0.956
     - 0.471
   * - :math:`R_{2\infty}`
     - epi15_5um_b0p05_open
     - 1.002
     - 0.989
     - 0.966
     - 0.512
   * - :math:`R_{23}`
     - paper
     -
     -
     -
     -
   * - :math:`R_{23}`
     - epi20_5um_b3p5_open
     - 1.001
     - 1.006
     - 0.872
     - :math:`\infty`
   * - :math:`R_{23}`
     - epi15_5um_b0p05_open
     - 1.000
     - 1.003
     - 0.902
     - :math:`\infty`
   * - :math:`R_{24}`
     - paper
     - 1.298
     - 0.489
     - :math:`\infty`
     -
   * - :math:`R_{24}`
     - epi20_5um_b3p5_open
     - 1.032
     - 0.757
     - :math:`\infty`
     - :math:`\infty`
   * - :math:`R_{24}`
     - epi15_5um_b0p05_open
     - 1.010
     - 0.835
     - :math:`\infty`
     - :math:`\infty`
   * - :math:`R_{2s}`
     - paper
     -
     -
     -
     -
   * - :math:`R_{2s}`
     - epi20_5um_b3p5_open
     - 1.000
     - 0.999
     - 0.989
     - 1.294
   * - :math:`R_{2s}`
     - epi15_5um_b0p05_open
     - 1.000
     - 1.000
     - 0.992
     - 1.243

The short-circuit resistance hardly moves down to a band of two contacts. At b = 2, :math:`R_{1s}` is 0.61 % and 0.29 % above the full network on the two stacks, and :math:`R_{2s}` 1.1 % and 0.76 % below it. Only at b = 1, where each contact keeps its resistor to the reference alone, does it rise, by 16 % and 13 % for :math:`R_{1s}` and by 29 % and 24 % for :math:`R_{2s}`. This is the paper's observation that :math:`R_{is}` stays almost constant until very small bands. The paper's :math:`R_{1s}` moves more, by 1.5 % at window 4, 11 % at window 2 and a factor of 2.3 at window 1.

The direct resistances that remain fall as the band narrows, so the network makes up for the resistors it drops. :math:`R_{1\infty}` falls to 0.89 and 0.93 of the full network at b = 2 and to 0.67 and 0.71 at b = 1, and :math:`R_{12}` to 0.93 and 0.95 at b = 2. The paper's figures fall the same way and further, :math:`R_{1\infty}` to 0.63 and 0.36 and :math:`R_{12}` to 0.74.

:math:`R_{2\infty}` is the exception. In the paper it rises at every window that can be read, to 1.40 of the full network at window 2. On both stacks here it rises only at b = 4, by 0.8 % and 0.2 %, and is below the full network from b = 3 on. :math:`R_{24}` at b = 4 rises in both, by 3.2 % and 1.0 % here and by 30 % in the paper.

The direct resistance across a whole window depends on that window alone, because the windows of equal contacts shifted along the row hold the same matrix. :math:`R_{13}` and :math:`R_{24}` at b = 3 are therefore equal, 222 and 224 kilohm on the two stacks, and the one legible figure of window 3 for contact 1 in the paper, 83.6 under :math:`R_{13}`, is its :math:`R_{24}` at window 3 too. :math:`R_{14}` and :math:`R_{25}` at b = 4 are equal as well, 540 and 796 kilohm on the two stacks, and 135 and 134 in the paper.

The paper's structure is more strongly coupled sideways. Its :math:`R_{1\infty}` is 3.1 times its :math:`R_{12}`, where on the two stacks here it is 0.57 and 0.48 times, so the direct resistors carry a larger share of the current and dropping them moves the rest more. The paper's stack is not known, so the size of its changes is not compared further. band_residual was at most 3.9e-15 on every window of both stacks.

Two rows of cells
-----------------

tests/cases/schur/two_rows.geom holds 14 contacts in two rows, ten NMOS diffusions 0.6 to 3 um wide and 0.65 or 0.7 um tall, and four taps of 0.5 by 0.5 um. The second row lies 2.72 um above the first, the row pitch of sky130_fd_sc_hd, with cells of its own, and is not flipped. The geometry has 3,984 elements, under the 4,000 up to which every reduction measures band_residual. The scanline runs across both rows (tap1 n6 n1 tap3 n2 n7 n3 n8 tap2 n9 n4 tap4 n10 n5), so a band of b contacts reaches about b/2 contacts along each row.

The band runs from 1 to 14 on uniform15 and epi7_p0p05_open. The change of :math:`R_{i\infty}` and of :math:`R_{is}` is the largest over the contacts, and that of the two-terminal resistances the largest over every pair, a contact and the reference among them. Resistors are the count of the result, which is that of a written subcircuit, and window elements are those of the largest window. Seconds are the kernel's time for the network.

.. list-table:: two_rows on uniform15, 14 contacts, 3984 elements, largest change against the full network
   :header-rows: 1

   * - Band
     - :math:`R_{i\infty}` (%)
     - :math:`R_{is}` (%)
     - Two-terminal (%)
     - Resistors
     - Window elements
     - Seconds
     - band_residual
   * - full
     -
     -
     -
     - 105
     - 3984
     - 1.09
     -
   * - 1
     - 62.3
     - 12.1
     - 24.7
     - 14
     - 384
     - 2.59
     - 3.4e-15
   * - 2
     - 55.0
     - 7.94
     - 23.9
     - 27
     - 688
     - 3.13
     - 3.2e-15
   * - 3
     - 35.4
     - 4.89
     - 20.5
     - 39
     - 944
     - 3.96
     - 5.4e-15
   * - 4
     - 23.6
     - 1.07
     - 8.96
     - 50
     - 1232
     - 5.20
     - 5e-15
   * - 5
     - 15.1
     - 0.300
     - 6.43
     - 60
     - 1488
     - 6.93
     - 7.2e-15
   * - 6
     - 10.9
     - 0.172
     - 5.21
     - 69
     - 1792
     - 7.57
     - 5.5e-15
   * - 7
     - 9.01
     - 0.122
     - 2.74
     - 77
     - 2128
     - 9.31
     - 7.5e-15
   * - 8
     - 7.85
     - 0.104
     - 2.29
     - 84
     - 2384
     - 13.08
     - 5.8e-15
   * - 9
     - 6.85
     - 0.061
     - 1.93
     - 90
     - 2672
     - 14.59
     - 5.8e-15
   * - 10
     - 5.03
     - 0.032
     - 1.24
     - 95
     - 2928
     - 15.33
     - 5.1e-15
   * - 11
     - 2.11
     - 0.017
     - 1.06
     - 99
     - 3184
     - 17.68
     - 7e-15
   * - 12
     - 1.55
     - 0.009
     - 0.763
     - 102
     - 3472
     - 13.69
     - 6.2e-15
   * - 13
     - 0.652
     - 0.003
     - 0.535
     - 104
     - 3728
     - 10.69
     - 4.5e-15
   * - 14
     - 2.3e-13
     - 1.3e-13
     - 2.6e-13
     - 105
     - 3984
     - 7.95
     - 3.5e-15

.. list-table:: two_rows on epi7_p0p05_open, 14 contacts, 3984 elements, largest change against the full network
   :header-rows: 1

   * - Band
     - :math:`R_{i\infty}` (%)
     - :math:`R_{is}` (%)
     - Two-terminal (%)
     - Resistors
     - Window elements
     - Seconds
     - band_residual
   * - full
     -
     -
     -
     - 105
     - 3984
     - 1.10
     -
   * - 1
     - 54.1
     - 8.19
     - 22.1
     - 14
     - 384
     - 3.04
     - 2.9e-15
   * - 2
     - 47.5
     - 6.64
     - 21.6
     - 27
     - 688
     - 3.97
     - 3.9e-15
   * - 3
     - 26.2
     - 3.86
     - 17.3
     - 39
     - 944
     - 4.69
     - 5.7e-15
   * - 4
     - 14.4
     - 0.578
     - 6.01
     - 50
     - 1232
     - 5.84
     - 6.6e-15
   * - 5
     - 6.36
     - 0.089
     - 3.26
     - 60
     - 1488
     - 7.61
     - 5.7e-15
   * - 6
     - 4.56
     - 0.058
     - 2.76
     - 69
     - 1792
     - 8.11
     - 5.8e-15
   * - 7
     - 2.76
     - 0.015
     - 1.03
     - 77
     - 2128
     - 11.25
     - 6.1e-15
   * - 8
     - 2.30
     - 0.011
     - 0.805
     - 84
     - 2384
     - 13.61
     - 5.9e-15
   * - 9
     - 1.81
     - 0.005
     - 0.545
     - 90
     - 2672
     - 14.97
     - 7.3e-15
   * - 10
     - 1.26
     - 0.002
     - 0.359
     - 95
     - 2928
     - 16.58
     - 5.8e-15
   * - 11
     - 0.376
     - 9.1e-04
     - 0.230
     - 99
     - 3184
     - 16.22
     - 6.9e-15
   * - 12
     - 0.252
     - 3.7e-04
     - 0.123
     - 102
     - 3472
     - 15.32
     - 6.5e-15
   * - 13
     - 0.110
     - 1.1e-04
     - 0.089
     - 104
     - 3728
     - 13.07
     - 5.3e-15
   * - 14
     - 2.2e-13
     - 1.2e-13
     - 1.6e-13
     - 105
     - 3984
     - 8.67
     - 3.2e-15

The least band from which every wider band is within 1 % of the full network:

.. list-table::
   :header-rows: 1

   * - Figure
     - uniform15
     - epi7_p0p05_open
   * - :math:`R_{is}`
     - 5
     - 4
   * - two-terminal
     - 12
     - 8
   * - :math:`R_{i\infty}`
     - 13
     - 11

:math:`R_{is}` is within 1 % of the full network from b = 5 on uniform15 (0.30 %) and from b = 4 on epi7_p0p05_open (0.58 %), which is about two contacts of each row on either side. At b = 4 on uniform15 it is 1.07 % off. The two-terminal resistances need a far wider band, 12 and 8 contacts of the 14, and the direct resistances to the reference 13 and 11. The highly doped bulk of epi7_p0p05_open takes the current down to the reference close to each contact, so at every band under 14 each figure is nearer the full network than on uniform15. The network holds 14 resistors at b = 1, 60 at b = 5 and the full 105 at b = 14, where every figure agrees with the full network to under 3e-13 %. band_residual was at most 7.5e-15 on every band, against the specification's 1e-8.

On this geometry the banded network took longer than the full one at every band, 2.6 to 17.7 s against 1.09 s on uniform15 and 3.0 to 16.6 s against 1.10 s on epi7_p0p05_open. A reduction of up to 4,000 elements also inverts every window and the approximate inverse explicitly for band_residual, and that check is most of the time. In a scratch build of the kernel with the check switched off, the reductions of b = 1, 5, 10 and 14 on uniform15 took 0.24, 1.13, 3.22 and 2.55 s. The band saves time only where the contacts far outnumber the band, which is the case of the scaling bench (signoff/pending, ubiety:release2:bench_scaling).

Test
----

tests/schur.test holds the trend of Table 1. On epi15_5um_b0p05_open, :math:`R_{1s}` and :math:`R_{2s}` at b = 2 must be within 2 % of the full network, and this run had +0.29 % and -0.76 %. A band counted in elements rather than contacts puts :math:`R_{1s}` at 0.39 to 0.44 of exact (design review, finding 7), and in a scratch build of the kernel whose windows held two elements the test read :math:`R_{1s}` 72 % and :math:`R_{2s}` 70 % low. In a scratch build that did not subtract the overlap inverses it read :math:`R_{2s}` 45 % low, while :math:`R_{1s}` did not move, because c1 lies in one window only. The file also tests the measuring procedures of scripts/schur_measure.tcl and takes about 3 s.
