package require Tcl 8.6

namespace eval ::rbmeas {
    namespace export readraw plainname group locate slice at integral mean fourier harmonic \
        crossings timeabove risetimes extremes worst
}

# largest finite double
set ::rbmeas::DBL_MAX 1.7976931348623157e308

proc ::rbmeas::Fail {code message} {
    return -code error -errorcode [list RBMEAS $code] $message
}

# RAW FILE READER

# strip the v() or i() wrapper
proc ::rbmeas::plainname {rawname} {
    if {[regexp {^[vViI]\((.+)\)$} $rawname -> inner]} {
        return $inner
    }
    return $rawname
}

# name -> values, scale first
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

    # header lines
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
                # free text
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

# index, name, type, plot attributes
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

# little-endian doubles, row-major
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

# point index, then its values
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

# The loop is generated for n columns so that it is byte-compiled and reads the data in one pass.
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
    # A NaN fails both comparisons, as an infinity does.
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

# vectors by name prefix
proc ::rbmeas::group {vectors prefix} {
    return [dict filter $vectors key ${prefix}*]
}

# WINDOW AND INTERPOLATION

# segment of ts by bisection
proc ::rbmeas::locate {t ts} {
    set lo 0
    set hi [expr {[llength $t] - 1}]
    if {$hi < 1 || $ts < [lindex $t 0] || $ts > [lindex $t end]} {
        Fail RANGE "time $ts lies outside the run ([lindex $t 0] .. [lindex $t end])"
    }
    # t(lo) <= ts < t(hi), or hi last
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

# linear value at ts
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

# The first value is interpolated at ts so that the window spans exactly the asked length.
proc ::rbmeas::slice {t y ts} {
    set i [locate $t $ts]
    if {[lindex $t $i] == $ts} {
        return [lrange $y $i end]
    }
    set first [Lerp [lindex $t $i] [lindex $y $i] [lindex $t $i+1] [lindex $y $i+1] $ts]
    return [linsert [lrange $y $i+1 end] 0 $first]
}

# samples from ts to te, both ends interpolated; returns the times and the values
proc ::rbmeas::window {t y ts te} {
    if {!($te > $ts)} {
        Fail RANGE "window from $ts to $te is empty"
    }
    set i [locate $t $te]
    set tt [lrange $t 0 $i]
    set yy [lrange $y 0 $i]
    if {[lindex $tt end] < $te} {
        lappend tt $te
        lappend yy [at $t $y $te]
    }
    return [list [slice $tt $tt $ts] [slice $tt $yy $ts]]
}

# INTEGRALS AND HARMONICS

# trapezoid integral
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

# trapezoid mean
proc ::rbmeas::mean {t y} {
    set length [expr {[lindex $t end] - [lindex $t 0]}]
    if {$length <= 0} {
        Fail RANGE "mean over an empty window"
    }
    return [expr {[integral $t $y] / $length}]
}

# Y_k = 2/Tw * integral(y(t) exp(-j k w (t - t0)) dt)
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

# |Y_k|
proc ::rbmeas::harmonic {t y f k} {
    lassign [fourier $t $y $f $k] re im
    return [expr {hypot($re, $im)}]
}

# CROSSINGS AND EDGES

# rise y(k) < level <= y(k+1), fall mirrored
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

# time above level
proc ::rbmeas::timeabove {t y level} {
    set sum 0.0
    set tp [lindex $t 0]
    set yp [lindex $y 0]
    foreach tk [lrange $t 1 end] yk [lrange $y 1 end] {
        set dt [expr {$tk - $tp}]
        if {$yp > $level && $yk > $level} {
            set sum [expr {$sum + $dt}]
        } elseif {$yp > $level || $yk > $level} {
            # segment split at its crossing
            set above [expr {max($yp, $yk) - $level}]
            set sum [expr {$sum + $dt * $above / abs($yk - $yp)}]
        }
        set tp $tk
        set yp $yk
    }
    return $sum
}

# Each edge is timed from the last rise through lo before hi, and an edge already past lo at the
# start is not counted.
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

# EXTREMES AND WORST OF

# min and max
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

# largest value and its vector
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
