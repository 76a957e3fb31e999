namespace eval ::proof {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

foreach part {readers mesh network admittance solve recipe run sample compare results} {
    source [file join [file dirname [file normalize [info script]]] $part.tcl]
}
