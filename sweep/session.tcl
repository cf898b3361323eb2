package require md5
namespace eval session {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable blocks {rb_driver rb_core rb_bias rb_lbank rb_bankdrv}
    variable carrier {0 2.4e9 1 1.95e9}
    variable override {}                 ;# block or spice/ file to a trial file
}

# CORNERS
# from the locked limits
proc session::corners {} {
    variable root
    set f [open [file join $root signoff rose_band.limits.toml]]
    set text [read $f]
    close $f
    set out [dict create]
    foreach chunk [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
        set chunk [lindex [split [string map {"\[\[" \x02} $chunk] \x02] 0]
        set c [dict create res nom cap nom]
        foreach key {name process vdd temp res cap} {
            if {[regexp -line "^$key\\s*=\\s*\"?(\[^\"\\s#\]+)" $chunk -> v]} { dict set c $key $v }
        }
        if {![regexp {vpa\s*=\s*([0-9.]+)} $chunk -> vpa]} { error "session: corner without vpa" }
        dict set c vpa $vpa
        foreach key {name process vdd temp} {
            if {![dict exists $c $key]} { error "session: a corner lacks $key" }
        }
        dict set out [dict get $c name] $c
    }
    return $out
}

# kit models, as signoff loads them
proc session::header {c} {
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set p [dict get $c process]
    set res [dict get $c res]
    set cap [dict get $c cap]
    set rc [expr {$res eq "nom" ? "typical" : $res}]
    set cc [expr {$cap eq "nom" ? "typical" : $cap}]
    set h "* bench pa session at [dict get $c name]\n"
    append h ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
    append h ".param process_mc_factor=1\n.param mismatch_factor=1\n"
    foreach f [list continuous/parameters_fet_$p.spice continuous/parameters_res_$res.spice \
            continuous/parameters_cap_$cap.spice continuous/models_global.spice \
            continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice \
            continuous/models_resistors.spice continuous/models_capacitors.spice corners/$p.spice \
            corners/$p/specialized_cells.spice rescap/res_${rc}__cap_$cc.spice \
            rescap/res_${rc}__cap_${cc}__lin.spice] {
        set path [file join $kit $f]
        if {![file exists $path]} { error "session: no kit file $path" }
        append h ".include $path\n"
    }
    append h ".temp [dict get $c temp]\n.param vdd=[dict get $c vdd]\n.param vpa=[dict get $c vpa]\n"
    return $h
}

# TRIAL BLOCKS
# The extracted core of build/extracted/rb_core.spice and any trial files (block -> file) as the
# override; an error names what is missing.
proc session::use_extracted {{trials {}}} {
    variable root
    variable override
    set core [file join $root build extracted rb_core.spice]
    if {![file exists $core]} { error "no $core; run signoff extract signoff/rb_core.toml rb_core" }
    set override [dict create rb_core $core]
    dict for {block path} $trials {
        if {![file exists $path]} { error "no trial file $path for $block" }
        dict set override $block [file normalize $path]
    }
}

# a core netlist of its own (a drawn variant) in place of build/extracted/rb_core.spice
proc session::use_core {path} {
    variable override
    if {![file exists $path]} { error "no core netlist $path" }
    dict set override rb_core [file normalize $path]
}

