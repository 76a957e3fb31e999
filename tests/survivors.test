# Cases for the survivors of the mutation draw of the kernel on e830c57 that
# its interface can show.
source [file join [file dirname [info script]] setup.tcl]

set pi [expr {acos(-1)}]

# the point form of surface_potential on epi7_p0p05 at (x, y), every image
# past the near zone of a source centred on the origin: the images of the
# lateral distance that surface_potential takes, the tail a0 - a2 (rho^2 + s)
# and the spread s = (w^2 + h^2) / 12 of a w x h source
proc point_form {width height x y spread} {
    set substrate [::ubiety_kernel::Substrate]
    $substrate set_stack {7} {15 0.05} open
    set half_width [expr {0.5 * $width}]
    set half_height [expr {0.5 * $height}]
    set lateral [expr {hypot($x + $half_width, $y + $half_height)}]
    set rho_squared [expr {$x * $x + $y * $y}]
    set sum 0.0
    foreach {weight depth} [$substrate images $lateral] {
        set sum [expr {$sum + $weight / sqrt($depth * $depth + $rho_squared)}]
    }
    lassign [$substrate tail $lateral] c ratio step last a0 a2
    set kernel [$substrate surface_potential -$half_width -$half_height $half_width $half_height $x $y]
    rename $substrate ""
    set form [expr {15e4 / (2.0 * $::pi) * ($sum + $a0 - $a2 * ($rho_squared + $spread))}]
    list $kernel $form
}

# The spread term is about 1.4e-5 of the potential here, so a tolerance of
# 1e-11 resolves it to about a millionth of itself.
test survivors-1.1 {the point form of surface_potential adds the spread of a long source either way round} -body {
    set spread [expr {(20.0 * 20.0 + 1.0) / 12.0}]
    set result {}
    foreach {width height} {20 1 1 20} {
        lassign [point_form $width $height 200 200 $spread] kernel form
        lappend result [expr {abs($kernel / $form - 1.0) < 1e-11 ? "ok" : "$kernel against $form"}]
    }
    lassign [point_form 20 1 200 200 0.0] kernel bare
    lappend result [format %.1e [expr {abs($form / $bare - 1.0)}]]
} -result {ok ok 1.4e-05}

# Under the contacts a chip 4 um thick at under_fraction 1 takes panels of
# 1 um, so a span of 1e6 um takes exactly a million, with 12 panels of the
# reach of 12 um on each side.
test survivors-2.1 {a million bottom panels on one side pass and one more is refused} -body {
    set edges [::ubiety_kernel::divide_bottom 0 1e6 4 1.0]
    set past [catch {::ubiety_kernel::divide_bottom 0 1000001 4 1.0} message]
    list [llength $edges] [lindex $edges 12] [lindex $edges end-12] $past $message
} -result {1000025 0.0 1000000.0 1 {divide_bottom: more than a million panels on one side}}

# two_terminal walks the joined nodes of the admittance pair by pair, and
# two_terminals takes one inverse of it grounded at a node. A walk one node
# past the end changes no value here and is seen only by the checked kernel.
test survivors-3.1 {two_terminal of every pair either way round against two_terminals} -body {
    set substrate [::ubiety_kernel::Substrate]
    $substrate set_stack {7} {15 0.05} open
    $substrate set_discretisation 2 1.5 0.5
    $substrate add_contact small 0 0 1 1
    $substrate add_contact large 4 0 8 2
    $substrate add_contact far 20 0 22 1
    $substrate extract
    set every [$substrate two_terminals]
    set faults {}
    for {set i 0} {$i < 4} {incr i} {
        for {set j 0} {$j < 4} {incr j} {
            if {$i == $j} {
                continue
            }
            set value [$substrate two_terminal $i $j]
            set reference [lindex $every [expr {4 * $i + $j}]]
            if {!(abs($value / $reference - 1.0) < 1e-10)} {
                lappend faults "$i $j: $value against $reference"
            }
        }
    }
    rename $substrate ""
    set faults
} -result {}

cleanupTests
