# SPICE BODY OF A MAPPED NETLIST
# Gives every kit cell of module top its VDD and VSS on the new ports vddd and vss, writes the
# module with write_spice, and returns the text. A net numbered 0 would become ngspice's ground and
# an unconnected pin a floating node, so both are refused.
proc spice_body {top out} {
    yosys cd $top
    add -input vddd 1
    add -input vss 1
    set cells [tee -q -s result.string select -list {t:sg13g2_*}]
    foreach c [split [string trim $cells] "\n"] {
        set c [string trim $c]
        if {$c eq ""} continue
        set name [lindex [split $c /] end]
        connect -port $name VDD vddd
        connect -port $name VSS vss
    }
    yosys cd
    check -assert

    set tmp $out.tmp
    setattr -mod -unset top $top
    write_spice $tmp
    set fh [open $tmp r]
    set body [read $fh]
    close $fh
    file delete $tmp
    regsub -all -line {^\.SUBCKT } $body {.subckt } body
    regsub -all -line {^\.ENDS } $body {.ends } body
    foreach line [split $body "\n"] {
        if {[string match X* $line] && [lsearch -exact [lrange $line 1 end-1] 0] >= 0} { error "net 0 in: $line" }
        if {[string match X* $line] && [string match *_NC* $line]} { error "unconnected cell pin in: $line" }
    }
    return $body
}