# DRAIN-BANK VARIANT
# rb_core with db_units MIM units at each stack position and db_rows switch rows, drawn and extracted in
# build/sweep/core_U_R from a copy of spice/rb_banks.spice and a schematic written for it; the work
# tree's files stay as they are. Returns the extracted netlist, for use_core.
proc session::core_variant {db_units db_rows} {
    variable root
    foreach value [list $db_units $db_rows] {
        if {![string is integer -strict $value] || $value < 1} { error "core_variant: '$value' is not a positive integer" }
    }
    set name core_${db_units}_$db_rows
    set rel [file join build sweep $name]
    set dir [file join $root $rel]
    file delete -force $dir
    file mkdir $dir

    # banks copy and schematic
    set f [open [file join $root spice rb_banks.spice]]
    set lines [split [read -nonewline $f] \n]
    close $f
    set lines [lsearch -all -inline -not -regexp $lines {^\.param\s+db_(units|rows)\s*=}]
    lappend lines ".param db_units = $db_units" ".param db_rows = $db_rows"
    set banks [file join $dir rb_banks.spice]
    set f [open $banks w]
    puts $f [join $lines \n]
    close $f
    namespace eval :: [list source [file join $root layout dbank.tcl]]
    dbank::rewrite [file join $root spice rb_core.spice] $banks [file join $dir rb_core.spice]

    # layout
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set gds [file join $dir rb_core.gds]
    set log [file join $dir magic.log]
    if {[catch {exec env RB_CORE_BANKS=$banks RB_CORE_GDS=$gds magic -dnull -noconsole -rcfile $rc \
            [file join $root layout rb_core.tcl] < /dev/null > $log 2>@1} message] || ![file exists $gds]} {
        error "core_variant: magic drew no $gds (log $log)"
    }

    # extraction, with its match against the schematic
    set cmd [list signoff extract signoff/rb_core.toml rb_core -D core_layout=$rel/rb_core.gds \
        -D core_schematic=$rel/rb_core.spice --out $rel/signoff --to $rel/extracted]
    if {[catch {exec sh -c "cd '$root' && exec [join $cmd]" > [file join $dir extract.log] 2>@1} message]} {
        error "core_variant: signoff extract failed (log [file join $dir extract.log])"
    }
    set netlist [file join $dir extracted rb_core.spice]
    if {![file exists $netlist]} { error "core_variant: no $netlist (log [file join $dir extract.log])" }
    return $netlist
}

# POINTS
# every combination of the axes after the fixed pairs, tagged p1, p2, ...
proc session::points {axes {fixed {}}} {
    set combos {{}}
    foreach {param values} $axes {
        set next {}
        foreach base $combos { foreach v $values { lappend next [concat $base [list $param $v]] } }
        set combos $next
    }
    set points {}
    set i 0
    foreach c $combos { lappend points [list p[incr i] [concat $fixed $c]] }
    return $points
}

# DECK
# bench pa's own deck for one point, as signoff runs it: the corner's header, the blocks (or their
# trial files), the point's bank values written over spice/rb_banks.spice, the controller's compiled
# file linked into the folder (ngspice lowers the case of a path in sim_args) and the raw file named
# after the point.
proc session::banks {path params} {
    set f [open $path]
    set text [read $f]
    close $f
    foreach {name value} $params {
        if {![regsub -line "^\\.param $name = .*$" $text ".param $name = $value" text]} {
            error "session: [file tail $path] has no .param $name"
        }
    }
    return $text
}

# the point's parameters that a file defines; the banks file takes every one the others leave
proc session::own_params {path params banks} {
    variable root
    set f [open $path]
    set text [read $f]
    close $f
    set own {}
    foreach {name value} $params {
        set here [regexp -line "^\\.param $name = " $text]
        if {!$banks && $here} { lappend own $name $value }
        if {$banks && ($here || ![in_network $name])} { lappend own $name $value }
    }
    return $own
}

proc session::in_network {name} {
    variable root
    set f [open [file join $root spice rb_network.spice]]
    set text [read $f]
    close $f
    return [regexp -line "^\\.param $name = " $text]
}

