package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root layout dbank.tcl]
set scratch [makeDirectory dbank]

proc banks {text} {
    global scratch
    set path [file join $scratch rb_banks.spice]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

# BANK SIZE
test size-landed {the work tree's bank file reads} -body {
    dbank::size [file join $root spice rb_banks.spice]
} -match regexp -result {^db_units \d+ db_rows \d+$}

test size-missing {a missing db_rows is an error} -body {
    dbank::size [banks ".param rb_h = 7\n.param db_units = 2\n"]
} -returnCodes error -match glob -result {*has no .param db_rows}

test size-zero {zero units is an error} -body {
    dbank::size [banks ".param db_units = 0\n.param db_rows = 3\n"]
} -returnCodes error -match glob -result {*db_units = '0' is not a positive integer}

test size-fraction {a fraction is an error} -body {
    dbank::size [banks ".param db_units = 1.5\n.param db_rows = 3\n"]
} -returnCodes error -match glob -result {*db_units = '1.5' is not a positive integer}

test size-twice {a second definition is an error} -body {
    dbank::size [banks ".param db_units = 1\n.param db_rows = 3\n.param db_rows = 4\n"]
} -returnCodes error -match glob -result {*sets db_rows more than once}

# SECTION
test section-count {two units and six rows give four MIMs and six switch rows} -body {
    set lines [dbank::section 2 6 spice/rb_banks.spice]
    list [llength [lsearch -all -regexp $lines {^xcd[12]}]] [llength [lsearch -all -regexp $lines {^xmdbr}]] \
        [llength [lsearch -all -regexp $lines {^xr}]]
} -result {4 6 3}

test rewrite-landed {the work tree's schematic is already written for its bank file} -body {
    set out [file join $scratch rb_core.spice]
    dbank::rewrite [file join $root spice rb_core.spice] [file join $root spice rb_banks.spice] $out
    set f [open $out]; set a [read $f]; close $f
    set f [open [file join $root spice rb_core.spice]]; set b [read $f]; close $f
    expr {$a eq $b}
} -result 1

cleanupTests
