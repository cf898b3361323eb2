package require csv
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] meas]
package require rbmeas 1.0

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set work build/datasheet
file mkdir $work

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# LIMITS
# A small reader for the [[spec]] and [[corner]] tables of the locked limits and the project's own rows:
# key = value lines only, which is all these files hold.
proc tables {path kind} {
    set out {}
    set in 0
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$in} { lappend out $current }
            set in [expr {[regexp {^\[\[(\w+)\]\]} $line -> name] && $name eq $kind}]
            set current [dict create]
            continue
        }
        if {!$in || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} continue
        regsub {\s+#.*$} $value "" value
        if {[regexp {^"(.*)"$} $value -> inner]} { set value $inner }
        dict set current $key $value
    }
    if {$in} { lappend out $current }
    return $out
}

set specs [concat [tables signoff/rose_band.limits.toml spec] [tables signoff/rose_band.toml spec]]
set corners [lmap c [tables signoff/rose_band.limits.toml corner] {dict get $c name}]
if {[llength $specs] == 0 || [llength $corners] == 0} { fail "no rows or corners read from signoff/" }

# SIGNOFF VALUES
# runs/signoff_values.csv: its comment lines name the run, the rest is signoff's spec/values.csv
set valuesfile runs/signoff_values.csv
set provenance {}
set values [dict create]
foreach line [split [slurp $valuesfile] \n] {
    if {$line eq ""} continue
    if {[string match "#*" $line]} {
        lappend provenance [string trim [string range $line 1 end]]
        continue
    }
    set fields [csv::split $line]
    if {[lindex $fields 0] eq "row"} continue
    if {[llength $fields] != 5} { fail "$valuesfile: unparsed line \"$line\"" }
    lassign $fields row where value unit netlist
    if {![string is double -strict $value]} { fail "$valuesfile: \"$value\" is no number ($row, $where)" }
    dict lappend values $row [list $where $value $netlist]
}
if {[dict size $values] == 0} { fail "$valuesfile holds no values" }

# where: "tt band=0.0", "tt band=1.0 sample 3" or "tt"
proc place {where} {
    set corner [lindex $where 0]
    set band ""
    regexp {band=([0-9.]+)} $where -> band
    if {$band ne ""} { set band [expr {int($band)}] }
    return [list $corner $band [regexp {sample|seed} $where]]
}

proc margin {spec value} {
    if {[dict exists $spec min]} { return [expr {$value - [dict get $spec min]}] }
    return [expr {[dict get $spec max] - $value}]
}

proc limit {spec} {
    set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
    if {[dict exists $spec min]} { return ">= [dict get $spec min]$unit" }
    return "<= [dict get $spec max]$unit"
}

proc fmt {x} {
    if {abs($x) >= 100} { return [format %.1f $x] }
    if {abs($x) >= 10} { return [format %.2f $x] }
    return [format %.3g $x]
}

# the view: signoff names a run "schematic" unless every listed cell is extracted, so a drawn cell is
# read from the configuration
set drawn [lmap c [tables signoff/rose_band.toml cell] {
    expr {[dict exists $c layout] ? [dict get $c name] : [continue]}
}]
proc tag {netlists row} {
    global drawn
    if {[string match logic* $row]} { return "RTL" }
    if {[string match flow* $row]} { return "routed" }
    set kinds [lsort -unique $netlists]
    if {$kinds eq "schematic" && [llength $drawn]} { set kinds "extracted [join $drawn {, }], rest schematic" }
    if {[string match model_* $row]} { return "model vs transistors ($kinds)" }
    return $kinds
}

# PENDING
set pending [dict create]
foreach line [split [slurp signoff/pending] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    regexp {^(\S+)\s+(.*)$} $line -> key reason
    dict set pending $key $reason
}

