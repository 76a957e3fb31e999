# stack, geometry and band of each reduction that bin/band_residual.tcl runs,
# paths from the project root; every case stays within the 4,000 elements up
# to which the kernel measures band_residual
return {
    {stacks/epi7_p0p05_open.stack tests/cases/schur/row6.geom 3}
    {stacks/uniform15.stack tests/cases/schur/cells12.geom 4}
    {stacks/epi7_p0p05_backside.stack tests/cases/schur/taps5.geom 2}
    {stacks/epi20_7um_b1_t10.stack tests/cases/schur/row6.geom 2}
    {stacks/epi20_7um_b1_t300.stack tests/cases/schur/taps5.geom 3}
}
