# rbmeas: waveform measurement for the Rose Band power amplifier benches.
#
# Reads an ngspice raw file (binary, as ngspice writes it by default, or the ASCII "Values:" form)
# and measures its vectors: window selection, trapezoid means, Fourier coefficients, level crossings
# and the worst-of pick over a group of vectors. Plain Tcl 8.6, no compiled extension.
#
# Conventions. A waveform is a pair of equal-length lists: the scale t (seconds, increasing, uneven
# steps) and the values y. Between two samples a waveform is taken as linear, so values at an instant
# are linear interpolations and integrals are sums of trapezoids. Every error is raised with
# `error MESSAGE "" {RBMEAS ...}` and a message that names the file or the quantity at fault.

package require Tcl 8.6

namespace eval ::rbmeas {
    namespace export readraw plainname group locate slice at integral mean fourier harmonic \
        crossings timeabove risetimes extremes worst
}

# Largest finite double; anything beyond it is infinite.
set ::rbmeas::DBL_MAX 1.7976931348623157e308

proc ::rbmeas::Fail {code message} {
    return -code error -errorcode [list RBMEAS $code] $message
}

# ------------------------------------------------------------------------------------------------
# Raw file reader
# ------------------------------------------------------------------------------------------------

# Name of a vector without ngspice's type wrapper: ngspice writes a voltage vector made by `let x`
# as "v(x)" and a current vector as "i(x)"; "time" stays "time".
proc ::rbmeas::plainname {rawname} {
    if {[regexp {^[vViI]\((.+)\)$} $rawname -> inner]} {
        return $inner
    }
    return $rawname
}

# readraw FILE -> dict: plain vector name -> list of values, in the file's order (scale first).
# Accepts one real plot, padded, as ngspice's `write` makes it. Anything else is an error: a missing
# or empty file, a header line not understood, fewer or more data than the header promises, a value
# that is not a finite number, a scale that goes back in time.
proc ::rbmeas::readraw {file} {
    if {![file exists $file]} {
        Fail NOFILE "raw file $file does not exist"
    }
    if {[catch {
        set fd [open $file rb]
        set data [read $fd]
        close $fd
    } msg]} {
        Fail NOFILE "raw file $file cannot be read: $msg"
    }
    if {[string length $data] == 0} {
        Fail EMPTY "raw file $file is empty"
    }

    # Header: "Key: value" lines up to the "Binary:" or "Values:" line.
    set pos 0
    set lineno 0
    set nvars -1
    set npoints -1
    set flags ""
    set rawnames {}
    set form ""
    set maxlines 100000
    while {$form eq ""} {
        incr lineno
        if {$lineno > $maxlines} {
            Fail HEADER "raw file $file: no Binary: or Values: line in its first $maxlines lines"
        }
        set nl [string first "\n" $data $pos]
        if {$nl < 0} {
            Fail TRUNCATED "raw file $file: header ends at line $lineno before the data\
                (truncated file?)"
        }
        set line [string trimright [string range $data $pos [expr {$nl - 1}]] "\r"]
        set pos [expr {$nl + 1}]
        if {![regexp {^([A-Za-z. ]+):(.*)$} $line -> key value]} {
            Fail HEADER "raw file $file: header line $lineno not understood: \"$line\""
        }
        set value [string trim $value]
        switch -- [string tolower $key] {
            title - date - command - plotname - option {
                # Free text.
            }
            flags {
                set flags [string tolower $value]
                foreach flag $flags {
                    if {$flag ni {real padded}} {
                        Fail HEADER "raw file $file: flag \"$flag\" not supported (only one real,\
                            padded plot is read)"
                    }
                }
                if {"real" ni $flags} {
                    Fail HEADER "raw file $file: Flags line \"$value\" does not say real"
                }
            }
            "no. variables" {
                if {![string is digit -strict $value] || $value < 1} {
                    Fail HEADER "raw file $file: header line $lineno: bad number of variables\
                        \"$value\""
                }
                set nvars [scan $value %d]
            }
            "no. points" {
                if {![string is digit -strict $value] || $value < 1} {
                    Fail HEADER "raw file $file: header line $lineno: bad number of points\
                        \"$value\" (empty run?)"
                }
                set npoints [scan $value %d]
            }
            variables {
                if {$value ne ""} {
                    Fail HEADER "raw file $file: header line $lineno not understood: \"$line\""
                }
                if {$nvars < 1} {
                    Fail HEADER "raw file $file: Variables: comes before No. Variables:"
                }
                for {set i 0} {$i < $nvars} {incr i} {
                    incr lineno
                    set nl [string first "\n" $data $pos]
                    if {$nl < 0} {
                        Fail TRUNCATED "raw file $file: the variable list ends after $i of $nvars\
                            variables (truncated file?)"
                    }
                    set vline [string trimright [string range $data $pos [expr {$nl - 1}]] "\r"]
                    set pos [expr {$nl + 1}]
                    lappend rawnames [VariableName $file $lineno $vline $i]
                }
            }
            binary - values {
                if {$value ne ""} {
                    Fail HEADER "raw file $file: header line $lineno not understood: \"$line\""
                }
                set form [string tolower $key]
            }
            default {
                Fail HEADER "raw file $file: header line $lineno not understood: \"$line\""
            }
        }
    }
    if {$flags eq ""} {
        Fail HEADER "raw file $file: no Flags: line in the header"
    }
    if {$nvars < 1 || $npoints < 1} {
        Fail HEADER "raw file $file: the header gives no number of variables or of points"
    }
    if {[llength $rawnames] != $nvars} {
        Fail HEADER "raw file $file: no Variables: list in the header"
    }

    if {$form eq "binary"} {
        set columns [BinaryColumns $file $data $pos $nvars $npoints]
    } else {
        set columns [AsciiColumns $file [string range $data $pos end] $nvars $npoints]
    }

    set vectors [dict create]
    foreach rawname $rawnames column $columns {
        set name [plainname $rawname]
        if {[dict exists $vectors $name]} {
            Fail HEADER "raw file $file: two vectors are both named \"$name\""
        }
        CheckFinite $file $name $column
        dict set vectors $name $column
    }
    CheckScale $file [lindex $rawnames 0] [lindex $columns 0]
    return $vectors
}