# TABLE OF ROWS
set table "| row | limit | band | [join $corners { | }] | worst margin | view | status |\n"
append table "|---|---|---|[string repeat ---| [llength $corners]]---|---|---|\n"
set unmet {}
foreach spec $specs {
    set name [dict get $spec name]
    set stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch]}]
    if {![dict exists $values $name]} {
        append table "| $name | [limit $spec] | | [string repeat { |} [llength $corners]] | | not run |\n"
        continue
    }
    set entries [dict get $values $name]
    set bands [lsort -unique [lmap e $entries {lindex [place [lindex $e 0]] 1}]]
    set worst ""
    set netlists {}
    foreach band $bands {
        set cells {}
        foreach corner $corners {
            set picked [lmap e $entries {
                lassign [place [lindex $e 0]] c b
                if {$c ne $corner || $b ne $band} continue
                lindex $e 1
            }]
            if {[llength $picked] == 0} {
                lappend cells ""
            } elseif {[llength $picked] == 1} {
                lappend cells [fmt [lindex $picked 0]]
            } else {
                set sorted [lsort -real $picked]
                lappend cells "[fmt [lindex $sorted 0]] to [fmt [lindex $sorted end]] ([llength $picked] samples)"
            }
        }
        foreach e $entries {
            lassign [place [lindex $e 0]] c b
            if {$b ne $band} continue
            lappend netlists [lindex $e 2]
            set m [margin $spec [lindex $e 1]]
            if {$worst eq "" || $m < $worst} { set worst $m }
        }
        set bandlabel [expr {$band eq "" ? "" : ($band == 0 ? "2.4 GHz" : "1.95 GHz")}]
        append table "| $name | [limit $spec] | $bandlabel | [join $cells { | }] | [fmt $worst] | [tag $netlists $name] |"
        set status [expr {$worst >= 0 ? "met" : ($stretch ? "missed (stretch)" : "not met")}]
        append table " $status |\n"
        set worst ""
    }
    foreach e $entries {
        if {[margin $spec [lindex $e 1]] < 0 && !$stretch && $name ni $unmet} { lappend unmet $name }
    }
}

set unmettext ""
foreach name $unmet {
    set reason ""
    if {[dict exists $pending rose_band:spec:$name]} { set reason [dict get $pending rose_band:spec:$name] }
    if {$reason eq ""} { fail "row $name is unmet but has no row in signoff/pending" }
    append unmettext "- **$name**: $reason\n"
}

# WAVEFORMS AT TT
# one period of drain and gate from a fresh bench pa run at tt in each band (extracted core)
set gp ""
foreach band {0 1} {
    set raw [file join $work sim spec pa tt_band_$band.0 pa.raw]
    if {![file exists $raw]} { fail "no $raw; make datasheet runs bench pa at tt first" }
    set vec [rbmeas::readraw $raw]
    set t [dict get $vec time]
    set f [expr {$band ? 1.95e9 : 2.4e9}]
    set tend [lindex $t end]
    set t0 [expr {$tend - 2.0 / $f}]
    set out ""
    foreach ti $t drain [dict get $vec v_drain] gate [dict get $vec v_gsw] {
        if {$ti < $t0} continue
        append out "[format %.4f [expr {($ti - $t0) * 1e12}]] $drain $gate\n"
    }
    spit [file join $work wave_b$band.dat] $out
}
append gp "set terminal pngcairo size 720,360 font ',10'\n"
append gp "set output 'doc/waveforms_tt.png'\n"
append gp "set xlabel 'time (ps), last two periods'\nset ylabel 'V'\nset key top right\nset grid\n"
append gp "plot '$work/wave_b0.dat' u 1:2 w l lw 2 t 'drain, 2.4 GHz', '$work/wave_b0.dat' u 1:3 w l t 'gate gsw, 2.4 GHz', "
append gp "'$work/wave_b1.dat' u 1:2 w l lw 2 dt 2 t 'drain, 1.95 GHz', '$work/wave_b1.dat' u 1:3 w l dt 2 t 'gate gsw, 1.95 GHz'\n"

