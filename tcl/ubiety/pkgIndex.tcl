package ifneeded ubiety 0.1 [list apply {{dir} {
    foreach file {parameters.tcl readers.tcl extract.tcl report.tcl spice.tcl command_line.tcl} {
        source [file join $dir $file]
    }
    package provide ubiety 0.1
}} $dir]