# One line of the variable list: "<tab>index<tab>name<tab>type" and, optionally, ngspice's plot
# attributes (min= max= color= grid= plot=).
proc ::rbmeas::VariableName {file lineno vline i} {
    set fields [regexp -all -inline {\S+} $vline]
    if {[llength $fields] < 3 || [lindex $fields 0] ne $i} {
        Fail HEADER "raw file $file: variable line $lineno not understood (variable $i expected):\
            \"$vline\""
    }
    foreach extra [lrange $fields 3 end] {
        if {![regexp {^(min|max|color|grid|plot)=.+$} $extra]} {
            Fail HEADER "raw file $file: variable line $lineno: attribute \"$extra\" not supported"
        }
    }
    return [lindex $fields 1]
}

# Binary data: npoints rows of nvars little-endian doubles, exactly.
proc ::rbmeas::BinaryColumns {file data pos nvars npoints} {
    set count [expr {$nvars * $npoints}]
    set want [expr {8 * $count}]
    set have [expr {[string length $data] - $pos}]
    if {$have < $want} {
        Fail TRUNCATED "raw file $file is truncated: the header promises $npoints points of $nvars\
            variables ($want bytes of data), the file holds $have"
    }
    if {$have > $want} {
        Fail HEADER "raw file $file: [expr {$have - $want}] bytes after the $npoints points the\
            header promises (a second plot or a garbled header?)"
    }
    binary scan $data @${pos}q$count flat
    return [Columns $flat $nvars]
}

# ASCII data: for each point, its index and then nvars numbers, separated by white space.
proc ::rbmeas::AsciiColumns {file text nvars npoints} {
    set tokens [regexp -all -inline {\S+} $text]
    set want [expr {($nvars + 1) * $npoints}]
    if {[llength $tokens] < $want} {
        Fail TRUNCATED "raw file $file is truncated: the header promises $npoints points of $nvars\
            variables ($want numbers with the point indices), the file holds [llength $tokens]"
    }
    if {[llength $tokens] > $want} {
        Fail HEADER "raw file $file: [expr {[llength $tokens] - $want}] values after the\
            $npoints points the header promises"
    }
    set flat {}
    set k 0
    set point 0
    foreach token $tokens {
        if {$k == 0} {
            if {$token ne $point} {
                Fail VALUE "raw file $file: point index \"$token\" where $point was expected"
            }
        } else {
            if {![string is double -strict $token]} {
                Fail VALUE "raw file $file: value \"$token\" of point $point, variable\
                    [expr {$k - 1}], is not a number"
            }
            lappend flat $token
        }
        if {[incr k] > $nvars} {
            set k 0
            incr point
        }
    }
    return [Columns $flat $nvars]
}

