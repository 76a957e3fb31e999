# chosen by the tuning run "tclsh scripts/tune.tcl" of 2026-12-22 on the
# tuning geometries alone (tests/cases/proof/tuning); its table is in the
# reference manual under results/tuning
namespace eval ::ubiety::parameters {
    variable panels_across 16
    variable grading 2.0
    variable largest_fraction 0.5
    variable tuning_run "tclsh scripts/tune.tcl, 2026-12-22, tests/cases/proof/tuning"
}
