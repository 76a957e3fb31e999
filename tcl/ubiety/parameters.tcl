# chosen by the tuning run "tclsh scripts/tune.tcl" of 2026-12-22 on the
# tuning geometries alone (tests/cases/proof/tuning); its table is in the
# reference manual under results/tuning
namespace eval ::ubiety::parameters {
    variable panels_across 16
    variable grading 2.0
    variable largest_fraction 0.5
    # bottom panels over the contacts as a fraction of T / 4, chosen by
    # "tclsh scripts/tune_bottom.tcl" of 2026-12-23 on the tuning geometries
    # of the finite stacks (results/tuning)
    variable under_fraction 0.8
    # the bottom reaches this many chip thicknesses beyond the contacts, and an
    # insulating one span_reach times the diagonal of their box where that is
    # farther, in frames that grow by growth; span_reach and growth were chosen
    # by "tclsh scripts/tune_bottom.tcl" of 2026-12-23 (results/tuning)
    variable bottom_reach 3.0
    variable span_reach 4.0
    variable growth 0.5
    # percent change of a pair's resistance, when the bottom of an insulating
    # chip ends at half its reach, past which extract_substrate refuses the pair
    variable leak_limit 1.0
    # rings of wall images are added until the estimated remainder of every
    # pair's resistance is under this fraction, at most wall_ring_limit rings;
    # chosen by "tclsh scripts/tune_rings.tcl" of 2026-12-23 (results/tuning)
    variable wall_tolerance 1e-3
    variable wall_ring_limit 100
    # elements squared times the cells out to the last ring, past which a ring
    # is refused before it is filled
    variable wall_evaluation_limit 4e10
    # largest band_residual of a reduction that the specification allows
    variable band_residual_limit 1e-8
    variable tuning_run "tclsh scripts/tune.tcl, 2026-12-22, tests/cases/proof/tuning"
}
