# Gate "drc": the kit's KLayout DRC (run_drc.py, density rules off) on every project cell alone and on
# an abutment array of each (flow/abut.py: beside itself, flipped in x, in rows mirrored in y sharing
# rails, on both sides of kit cells and of every other project cell judged, as drawn and flipped in x),
# all in ONE GDS so the deck starts once.
# The verdict comes from the .lyrdb report (its items counted, each attributed to the cell KLayout names)
# and from run_drc.py's exit code; a missing or unparsable report fails even when the exit code is 0.
# The limit is the specification's drc_errors_max.
#   tclsh flow/drc.tcl ?-cell "C ..."? ?-build DIR? ?-scratch DIR? ?-spec FILE? ?-threads N? ?-lyrdb FILE?
#     -cell     cells to check (default: every cell of the spec's pins table); GDS from build/cells/C/C.gds
#     -threads  passed to run_drc.py as --density_thr, the deck's thread count (default 1: a threaded run
#               of the kit's deck can crash, see flow/block.tcl's run_drc)
#     -lyrdb    judge this existing report instead of running the DRC (no exit code to judge then);
#               the result is written as drc_judge, never as drc
# The set judged: every cell of the spec's pins table (gate::cells: an empty table fails, an unknown
# -cell name stops the run with exit 2 and no result) and, for each, its abutment array: 2 parts a
# cell. A layout that abut.py built with fewer or other parts fails, and so does an array in which a kit
# neighbour, another project cell (as drawn or flipped) or the cell's own flipped copy is missing from
# either side of the cell (drc::check_arrays, on abut.py's "array" lines, before the DRC runs), as does
# a limit missing from the specification. -cell and -spec FILE (another specification than docs/spec.md) narrow the run: its
# verdict goes under -scratch DIR or a -build other than build/, never build/results.
# The DRC run prints when it starts, every 30 s while it runs, and when it ends (flow/gate.tcl's stage
# copies each line to the log as it comes), so no minute passes without output.
# Reports: build/reports/drc/ (drc_all.gds, run_drc.log, run/*.lyrdb, summary.txt).
source [file join [file dirname [info script]] signoff.tcl]
namespace eval drc {
    # Kit cells placed on both sides of each project cell in the abutment array.
    variable neighbours {sg13g2_inv_1 sg13g2_mux2_1 sg13g2_dfrbp_1 sg13g2_tiehi}
    variable top drc_all
}

# An error unless abut.py's output OUT has an "array C SEQUENCE" line for each cell C of CELLS in which
# every neighbour C must have sits directly left of C (as drawn or flipped) somewhere in the row and
# directly right of it somewhere: C itself and C flipped, each kit cell of NEIGHBOURS, and every other
# cell of CELLS as drawn and flipped. The rows mirrored in y are abut.py's copies of this row.
proc drc::check_arrays {out cells neighbours} {
    foreach c $cells {
        set lines [regexp -all -inline -line "^array [string map {. \\.} $c] (.*)\$" $out]
        if {[llength $lines] != 2} { error "abut.py printed [expr {[llength $lines] / 2}] array lines for $c, expected 1" }
        set seq [lindex $lines 1]
        set own [list $c "${c}(flipped)"]
        set left {}; set right {}
        for {set i 1} {$i < [llength $seq]} {incr i} {
            set a [lindex $seq [expr {$i - 1}]]; set b [lindex $seq $i]
            if {$b in $own} { dict set left $a 1 }
            if {$a in $own} { dict set right $b 1 }
        }
        set want [concat $own $neighbours]
        foreach o $cells { if {$o ne $c} { lappend want $o "${o}(flipped)" } }
        set missing {}
        foreach n $want {
            foreach side {left right} { if {![dict exists [set $side] $n]} { lappend missing "$n on the $side" } }
        }
        if {[llength $missing]} { error "the abutment array of $c lacks [join $missing {, }]: $seq" }
    }
}

# Items of a KLayout report database: a list of {category cell}; errors out on anything it cannot read.
proc drc::read_lyrdb {path} {
    if {![file exists $path]} { error "missing report: $path" }
    set fh [open $path]; set text [read $fh]; close $fh
    if {![regexp {^\s*<\?xml[^>]*\?>\s*<report-database>} $text]} { error "$path does not start as a report database" }
    if {![regexp {</report-database>\s*$} $text]} { error "$path does not end with </report-database> (truncated?)" }
    if {[regexp {<items\s*/>} $text]} { return {} }
    set a [string first <items> $text]
    set b [string last </items> $text]
    if {$a < 0 || $b < $a} { error "$path has no <items> section" }
    set body [string range $text [expr {$a + 7}] [expr {$b - 1}]]
    set items {}
    set pos 0
    while {[set s [string first <item> $body $pos]] >= 0} {
        set e [string first </item> $body $s]
        if {$e < 0} { error "$path: an <item> without </item>" }
        set item [string range $body $s $e]
        if {![regexp {<category>'?([^<']*)'?</category>} $item -> cat] || ![regexp {<cell>([^<]*)</cell>} $item -> cell]} {
            error "$path: an item without a category or cell: [string range $item 0 300]"
        }
        lappend items [list $cat $cell]
        set pos [expr {$e + 7}]
    }
    # Anything left between the items that is not whitespace means the structure was not understood.
    regsub -all {<item>.*?</item>} $body {} rest
    if {[string trim $rest] ne ""} { error "$path: unparsed text in <items>: [string range [string trim $rest] 0 200]" }
    return $items
}