# Split a row-major list (n values a row) into its n columns. The loop is generated for n so that
# it is byte-compiled: one pass over the data.
proc ::rbmeas::Columns {flat n} {
    set names {}
    set body {}
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        lappend names x$i
        append body "lappend c$i \$x$i\n"
        append result " \$c$i"
    }
    set init {}
    for {set i 0} {$i < $n} {incr i} {
        append init "set c$i {}\n"
    }
    set script "$init foreach [list $names] \$flat {\n$body}\n return \[list$result\]"
    return [apply [list flat $script] $flat]
}

proc ::rbmeas::CheckFinite {file name values} {
    # A comparison with NaN is false, so a NaN fails the test as an infinity does.
    set big $::rbmeas::DBL_MAX
    set small [expr {-$big}]
    set k 0
    foreach x $values {
        if {!($x >= $small && $x <= $big)} {
            Fail VALUE "raw file $file: vector $name holds a value that is not a finite number\
                ($x at point $k)"
        }
        incr k
    }
}

proc ::rbmeas::CheckScale {file name t} {
    set prev [lindex $t 0]
    set k 0
    foreach ti $t {
        if {$ti < $prev} {
            Fail VALUE "raw file $file: scale $name goes back at point $k ($prev, then $ti)"
        }
        set prev $ti
        incr k
    }
}

# group VECTORS PREFIX -> dict of the vectors whose plain name starts with PREFIX (file order).
proc ::rbmeas::group {vectors prefix} {
    return [dict filter $vectors key ${prefix}*]
}

# ------------------------------------------------------------------------------------------------
# Window and interpolation
# ------------------------------------------------------------------------------------------------

# locate T TS -> index i of the segment holding TS: t(i) <= TS < t(i+1), by bisection;
# the last segment when TS is the last time point.
proc ::rbmeas::locate {t ts} {
    set lo 0
    set hi [expr {[llength $t] - 1}]
    if {$hi < 1 || $ts < [lindex $t 0] || $ts > [lindex $t end]} {
        Fail RANGE "time $ts lies outside the run ([lindex $t 0] .. [lindex $t end])"
    }
    # Invariant: t(lo) <= ts, and ts < t(hi) or hi is the last point.
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $ts} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    return $lo
}

# at T Y TS -> y(TS), linear between the samples around TS.
proc ::rbmeas::at {t y ts} {
    set i [locate $t $ts]
    return [Lerp [lindex $t $i] [lindex $y $i] [lindex $t $i+1] [lindex $y $i+1] $ts]
}

proc ::rbmeas::Lerp {t0 y0 t1 y1 ts} {
    if {$t1 == $t0} {
        return $y1
    }
    return [expr {$y0 + ($y1 - $y0) * ($ts - $t0) / ($t1 - $t0)}]
}

# slice T Y TS -> the values of Y from TS to the end, the first one interpolated at TS, so that a
# window [TS, t_end] covers exactly the asked length. (slice T T TS gives the window's time.)
proc ::rbmeas::slice {t y ts} {
    set i [locate $t $ts]
    if {[lindex $t $i] == $ts} {
        return [lrange $y $i end]
    }
    set first [Lerp [lindex $t $i] [lindex $y $i] [lindex $t $i+1] [lindex $y $i+1] $ts]
    return [linsert [lrange $y $i+1 end] 0 $first]
}

# ------------------------------------------------------------------------------------------------
# Integrals and harmonics
# ------------------------------------------------------------------------------------------------

# integral T Y = sum over segments of (t(k+1) - t(k)) * (y(k) + y(k+1)) / 2
proc ::rbmeas::integral {t y} {
    set sum 0.0
    set tp [lindex $t 0]
    set yp [lindex $y 0]
    foreach tk [lrange $t 1 end] yk [lrange $y 1 end] {
        set sum [expr {$sum + ($tk - $tp) * ($yp + $yk) / 2.0}]
        set tp $tk
        set yp $yk
    }
    return $sum
}

# mean T Y = integral(Y dt) / (t_end - t_0)
proc ::rbmeas::mean {t y} {
    set length [expr {[lindex $t end] - [lindex $t 0]}]
    if {$length <= 0} {
        Fail RANGE "mean over an empty window"
    }
    return [expr {[integral $t $y] / $length}]
}

