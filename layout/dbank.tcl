# Drain bank size from spice/rb_banks.spice and rb_core's DRAIN BANK section written for it.

namespace eval dbank {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable mim_pf 1.265                ;# 25-um cap_mim_m3_1, 2 fF/um2 on 25.15 um
    variable row_ohm 11.3                ;# one row of four at tt, gd at VDRV 1.62 V
    variable band1_hz 1.95e9
}

# BANK SIZE
# db_units and db_rows as a dict; an error names the file and what is wrong.
proc dbank::size {banks} {
    if {[catch {open $banks} f]} { error "no bank file $banks" }
    set text [read $f]
    close $f
    set size [dict create]
    foreach name {db_units db_rows} {
        set found [regexp -all -inline -line "^\\.param\\s+$name\\s*=\\s*(.*?)\\s*$" $text]
        if {![llength $found]} { error "$banks has no .param $name" }
        if {[llength $found] > 2} { error "$banks sets $name more than once" }
        set value [lindex $found 1]
        if {![string is integer -strict $value] || $value < 1} {
            error "$banks: $name = '$value' is not a positive integer"
        }
        dict set size $name [expr {int($value)}]
    }
    return $size
}

# SECTION
proc dbank::section {units rows banks} {
    variable mim_pf
    variable row_ohm
    variable band1_hz
    set stack_ohm [expr {1.0 / (2 * acos(-1) * $band1_hz * $units * $mim_pf * 1e-12 / 2)}]
    set on_ohm [expr {$row_ohm / $rows}]
    set plural [expr {$units > 1 ? "s" : ""}]

    set lines [list "* DRAIN BANK"]
    lappend lines "* written by layout/dbank.tcl from $banks (db_units $units, db_rows $rows), not by hand"
    lappend lines [format "* %d MIM%s of 25 um at each stack position (units in parallel, the generator stops at 30 um), %.2f pF in all" \
        $units $plural [expr {$units * $mim_pf / 2}]]
    lappend lines "* each position takes half of the 6-V drain peak (rated 5 V)"
    for {set u 0} {$u < $units} {incr u} {
        set tag [expr {$u ? "_$u" : ""}]
        lappend lines "xcd1$tag drain dbm sky130_fd_pr__cap_mim_m3_1 w=25 l=25"
        lappend lines "xcd2$tag dbm db sky130_fd_pr__cap_mim_m3_1 w=25 l=25"
    }
    lappend lines "* balancing 140k across each position, 93k holds db at 0 V when off"
    lappend lines "xrd1 drain dbm vss sky130_fd_pr__res_high_po_0p35 l=150"
    lappend lines "xrd2 dbm db vss sky130_fd_pr__res_high_po_0p35 l=150"
    lappend lines "xrdb db vss vss sky130_fd_pr__res_high_po_0p35 l=100"
    lappend lines [format "* switch: %d units of 100 um in %d rows of four, about %.1f ohm on at VDRV 1.62 V against the stack's %.0f ohm at 1.95 GHz" \
        [expr {4 * $rows}] $rows $on_ohm $stack_ohm]
    for {set r 0} {$r < $rows} {incr r} {
        lappend lines "xmdbr$r db gd vss vss rb_core_dbrow"
    }
    return $lines
}

# REWRITE
# Replaces the lines from "* DRAIN BANK" to ".ends rb_core" of the schematic and writes the result to out.
proc dbank::rewrite {schematic banks out} {
    variable root
    set size [size $banks]
    set f [open $schematic]
    set lines [split [read -nonewline $f] \n]
    close $f
    set first [lsearch -exact $lines "* DRAIN BANK"]
    set last [lsearch -exact $lines ".ends rb_core"]
    if {$first < 0 || $last < $first} { error "$schematic has no DRAIN BANK section before .ends rb_core" }
    set name [file normalize $banks]
    if {[string first $root/ $name] == 0} { set name [string range $name [string length $root/] end] }
    set new [lreplace $lines $first [expr {$last - 1}] \
        {*}[section [dict get $size db_units] [dict get $size db_rows] $name]]
    set text "[join $new \n]\n"
    if {[file exists $out]} {
        set f [open $out]
        set old [read $f]
        close $f
        if {$old eq $text} return
    }
    set f [open $out w]
    puts -nonewline $f $text
    close $f
}

# COMMAND
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set opt [dict create -banks [file join $dbank::root spice rb_banks.spice] \
        -schematic [file join $dbank::root spice rb_core.spice] -out ""]
    if {[llength $argv] % 2} {
        puts stderr "usage: tclsh layout/dbank.tcl ?-banks FILE? ?-schematic FILE? ?-out FILE?"
        exit 2
    }
    foreach {key value} $argv {
        if {![dict exists $opt $key]} {
            puts stderr "usage: tclsh layout/dbank.tcl ?-banks FILE? ?-schematic FILE? ?-out FILE?"
            exit 2
        }
        dict set opt $key $value
    }
    set out [dict get $opt -out]
    if {$out eq ""} { set out [dict get $opt -schematic] }
    if {[catch {dbank::rewrite [dict get $opt -schematic] [dict get $opt -banks] $out} message]} {
        puts stderr "dbank: $message"
        exit 1
    }
}
