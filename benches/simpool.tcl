namespace eval ::simpool {
    variable queue {}
    variable running 0
    variable results [dict create]
}

# signoff's summary line "BENCH CORNER ...: name=value, ..." tells whether the run gave figures (an
# ngspice error voids it), but it shortens long lists; the figures are read from the run's log, as
# ngspice printed them ("name = value"). A name printed more than once is kept as its range, min..max.
proc ::simpool::summary {bench output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {![string match "$bench *: *" $line]} continue
        set text [string range $line [expr {[string first ": " $line] + 2}] end]
        foreach item [split $text ,] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)=(\S+)} $item -> name value]} {
                dict set figures $name $value
            }
        }
    }
    return $figures
}

proc ::simpool::figures {bench outdir {log run.log}} {
    set logs [glob -nocomplain -directory [file join $outdir spec $bench] */$log]
    if {[llength $logs] != 1} { return {} }
    set channel [open [lindex $logs 0]]
    set values [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)} $line -> name value]
                && [string is double -strict $value]} {
            dict lappend values $name $value
        }
    }
    close $channel
    set figures [dict create]
    dict for {name list} $values {
        if {[llength $list] == 1} {
            dict set figures $name [lindex $list 0]
        } else {
            set sorted [lsort -real $list]
            dict set figures $name "[lindex $sorted 0]..[lindex $sorted end]"
        }
    }
    return $figures
}

# Each job is a key, the bench and a `signoff sim` command line (a list, with --out); at most $width run
# at once. Returns a dict of key -> {status output figures}; figures is empty for a run that gave none.
proc ::simpool::run {jobs width} {
    variable queue $jobs
    variable running 0
    variable results [dict create]
    variable done 0
    for {set i 0} {$i < $width} {incr i} {
        start
    }
    while {$running > 0} {
        vwait ::simpool::done
    }
    return $results
}

proc ::simpool::start {} {
    variable queue
    variable running
    if {![llength $queue]} return
    set queue [lassign $queue key bench command]
    set channel [open |[list {*}$command 2>@1] r]
    fconfigure $channel -blocking 0
    incr running
    puts stderr "started $key"
    set outdir [lindex $command [expr {[lsearch -exact $command --out] + 1}]]
    fileevent $channel readable [list ::simpool::collect $bench $key $outdir $channel]
    variable buffer
    set buffer($key) ""
}

proc ::simpool::collect {bench key outdir channel} {
    variable buffer
    variable results
    variable running
    variable done
    append buffer($key) [::read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        set status [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : 99}]
    }
    set output $buffer($key)
    unset buffer($key)
    set figures {}
    if {[dict size [summary $bench $output]]} {
        set figures [figures $bench $outdir]
    }
    dict set results $key [list $status $output $figures]
    puts stderr "finished $key (exit $status)"
    incr running -1
    start
    set done 1
}

# OPTIONS
# -key value pairs over the defaults; an unknown key prints the usage and exits 2
proc ::simpool::options {defaults argv usage} {
    if {[llength $argv] % 2} { puts stderr "usage: $usage"; exit 2 }
    foreach {key value} $argv {
        if {![dict exists $defaults $key]} { puts stderr "usage: $usage"; exit 2 }
        dict set defaults $key $value
    }
    return $defaults
}

# RECORDS
proc ::simpool::reason {output} {
    return [lindex [split [string trim $output] \n] 0]
}

# a run's line under FIGURES
proc ::simpool::line {label status output figures} {
    if {[dict size $figures] == 0} {
        return "$label: no figures (exit $status): [reason $output]"
    }
    return "$label: [join [lmap {name value} $figures {set _ "$name=$value"}] {, }]"
}

# Title, then the start and length of the run followed by $stamp, then the blocks with a blank line
# between them; each element of a block is written as one puts.
proc ::simpool::record {file title started stamp blocks} {
    set out [open $file w]
    puts $out $title
    puts $out "Run [clock format $started -format {%Y-%m-%d %H:%M} -gmt 1] UTC,\
        [expr {[clock seconds] - $started}] s$stamp"
    set first 1
    foreach block $blocks {
        if {!$first} { puts $out "" }
        set first 0
        foreach text $block { puts $out $text }
    }
    close $out
}