# Counts per cell name (the variant after ":" dropped) and per rule; returns a dict with keys
# total, cells (dict name -> count), rules (dict rule -> count).
proc drc::tally {items} {
    set cells {}; set rules {}
    foreach it $items {
        lassign $it cat cell
        set name [lindex [split $cell :] 0]
        dict incr cells $name
        dict incr rules $cat
    }
    return [dict create total [llength $items] cells $cells rules $rules]
}

# Verdict from the tally, the exit code ("" when there is none) and the limit MAX (drc_errors_max, read
# by drc::main); writes summary.txt.
proc drc::judge {tally code parts summary max} {
    set lines {}
    foreach p $parts { lappend lines [format "%-40s %d" $p [expr {[dict exists $tally cells $p] ? [dict get $tally cells $p] : 0}]] }
    dict for {name n} [dict get $tally cells] {
        if {$name ni $parts} { lappend lines [format "%-40s %d (not a listed part)" $name $n] }
    }
    set rules [lmap {r n} [dict get $tally rules] { string cat "$r:$n" }]
    set fh [open $summary w]
    puts $fh "DRC items per cell (the deck names the cell where each error lies; a cell's own errors are"
    puts $fh "listed under its name once per orientation it is placed in; errors that only arise where cells abut"
    puts $fh "are listed under abut_<cell>):"
    puts $fh [join $lines \n]
    puts $fh "rules: $rules"
    puts $fh "total: [dict get $tally total] (limit drc_errors_max $max); run_drc.py exit code: [expr {$code eq "" ? "not run" : $code}]"
    close $fh
    set bad [lmap {name n} [dict get $tally cells] { if {$n > 0} { string cat "$name:$n" } else continue }]
    set total [dict get $tally total]
    if {$total > $max} { return [list fail "$total DRC errors (limit $max): cells [join $bad {, }]; rules [join $rules {, }]"] }
    if {$code ne "" && $code != 0} { return [list fail "run_drc.py exited $code with $total errors in its report"] }
    return [list pass "$total DRC errors (limit $max) on [llength $parts] parts"]
}

proc drc::main {argv} {
    variable neighbours; variable top
    set o [gate::opts $argv {spec}]
    set g [expr {[dict exists $o lyrdb] ? "drc_judge" : "drc"}]
    set gate::current $g
    set cells [signoff::cells $o]
    set parts [concat $cells [lmap c $cells { string cat abut_$c }]]
    # The limit is read before the DRC runs: a specification without it fails at once.
    if {[catch {spec::limit drc_errors_max} max]} { gate::fail $g $max }
    if {[dict exists $o lyrdb]} {
        # Its own result and report names, so that judging a saved report never stands for the drc gate.
        set summary [file join [gate::reports drc_judge] summary.txt]
        if {[catch {tally [read_lyrdb [dict get $o lyrdb]]} t]} { gate::fail drc_judge $t }
        lassign [judge $t "" $parts $summary $max] verdict text
        gate::$verdict drc_judge "$text (report [dict get $o lyrdb] judged, DRC not run)"
        return
    }
    set reports [gate::reports drc]
    set summary [file join $reports summary.txt]
    set py [signoff::python]
    set deck [signoff::kit_file libs.tech/klayout/tech/drc/run_drc.py]
    set kitgds [signoff::kit_file libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds]
    set threads [expr {[dict exists $o threads] ? [dict get $o threads] : 1}]
    set sources {}
    foreach c $cells { lappend sources $c=[signoff::product $o $c gds] }
    set gds [file join $reports $top.gds]
    set run [file join $reports run]
    file delete -force $gds $run $summary
    set out [signoff::pyrun abut.py $gds $top $kitgds $neighbours {*}$sources]
    set fh [open [file join $reports abut.txt] w]; puts $fh $out; close $fh
    # The layout must hold every part the cells name: each cell alone and its abutment array.
    set placed [lmap {- p} [regexp -all -inline -line {^part (\S+)$} $out] { set p }]
    gate::expect_count drc "parts in the DRC layout ([join $placed { }])" [llength $placed] [llength $parts]
    foreach p $parts { if {$p ni $placed} { gate::fail drc "abut.py placed no part $p: [join $placed { }]" } }
    if {[catch {check_arrays $out $cells $neighbours} msg]} { gate::fail drc $msg }
    set code [gate::run_watched "drc: kit DRC (run_drc.py, no density) on [llength $parts] parts ([join $parts { }])" \
                 [file join $reports run_drc.log] {} $py $deck --path=$gds --topcell=$top --run_dir=$run --no_density \
                 --mp=1 --density_thr=$threads]
    set log [gate::read_text [file join $reports run_drc.log]]
    set dbs [glob -nocomplain -directory $run *.lyrdb]
    if {[llength $dbs] != 1} {
        gate::fail drc "run_drc.py (exit $code) left [llength $dbs] .lyrdb reports in $run, expected 1: [string range $log end-400 end]"
    }
    if {[catch {tally [read_lyrdb [lindex $dbs 0]]} t]} { gate::fail drc "$t (run_drc.py exit $code)" }
    lassign [judge $t $code $parts $summary $max] verdict text
    gate::$verdict drc $text
}

if {[info script] eq $::argv0} { drc::main $argv }
