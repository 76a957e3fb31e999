source [file join [file dirname [info script]] setup.tcl]
source [file join $::root scripts pending_check.tcl]

proc pending_with {text} {
    check_pending [scratch_file pending $text] $::accuracy_rows
}

test pending-1.1 {rows of parts not built yet pass} -body {
    pending_with "# open parts\nubiety:release2:schur not built yet\nsubstrate:spec:glitch_fa_1_uniform15 no bench yet\n"
} -result 2

test pending-1.2 {a proof row on the list fails} -body {
    pending_with "ubiety:release2:schur not built yet\nsubstrate:spec:proof_uniform15 5.2 % on cell_three\n"
} -returnCodes error -match glob -result {*:2: substrate:spec:proof_uniform15 names an accuracy gate*}

test pending-1.3 {a mesh refinement row on the list fails} -body {
    pending_with "substrate:spec:proof_epi7_p0p05_mesh 1.1 %\n"
} -returnCodes error -match glob -result {*:1: * names an accuracy gate*}

test pending-1.4 {a quiet delay row on the list fails} -body {
    pending_with "placement:spec:quiet_delay_extracted 12 %\n"
} -returnCodes error -match glob -result {*names an accuracy gate*}

test pending-1.5 {a row without a reason fails} -body {
    pending_with "ubiety:release2:schur\n"
} -returnCodes error -match glob -result {*:1: a row needs a key and a reason}

test pending-1.6 {a key without a check fails} -body {
    pending_with "schur not built yet\n"
} -returnCodes error -match glob -result {*key schur is not NAME:CHECK*}

test pending-1.7 {a missing list fails} -body {
    check_pending /nonexistent/pending $::accuracy_rows
} -returnCodes error -result {/nonexistent/pending: cannot read the pending list}

test pending-1.8 {a quiet delay row not built yet stands under a project key} -body {
    pending_with "ubiety:release3:quiet_delay_plain no bench yet\n"
} -result 1

test pending-1.9 {the project's list passes} -body {
    expr {[check_pending [file join $::root signoff pending] $::accuracy_rows] > 0}
} -result 1

cleanupTests