# fourier T Y F K -> {re im} of the complex amplitude at K*F over the window [t_0, t_end]:
#   Y_K = 2/Tw * integral( y(t) * exp(-j*K*w*(t - t_0)) dt ),  w = 2*pi*F,  Tw = t_end - t_0
# by trapezoids; a sine of amplitude A at K*F over whole periods gives |Y_K| = A.
proc ::rbmeas::fourier {t y f k} {
    set t0 [lindex $t 0]
    set tw [expr {[lindex $t end] - $t0}]
    if {$tw <= 0} {
        Fail RANGE "Fourier coefficient over an empty window"
    }
    set w [expr {2.0 * acos(-1.0) * $f * $k}]
    set re 0.0
    set im 0.0
    set tp 0.0
    set cp [lindex $y 0]
    set sp 0.0
    foreach tk [lrange $t 1 end] yk [lrange $y 1 end] {
        set tau [expr {$tk - $t0}]
        set ck [expr {$yk * cos($w * $tau)}]
        set sk [expr {$yk * sin($w * $tau)}]
        set re [expr {$re + ($tau - $tp) * ($cp + $ck) / 2.0}]
        set im [expr {$im - ($tau - $tp) * ($sp + $sk) / 2.0}]
        set tp $tau
        set cp $ck
        set sp $sk
    }
    return [list [expr {2.0 * $re / $tw}] [expr {2.0 * $im / $tw}]]
}

# harmonic T Y F K = |Y_K|
proc ::rbmeas::harmonic {t y f k} {
    lassign [fourier $t $y $f $k] re im
    return [expr {hypot($re, $im)}]
}

# ------------------------------------------------------------------------------------------------
# Crossings and edges
# ------------------------------------------------------------------------------------------------

# crossings T Y LEVEL EDGE -> instants where Y passes LEVEL, linear between samples.
#   rise: y(k) < LEVEL <= y(k+1);   fall: y(k) > LEVEL >= y(k+1)
proc ::rbmeas::crossings {t y level edge} {
    if {$edge ni {rise fall}} {
        Fail ARG "edge must be rise or fall, not \"$edge\""
    }
    set out {}
    set tp [lindex $t 0]
    set yp [lindex $y 0]
    foreach tk [lrange $t 1 end] yk [lrange $y 1 end] {
        if {($edge eq "rise" && $yp < $level && $yk >= $level)
                || ($edge eq "fall" && $yp > $level && $yk <= $level)} {
            lappend out [expr {$tp + ($level - $yp) * ($tk - $tp) / ($yk - $yp)}]
        }
        set tp $tk
        set yp $yk
    }
    return $out
}

# timeabove T Y LEVEL -> total time with y > LEVEL, each segment split at its crossing.
proc ::rbmeas::timeabove {t y level} {
    set sum 0.0
    set tp [lindex $t 0]
    set yp [lindex $y 0]
    foreach tk [lrange $t 1 end] yk [lrange $y 1 end] {
        set dt [expr {$tk - $tp}]
        if {$yp > $level && $yk > $level} {
            set sum [expr {$sum + $dt}]
        } elseif {$yp > $level || $yk > $level} {
            # One end above: the share of the segment above LEVEL.
            set above [expr {max($yp, $yk) - $level}]
            set sum [expr {$sum + $dt * $above / abs($yk - $yp)}]
        }
        set tp $tk
        set yp $yk
    }
    return $sum
}

# risetimes T Y LO HI -> for each rising edge, t(rise through HI) - t(last rise through LO before
# it). An edge already past LO when the waveform starts is not counted.
proc ::rbmeas::risetimes {t y lo hi} {
    set up [concat [lmap x [crossings $t $y $lo rise] {list $x lo}] \
        [lmap x [crossings $t $y $hi rise] {list $x hi}]]
    set out {}
    set tlo ""
    foreach event [lsort -real -index 0 $up] {
        lassign $event te which
        if {$which eq "lo"} {
            set tlo $te
        } elseif {$tlo ne ""} {
            lappend out [expr {$te - $tlo}]
            set tlo ""
        }
    }
    return $out
}

# ------------------------------------------------------------------------------------------------
# Extremes and the worst-of pick
# ------------------------------------------------------------------------------------------------

# extremes Y -> {min max}
proc ::rbmeas::extremes {y} {
    set lo [lindex $y 0]
    set hi $lo
    foreach x $y {
        if {$x < $lo} {
            set lo $x
        } elseif {$x > $hi} {
            set hi $x
        }
    }
    return [list $lo $hi]
}

# worst VECTORS -> {value name}: the largest value over all the given vectors (a dict name -> list)
# and the vector that holds it.
proc ::rbmeas::worst {vectors} {
    if {[dict size $vectors] == 0} {
        Fail ARG "worst of no vector"
    }
    set best ""
    set bestname ""
    dict for {name y} $vectors {
        set peak [lindex [extremes $y] 1]
        if {$best eq "" || $peak > $best} {
            set best $peak
            set bestname $name
        }
    }
    return [list $best $bestname]
}

package provide rbmeas 1.0