# SWEEP TRADE
# stage 1 of make sweep: worst-corner efficiency against the turn-on share at tt
foreach {band file} {0 runs/ab_sweep_2g4.csv 1 runs/ab_sweep_1g95.csv} {
    set out ""
    set columns {}
    foreach line [split [slurp $file] \n] {
        if {[string match "# tag,*" $line]} { set columns [csv::split [string range $line 2 end]]; continue }
        if {$line eq "" || [string match "#*" $line]} continue
        if {$columns eq ""} { fail "$file: no column line" }
        set row [csv::split $line]
        set von [lindex $row [lsearch $columns tt_von_pct]]
        set eff [lindex $row [lsearch $columns ss_hot_eff_pct]]
        if {[string is double -strict $von] && [string is double -strict $eff]} { append out "$von $eff\n" }
    }
    if {$out eq ""} { fail "$file: no points" }
    spit [file join $work sweep_b$band.dat] $out
}
append gp "set output 'doc/sweep_trade.png'\nset size 1,1\n"
append gp "set xlabel 'turn-on share at tt (%)'\nset ylabel 'overall efficiency at ss\\_hot (%)'\nset key top left\n"
append gp "plot '$work/sweep_b0.dat' u 1:2 w p pt 7 t '2.4 GHz', '$work/sweep_b1.dat' u 1:2 w p pt 5 t '1.95 GHz', 25 w l dt 2 t 'limit'\n"
spit [file join $work plots.gp] $gp
if {[catch {exec gnuplot [file join $work plots.gp] 2>@1} message]} { fail "gnuplot: $message" }

# MODEL AGAINST VPA
set modelcsv runs/model_sweep.csv
set modeltext ""
if {[file exists $modelcsv] && [file exists doc/model_sweep.png]} {
    set modeltext "!\[Pout and overall efficiency against VPA, model\](model_sweep.png)\n\n"
    append modeltext "Model, `make model-sweep` ($modelcsv): Pout and overall efficiency against the drain supply,\n"
    append modeltext "with each corner's parameters from block runs of the extracted core and the driver.\n"
} else {
    fail "no $modelcsv or doc/model_sweep.png: run make model-sweep first"
}

