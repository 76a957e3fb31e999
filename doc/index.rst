ubiety-substrate reference manual
=================================

ubiety-substrate extracts the resistive network of the substrate under a block of sky130_fd_sc_hd cells by the boundary element method, and proves each extraction against an independent finite-difference mesh solved in ngspice.

.. toctree::
   :maxdepth: 1

   method
   formats
   commands
   proof
   ci
   design_review
   results/proof
   results/tuning
   results/thickness
   results/observations
   results/schur
   results/bench