proc session::deck {c band tag params sdir extra} {
    variable root
    variable blocks
    variable override
    set f [open [file join $root benches pa.sp]]
    set lines [split [read $f] \n]
    close $f
    set vvp [file join $root build rtl rb_ctrl.vvp]
    if {![file exists $vvp]} { error "session: no $vvp; run make rtl" }
    set link [file join $sdir cosim0]
    if {![file exists $link]} { file link -symbolic $link $vvp }
    set d [header $c]
    append d ".param band=$band\n"
    foreach b $blocks {
        set path [expr {[dict exists $override $b] ? [dict get $override $b] : [file join $root spice $b.spice]}]
        append d ".include $path\n"
    }
    # the included project files' content, so that a reused folder ran the same circuit
    set files [lmap b $blocks { expr {[dict exists $override $b] ? [dict get $override $b] : [file join $root spice $b.spice]} }]
    foreach name {rb_top rb_network rb_banks} {
        lappend files [expr {[dict exists $override $name] ? [dict get $override $name] : [file join $root spice $name.spice]}]
    }
    set sum {}
    foreach path $files {
        set f [open $path]
        append sum [md5::md5 -hex [read $f]] " "
        close $f
    }
    append d "* content [string trim $sum]\n"
    set written 0
    foreach line [lrange $lines 1 end] {
        if {$line eq ".end"} continue
        regsub {^\.include \.\./} $line ".include $root/" line
        if {[regexp {^\.include .*/spice/(\w+)\.spice$} $line -> name]} {
            set path [expr {[dict exists $override $name] ? [dict get $override $name] : [file join $root spice $name.spice]}]
            if {$name eq "rb_banks"} {
                set line [banks $path [own_params $path $params 1]]
            } elseif {[llength [own_params $path $params 0]]} {
                set line [banks $path [own_params $path $params 0]]
            } else {
                set line ".include $path"
            }
        }
        regsub {(sim_args=\[")[^"]+("\])} $line {\1./cosim0\2} line
        if {[regsub {^write pa\.raw } $line "write pt_$tag.raw " line]} { set written 1 }
        if {[string match .control* $line]} { append d "$extra\n" }
        append d "$line\n"
    }
    if {!$written} { error "session: benches/pa.sp has no 'write pa.raw' line" }
    append d ".end\n"
    return $d
}

# RUN
# a point run before in any session folder of dir with the same deck; its files are linked into sdir
proc session::reused {dir sdir tag text} {
    foreach old [glob -nocomplain -directory $dir s*/pt_$tag.sp] {
        set raw [file rootname $old].raw
        if {![file exists $raw]} continue
        set f [open $old]
        set same [expr {[read $f] eq $text}]
        close $f
        if {!$same} continue
        if {[file dirname $old] ne $sdir} {
            foreach ext {sp raw log} {
                set to [file join $sdir pt_$tag.$ext]
                file delete $to
                if {[file exists [file rootname $old].$ext]} { file link -hard $to [file rootname $old].$ext }
            }
        }
        return 1
    }
    return 0
}

# tag to {ok figures} or {failed reason}
# With reuse, a point whose deck equals the one in the folder and whose raw file is there is read
# again rather than run.
proc session::run {dir cname band points {jobs 4} {extra ""} {reuse 0}} {
    variable root
    variable carrier
    set c [dict get [corners] $cname]
    # Without these lines the ff models fail ngspice's model check.
    set init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
    set n [expr {min($jobs, [llength $points])}]
    set chunks [lrepeat $n {}]
    set k 0
    foreach p $points {
        lset chunks [expr {$k % $n}] [concat [lindex $chunks [expr {$k % $n}]] [list $p]]
        incr k
    }
    if {!$reuse} { file delete -force $dir }
    set pids {}
    for {set s 0} {$s < $n} {incr s} {
        set sdir [file join $dir s$s]
        file mkdir $sdir
        set script {}
        foreach p [lindex $chunks $s] {
            lassign $p tag params
            set text [deck $c $band $tag $params $sdir $extra]
            set sp [file join $sdir pt_$tag.sp]
            set raw [file join $sdir pt_$tag.raw]
            if {$reuse && [reused $dir $sdir $tag $text]} continue
            file delete $raw
            set f [open $sp w]
            puts -nonewline $f $text
            close $f
            append script "ngspice -b pt_$tag.sp > pt_$tag.log 2>&1\n"
        }
        if {$script eq ""} continue
        set f [open [file join $sdir .spiceinit] w]; puts -nonewline $f $init; close $f
        set f [open [file join $sdir run.sh] w]; puts -nonewline $f $script; close $f
        lappend pids [exec sh -c "cd '$sdir' && exec sh run.sh" &]
    }
    # wait for every session
    while 1 {
        set alive 0
        foreach pid $pids {
            if {![catch {open /proc/$pid/stat} f]} {
                set st [lindex [split [read $f]] 2]
                close $f
                if {$st ne "Z"} { incr alive }
            }
        }
        if {!$alive} break
        after 2000
    }
    set out [dict create]
    set freq [dict get $carrier $band]
    for {set s 0} {$s < $n} {incr s} {
        set sdir [file join $dir s$s]
        foreach p [lindex $chunks $s] {
            set tag [lindex $p 0]
            set raw [file join $sdir pt_$tag.raw]
            if {![file exists $raw]} {
                dict set out $tag [list failed "no raw file (log: $sdir/pt_$tag.log)"]
                continue
            }
            if {[catch {exec tclsh [file join $root meas pa_post.tcl] -raw $raw -freq $freq} res]} {
                dict set out $tag [list failed [string map {\n " "} $res]]
                continue
            }
            set figs [dict create]
            foreach line [split $res \n] {
                if {[regexp {^(\S+) = (\S+)$} $line -> k v]} { dict set figs $k $v }
            }
            dict set out $tag [list ok $figs]
        }
    }
    return $out
}