# SETTLING
# the verdict of make settling's comparison
set settletext [slurp runs/settling.txt]
if {![regexp {^Bench pa \((\d+) periods} $settletext -> nbench]
        || ![regexp {\nRun (\S+ \S+) UTC} $settletext -> settlerun]
        || ![regexp {\n(No figure moved past its tolerance\.|Moved past the tolerance:\n[^\n]*(?:\n[a-z_]+ [^\n]*)*)} $settletext -> settleverdict]} {
    fail "runs/settling.txt is not a record of make settling's comparison"
}
set settling "Against the same deck run ten times as long at tt and ss_hot in both bands\
    (`make settling`, runs/settling.txt, run $settlerun UTC, extracted core):\
    [string map {"Moved past the tolerance:\n" "these figures move past their tolerance, " "\n" "; "} $settleverdict]"
if {![string match {*.} $settling]} { append settling . }

# LOAD MISMATCH
# make vswr's rating and the worst of its runs for each corner and band
set vswrtext [slurp runs/vswr.txt]
if {![regexp {\nRun (\S+ \S+) UTC} $vswrtext -> vswrrun]
        || ![regexp {\n((?:Rating|No ratio run holds)[^\n]*)} $vswrtext -> rating]
        || ![regexp {Limits: ([^\n]*)\.\n} $vswrtext -> vswrlimits]} {
    fail "runs/vswr.txt has no run line or no rating"
}
set stopped [regexp -all -line {^\S+_b\d_\d{3}: no } $vswrtext]
set rows [lrange [split [string trim [regsub -all -line {^#.*$\n?} [slurp runs/vswr.csv] {}]] \n] 1 end]
set worst [dict create]
foreach line $rows {
    set f [::csv::split $line]
    lassign $f vswr corner band phase finished pout pdc eff thin thick mim
    set key "$vswr $corner $band"
    if {!$finished} { dict set worst $key stop 1; continue }
    foreach {name value} [list thin $thin thick $thick mim $mim pdc $pdc] {
        if {![dict exists $worst $key $name] || $value > [dict get $worst $key $name]} {
            dict set worst $key $name $value
        }
    }
    foreach {name value} [list poutlo $pout] {
        if {![dict exists $worst $key $name] || $value < [dict get $worst $key $name]} {
            dict set worst $key $name $value
        }
    }
}
set vswrtable "| VSWR | corner | band | Pout min (dBm) | Pdc max (mW) | thin Vds max (V) | thick Vdg max (V) | MIM max (V) |\n"
append vswrtable "|---|---|---|---|---|---|---|---|\n"
dict for {key w} $worst {
    lassign $key vswr corner band
    if {[dict exists $w stop] || ![dict exists $w thin]} {
        append vswrtable "| $vswr:1 | $corner | $band | a run stopped | | | | |\n"
        continue
    }
    append vswrtable [format "| %s:1 | %s | %s | %.2f | %.0f | %.2f | %.2f | %.2f |\n" $vswr $corner $band \
        [dict get $w poutlo] [dict get $w pdc] [dict get $w thin] [dict get $w thick] [dict get $w mim]]
}
# where the rating stops: a larger ratio at the worst corner, where recorded
set beyond ""
if {![regexp {vdg_thick_v ([0-9.]+)} $vswrlimits -> thickmax]} { fail "runs/vswr.txt names no vdg_thick_v limit" }
if {[file exists runs/vswr_2p5.txt]} {
    set worst25 {0 {}}
    foreach line [lrange [split [string trim [regsub -all -line {^#.*$\n?} [slurp runs/vswr_2p5.csv] {}]] \n] 1 end] {
        lassign [::csv::split $line] vswr corner band phase finished pout pdc eff thin thick
        if {!$finished} { set worst25 [list stop "$corner band $band $phase degrees"]; break }
        if {$thick > [lindex $worst25 0]} { set worst25 [list $thick "$corner band $band $phase degrees"] }
    }
    set beyond " At 2.5:1 (runs/vswr_2p5.txt) the worst thick drain-gate is [format %.2f [lindex $worst25 0]] V, at [lindex $worst25 1]\
        (row vdg_thick: at most $thickmax V)."
    if {[lindex $worst25 0] eq "stop"} { set beyond " At 2.5:1 (runs/vswr_2p5.txt) a run stopped, at [lindex $worst25 1]." }
}
# where 2:1 fails, outside make vswr's corners
set coldfail " At ff_cold_lowdrv in band 0 a 2:1 load fails at 300 to 330 degrees: the run stops a few nanoseconds\
    after drv_en with the load bank's x-side p-well forward-biased to x and its deep n-well under the substrate\
    (bench vswr, extracted core; doc/failures.md, 44)."
set vswrdoc "$rating$coldfail$beyond\n\nBench pa into a mismatched load at eight phases of its reflection (`make vswr`, runs/vswr.txt and\
runs/vswr.csv, run $vswrrun UTC, extracted core; $stopped runs stopped), the worst of the eight phases\
for each corner and band. The stress limits (V) are the rows of the table above:\
$vswrlimits. Pout is the power into the load.\n\n$vswrtable"

# DOCUMENT
set readme [slurp README.md]
if {![regexp {## Block diagram\n\n(```.*?```)} $readme -> diagram]} { fail "README.md has no block diagram" }
set run [join $provenance " "]

set doc "<!-- doc/datasheet.md: generated by doc/datasheet.tcl (make datasheet); edit the generator, not this file -->\n"
append doc [string map [list @DIAGRAM@ $diagram @TABLE@ $table @RUN@ $run @UNMET@ $unmettext @MODEL@ $modeltext \
    @SETTLING@ $settling @VSWR@ [string trimright $vswrdoc]] [slurp doc/datasheet.in]]
spit doc/datasheet.md $doc
puts "datasheet: doc/datasheet.md, doc/waveforms_tt.png, doc/sweep_trade.png"
