# Kit comparison (flow/kitcompare.tcl): the report has every section at every corner, for each kit cell
# and each project cell it is set beside (the kit_cells table's beside column, one or more cells), its
# named min / mean / max rows agree with the per-state rows above them, and the step fails on a kit cell it
# cannot characterize. The kit cell's figures in the report are those of the kit Liberty files
# flow/resim.tcl judged (read here with this file's own code), a kit figure damaged in the report's data
# (the kit's characterization results) fails the step through that re-simulation, and a kit Liberty
# missing an entry the specification names, or holding one twice or one more, fails.
# The leakage ranking (study.ranking): kc::leakage_ranking on made-up unequal inputs with ties
# (tests/cases/minmax_ranking_*.txt, the expected orders written there), in both orders, with planted
# patches that swap min and max or sort the wrong way; the report's ranking section checked against
# itself (every cell the specification names, lowest first, ranks of ties) and against the Liberty and
# LEF files read here (a doubled figure or swapped least and greatest fails); a patch that leaves a cell
# out of the ranking fails the gate. A specification copy sets the kit cell beside two project cells (a
# stand-in with copied data): the step passes, characterizes and re-simulates the kit cell once per
# corner and ranks every cell; beside cells of different ports, function or drive, or a beside cell the
# pins table lacks, fail. kit_cells rows the flow refuses, in specification copies, fail saying why: a kit
# cell with two built rows, an empty beside column, a beside cell named twice (kitcompare), a kit cell
# beside no cell (resim and char::cell_info). One project cell's results at one corner, or its LEF, missing
# from a copy of the build fails the gate naming that cell. A capacitance range reversed in a pair section
# and one reversed in the ranking section are each caught by their own section's check.
# Emptied spec tables fail the step with their reason; -cell, -corner or -spec without a scratch folder
# writes no result, -corner naming no corner of the specification stops, and -update with -cell or
# -corner stops before any run; a run narrowed to one cell and one corner passes and reports that corner
# alone. The report says its delays run from the specification's delay_threshold_pct (a specification
# copy with another value prints that one; a report naming another is caught). A ranking group of cells
# whose table indices differ (drives 1 and 2) gives its delay points as positions with each cell's
# indices listed below the table: those are checked against each cell's Liberty tables.
# Run time: kitcompare runs on copies of the build's results (each results file read once per test run);
# the full run is the pass gate on copies; a case about one kit cell's figures runs on one project cell
# and the kit cells beside it (-cell), at one corner (-corner) where the case is about one corner; the
# stand-in case keeps every cell of the pins table with one kit cell built.
# Three-state pairs (etchmux_einv_2 beside sg13g2_einvn_2 and sg13g2_ebufn_2) on made-up figures
# (tests/cases/kitcompare_tristate_sim.lib and _kit.lib, written by tests/cases/kitcompare_tristate_libs.tcl;
# the expected figures worked out here from the rule those files follow): the six leakage rows with the
# kit cell's own state beside each (Z = A for ebufn_2), the kit Liberty's figure or "left out", every
# ratio, least, mean and greatest in both orders of the states; the capacitances; A -> Z; the four
# enable and disable edges each in its own row; the line on what the kit's Liberty leaves out, on the
# case file and on copies with a state or a table removed (named) or present (not named); planted
# patches that swap the enable edges, swap the pair's least and greatest, or read the kit's tables
# without its output pin capacitance. The ranking's groups: the tri-state inverters with
# sg13g2_einvn_2, sg13g2_ebufn_2 alone (and with them when a specification copy gives it `same`); the
# ranking procedure on a three-state case (tests/cases/minmax_ranking_three_state.txt).
# Lines that read docs/comparison.md (the committed copy, regenerated after a merge): check_report's
# patterns ("Made by `tclsh flow/kitcompare.tcl` at", "- KIT, CORNER: ....lib: RESIM: pass, N comparisons",
# "- CELL: ... (Magic extraction", the "## CELL beside KIT" sections with their area rows, "### Leakage
# per input state", "### Input capacitance", "### Delays" and "Sanity, CORNER:" lines) and check_ranking's
# ("## Leakage ranking, as measured", each group's "### FUNCTION (ports ...): CELLS" heading, its area
# table and, per corner, "#### Leakage ranking at", "- by the ...:", "#### Leakage per input state at",
# "#### Input capacitance at", "#### Delays at").
source [file join $::tl::root flow charlib.tcl]
source [file join $::tl::root tests own_function.tcl]

set report [file join $::tl::build reports comparison.md]

# Cells of a Markdown table row.
proc md_cells {line} { lmap c [lrange [split $line |] 1 end-1] {string trim $c} }

# ---- reading a Liberty file here, with this file's own code (not the flow's readers) ----

# {start open close} of the first block whose head matches RE at or after FROM (the head ends at its "{").
proc lt_block {text re {from 0}} { return [tl::brace_block $text $re $from] }
# The bodies of every block whose head matches RE in TEXT, in order. (The same text is read many times
# over: the result is kept for the run, keyed by RE and TEXT.)
proc lt_bodies {text re} {
    set key [list $re $text]
    if {[dict exists $::lt_bodies_seen $key]} { return [dict get $::lt_bodies_seen $key] }
    set out [lt_bodies_of $text $re]
    dict set ::lt_bodies_seen $key $out
    return $out
}
set lt_bodies_seen {}
proc lt_bodies_of {text re} {
    set out {}; set from 0
    while {![catch {lt_block $text $re $from} b]} {
        lassign $b s o c
        lappend out [string range $text [expr {$o + 1}] [expr {$c - 1}]]
        set from [expr {$c + 1}]
    }
    return $out
}
proc lt_cell {path cell} {
    set t [tl::read_file $path]
    set bodies [lt_bodies $t "\\mcell \\(\"?$cell\"?\\) \\\{"]
    if {![llength $bodies]} { error "$path: no cell $cell" }
    return [lindex $bodies 0]
}
# The first value of simple attribute NAME in BODY (quotes removed); an error when there is none.
proc lt_attr {body name} {
    if {![regexp -- "(?:^|\[\\s;\])$name\\s*:\\s*\"?(\[^\";\]*)\"?\\s*;" $body -> v]} { error "no $name" }
    return [string trim $v]
}
proc lt_pin {cellbody pin} { lindex [lt_bodies $cellbody "\\mpin \\(\"?$pin\"?\\) \\\{"] 0 }
proc lt_numbers {s} { lmap w [split [string map {\" " " \\ " "} $s] ", \t\n"] { if {$w eq ""} continue; set w } }
# {when value ...} of every leakage_power group.
proc lt_leakage {cellbody} {
    set out {}
    foreach b [lt_bodies $cellbody {\mleakage_power \(\) \{}] { lappend out [lt_attr $b when] [lt_attr $b value] }
    return $out
}
# {least greatest} of complex attribute NAME in a pin body.
proc lt_range {pinbody name} {
    if {![regexp -- "\\m$name \\((\[^)\]*)\\)" $pinbody -> v]} { error "no $name" }
    return [lt_numbers $v]
}
# {label body ...} of the timing groups of the output pin body: label "PIN -> OUT SENSE ?when W?".
proc lt_groups {outbody output} {
    set out {}
    foreach b [lt_bodies $outbody {\mtiming \(\) \{}] {
        set w ""; catch {set w [lt_attr $b when]}
        lappend out "[lt_attr $b related_pin] -> $output [lt_attr $b timing_sense][expr {$w eq "" ? "" : " when $w"}]" $b
    }
    return $out
}
# The body of the one timing group of the output pin body from PIN with timing_type TYPE (combinational
# when the group gives none); an error when there is not exactly one.
proc lt_typed_group {outbody pin type} {
    set hit {}
    foreach b [lt_bodies $outbody {\mtiming \(\) \{}] {
        set t combinational; catch {set t [lt_attr $b timing_type]}
        if {[lt_attr $b related_pin] eq $pin && $t eq $type} { lappend hit $b }
    }
    if {[llength $hit] != 1} { error "[llength $hit] $type timing groups from $pin" }
    return [lindex $hit 0]
}
# Table KIND of a timing group body: dict i1 i2 rows (a list of rows).
proc lt_table {groupbody kind} {
    set b [lindex [lt_bodies $groupbody "\\m$kind \\(\\w*\\) \\\{"] 0]
    foreach a {index_1 index_2 values} {
        if {![regexp -- "\\m$a \\((\[^)\]*)\\)" $b -> v]} { error "$kind: no $a" }
        set $a $v
    }
    set i1 [lt_numbers $index_1]; set i2 [lt_numbers $index_2]
    set rows {}
    foreach {- r} [regexp -all -inline {"([^"]*)"} $values] { lappend rows [lt_numbers $r] }
    return [dict create i1 $i1 i2 $i2 rows $rows]
}

# ---- what the specification names, read here (not with flow/kitcompare.tcl's procedures) ----

# The built rows of the spec's kit_cells table: {kit {beside ...} ...}, the beside column split at spaces.
proc own_kit_rows {} {
    set out {}
    foreach r [spec::table kit_cells] {
        if {[dict get $r status] eq "built"} { lappend out [dict get $r kit_cell] [regexp -all -inline {\S+} [dict get $r beside]] }
    }
    return $out
}
# The row of CELL as this file reads the specification: {ports function three_state} of its pins row
# (three_state "" for `-`), or for a kit cell the ports and three_state of the first cell of its beside
# column with its function column's function (`same`: that cell's).
proc own_cell_row {cell} {
    foreach r [spec::table pins] {
        if {[dict get $r cell] ne $cell} continue
        set ts [dict get $r three_state]
        return [list [dict get $r ports] [dict get $r function] [expr {$ts eq "-" ? "" : $ts}]]
    }
    foreach r [spec::table kit_cells] {
        if {[dict get $r kit_cell] ne $cell} continue
        lassign [own_cell_row [lindex [regexp -all -inline {\S+} [dict get $r beside]] 0]] ports func ts
        if {[string trim [dict get $r function]] ne "same"} { set func [dict get $r function] }
        return [list $ports $func $ts]
    }
    error "no cell $cell in the spec's pins or kit_cells table"
}
# {inputs output expr three_state} of CELL (own_cell_row): the inputs are every port but VDD, VSS and
# the output.
proc own_cell_pins {cell} {
    lassign [own_cell_row $cell] ports func ts
    regexp {^\s*(\w+)\s*=\s*(.+?)\s*$} $func -> out expr
    set ins {}
    foreach p $ports { if {$p ni [list VDD VSS $out]} { lappend ins $p } }
    return [list $ins $out $expr $ts]
}
# The number of leakage states the specification names for CELL: every state of the inputs, and for a
# three-state cell each disabled state twice (the output held at 0 and at 1).
proc own_state_count {cell} {
    lassign [own_cell_pins $cell] ins out expr ts
    set n [expr {1 << [llength $ins]}]
    return [expr {$ts eq "" ? $n : $n / 2 + $n}]
}
# The groups the ranking must hold: {ports function three_state} -> cells: every cell of the pins table
# and every built kit cell, each by its own row (a kit cell's own function when its function column is
# not `same`).
proc own_rank_groups {} {
    set groups {}
    foreach r [spec::table pins] {
        lassign [own_cell_row [dict get $r cell]] ports func ts
        dict lappend groups [list [join $ports] [string map {" " ""} $func] $ts] [dict get $r cell]
    }
    foreach {kit besides} [own_kit_rows] {
        lassign [own_cell_row $kit] ports func ts
        dict lappend groups [list [join $ports] [string map {" " ""} $func] $ts] $kit
    }
    return $groups
}
# Runs SCRIPT (in the caller's frame) with the specification read from FILE, then the repository's again.
proc with_spec {file script} {
    spec::set_file $file
    try { uplevel 1 $script } finally { spec::set_file [file join $::tl::root docs spec.md] }
}

# The lines of the section of LINES that starts at the line HEAD (exactly), up to the next "## " heading.
proc section_lines {lines head} {
    set at [lsearch -exact $lines $head]
    if {$at < 0} { error "no section '$head'" }
    set out {}
    foreach l [lrange $lines [expr {$at + 1}] end] {
        if {[string match "## *" $l]} break
        lappend out $l
    }
    return $out
}
# The rows (as cells, header and separator first) of the table of LINES whose header is the first line
# matching glob PATTERN, or which is the first table after that line.
proc table_after {lines pattern} {
    set at [lsearch -glob $lines $pattern]
    if {$at < 0} { error "no line '$pattern'" }
    set rows {}
    # The line that matches is the table's header, or a line before the table.
    for {set i [expr {[string index [lindex $lines $at] 0] eq "|" ? $at : $at + 1}]} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {[string index $l 0] eq "|"} { lappend rows [md_cells $l]; continue }
        if {[llength $rows]} break
    }
    if {[llength $rows] < 2} { error "no table after '$pattern'" }
    return $rows
}
# The ranking line "- by the WHAT: R. CELL VALUE (STATE); ..." under the heading of CORNER in LINES -> list
# of {rank cell value state}.
proc ranking_items {lines corner what} {
    set at [lsearch -exact $lines "#### Leakage ranking at $corner (pW), lowest first"]
    if {$at < 0} { error "no ranking at $corner" }
    set l [lsearch -start $at -inline -glob $lines "- by the $what: *"]
    if {$l eq ""} { error "$corner: no ranking line by the $what" }
    set out {}
    foreach item [split [string range $l [string length "- by the $what: "] end] ";"] {
        if {![regexp {^\s*(\d+)\. (\S+) ([0-9.]+)(?: \(([^)]*)\))?\s*$} $item -> rank c v st]} { error "$corner ranking by the $what: unparsed item '$item'" }
        lappend out [list $rank $c $v $st]
    }
    return $out
}
# The ranking section's lines for the group holding CELLS, and the cells its heading names.
proc ranking_group_lines {text cells} {
    set lines [section_lines [split $text \n] "## Leakage ranking, as measured"]
    set at -1
    foreach l $lines {
        incr at
        if {![regexp {^### .* \(ports [^)]*\): (.*)$} $l -> names]} continue
        set names [split [string map {", " ,} $names] ,]
        if {[lsort $names] ne [lsort $cells]} continue
        set out {}
        foreach m [lrange $lines [expr {$at + 1}] end] { if {[string match "### *" $m]} break; lappend out $m }
        return [list $out $names]
    }
    error "the ranking section has no group heading naming [join $cells {, }]"
}

# Checks the ranking section of a report's TEXT against itself: each group of the specification under
# its own heading, every cell of the group in each ranking (no more, no fewer), lowest first, ranks that
# follow the printed figures (ties share a rank, 1, 1, 3), each ranked figure the least, mean or greatest
# row of the leakage table below it, which agree with the table's states; capacitance ranges in order,
# delay rows of every input at three table points.
proc check_ranking {text} {
    set lines [split $text \n]
    set heads [lsearch -all -inline -regexp [section_lines $lines "## Leakage ranking, as measured"] {^### }]
    set groups [own_rank_groups]
    if {[llength $heads] != [dict size $groups]} { error "the ranking section has [llength $heads] group(s), the specification [dict size $groups]" }
    dict for {key cells} $groups {
        lassign [ranking_group_lines $text $cells] gl names
        set first [lindex $cells 0]
        lassign [own_cell_pins $first] inputs output expr ts
        set nstates [own_state_count $first]
        set area [table_after $gl "| cell | kind | area (um2) | from |"]
        if {[lsort [lmap r [lrange $area 2 end] {lindex $r 0}]] ne [lsort $cells]} { error "area rows: [lmap r [lrange $area 2 end] {lindex $r 0}]" }
        foreach r [lrange $area 2 end] { if {![string is double -strict [lindex $r 2]] || [lindex $r 2] <= 0} { error "area row '$r'" } }
        foreach corner [spec::corners] {
            set table {}
            set at [lsearch -exact $gl "#### Leakage ranking at $corner (pW), lowest first"]
            if {$at < 0} { error "no ranking at $corner" }
            set tab [table_after $gl "#### Leakage per input state at $corner (pW)"]
            set cols [lrange [lindex $tab 0] 1 end]
            if {$cols ne $names} { error "$corner leakage table columns '$cols', the heading names '$names'" }
            set rows [lrange $tab 2 end]
            if {[llength $rows] != $nstates + 3} { error "$corner leakage table: [llength $rows] rows, want $nstates states and least, mean, greatest" }
            set states [lrange $rows 0 end-3]
            lassign [lrange $rows end-2 end] rmin rmean rmax
            foreach {row label} [list $rmin least $rmean mean $rmax greatest] {
                if {[lindex $row 0] ne "**$label**"} { error "$corner leakage table: row '[lindex $row 0]' where **$label** belongs" }
            }
            set col 0
            foreach c $cols {
                incr col
                set vals [lmap r $states {lindex $r $col}]
                set sum 0.0; foreach v $vals { set sum [expr {$sum + $v}] }
                if {[lindex $rmin $col] != [tcl::mathfunc::min {*}$vals]} { error "$corner leakage $c: least [lindex $rmin $col], the states give [tcl::mathfunc::min {*}$vals]" }
                if {[lindex $rmax $col] != [tcl::mathfunc::max {*}$vals]} { error "$corner leakage $c: greatest [lindex $rmax $col], the states give [tcl::mathfunc::max {*}$vals]" }
                if {abs([lindex $rmean $col] - $sum / [llength $vals]) > 0.01 + 1e-9} { error "$corner leakage $c: mean [lindex $rmean $col], the states give [format %.4f [expr {$sum / [llength $vals]}]]" }
                dict set table $c [dict create min [lindex $rmin $col] mean [lindex $rmean $col] max [lindex $rmax $col] \
                    states [lmap r $states {list [lindex $r 0] [lindex $r $col]}]]
            }
            foreach {k what} {min "least state" mean "mean over the states" max "greatest state"} {
                set items [ranking_items $gl $corner $what]
                set ranked [lmap x $items {lindex $x 1}]
                if {[lsort $ranked] ne [lsort $cells]} { error "$corner ranking by the $what ranks [llength $ranked] cell(s) ([join $ranked {, }]), the specification names [llength $cells] ([join $cells {, }])" }
                set i 0; set prev ""
                foreach x $items {
                    lassign $x rank c v st
                    incr i
                    if {$prev ne "" && $v < $prev} { error "$corner ranking by the $what not lowest first: $v after $prev" }
                    set want [expr {$prev ne "" && $v == $prev ? $prevrank : $i}]
                    if {$rank != $want} { error "$corner ranking by the $what: $c has rank $rank, its place and the figures before it give $want" }
                    if {$v ne [dict get $table $c $k]} { error "$corner ranking by the $what: $c $v, its leakage table gives [dict get $table $c $k]" }
                    if {$k ne "mean"} {
                        set hit [lsearch -exact -index 0 [dict get $table $c states] $st]
                        if {$hit < 0 || [lindex [dict get $table $c states] $hit 1] ne $v} { error "$corner ranking by the $what: $c names state '$st', which does not print $v" }
                    }
                    set prev $v; set prevrank $rank
                }
            }
            set tab [table_after $gl "#### Input capacitance at $corner *"]
            if {[llength $tab] != 2 + 2 * [llength $inputs]} { error "$corner capacitance: [expr {[llength $tab] - 2}] rows" }
            foreach r [lrange $tab 2 end] {
                foreach v [lrange $r 2 end] c [lrange [lindex $tab 0] 2 end] {
                    if {![regexp {^([0-9.]+) \(([0-9.]+)\.\.([0-9.]+)\)$} $v -> m lo hi]} { error "$corner capacitance: '$v'" }
                    if {!($lo <= $m && $m <= $hi)} { error "ranking section: $corner capacitance [lindex $r 0] [lindex $r 1] of $c: $m is outside $lo..$hi (least and greatest swapped?)" }
                }
            }
            # Three table points of each input's group without `when`; from a three_state input, of its
            # enable and its disable group.
            set ngroups [expr {$ts eq "" ? [llength $inputs] : [llength $inputs] + 1}]
            set tab [table_after $gl "#### Delays at $corner *"]
            if {[llength $tab] != 2 + 3 * $ngroups} { error "$corner delays: [expr {[llength $tab] - 2}] rows, want 3 table points of each of $ngroups timing groups" }
            set labels {}
            foreach r [lrange $tab 2 end] { if {[lindex $r 0] ni $labels} { lappend labels [lindex $r 0] } }
            set want {}
            foreach pin $inputs {
                if {$pin eq $ts} { lappend want "$pin -> $output three_state_enable" "$pin -> $output three_state_disable" } else { lappend want "$pin -> $output" }
            }
            if {$labels ne $want} { error "$corner delay rows '[join $labels {', '}]', want '[join $want {', '}]'" }
            foreach r [lrange $tab 2 end] {
                if {![regexp {^(\w+) -> (\w+)( three_state_(enable|disable))?$} [lindex $r 0] -> pin out] || $pin ni $inputs || $out ne $output} { error "$corner delay row '[lindex $r 0]'" }
                # Positive, but for an enable or disable time (an enable from a slow input edge can be negative).
                set three [string match "* three_state_*" [lindex $r 0]]
                foreach v [lrange $r 2 end] { if {![string is double -strict $v] || (!$three && $v <= 0)} { error "$corner delay row: '$r'" } }
                if {[llength $r] != 2 + 2 * [llength $cells]} { error "$corner delay row has [llength $r] cells" }
            }
        }
    }
}

# The leakage states the specification names for CELL, as this file works them out: list of
# {when inputs z enabled}, every state of the inputs with the first pin least significant; a three-state
# cell's enabled state once with the output at the function's value, its disabled state twice (output 0,
# then 1); `when` the inputs in port order, then the output.
proc own_leakage_states {cell} {
    lassign [own_cell_pins $cell] ins out expr ts
    set rows {}
    for {set k 0} {$k < (1 << [llength $ins])} {incr k} {
        set s {}
        set i 0
        foreach p $ins { lappend s $p [expr {($k >> $i) & 1}]; incr i }
        set w [own_when $s]
        if {$ts eq ""} { lappend rows [list $w $s "" 1]; continue }
        if {![dict get $s $ts]} {
            set z [own_value $expr $s]
            lappend rows [list "$w&[expr {$z ? $out : "!$out"}]" $s $z 1]
        } else {
            foreach z {0 1} { lappend rows [list "$w&[expr {$z ? $out : "!$out"}]" $s $z 0] }
        }
    }
    return $rows
}
# The kit cell KIT's state beside each state of BESIDE: {project-when kit-when ...}: the same inputs;
# disabled, the same output value; enabled, the kit cell's own value.
proc own_pair_states {beside kit} {
    set out {}
    set krows [own_leakage_states $kit]
    foreach r [own_leakage_states $beside] {
        lassign $r w s z en
        foreach k $krows {
            lassign $k kw ks kz ken
            if {$ks eq $s && ($en || $kz == $z)} { lappend out $w $kw }
        }
    }
    return $out
}
# A printed ratio R of printed figures A over B, each printed to LAST (its last place): R is within half
# a unit of its own last place (0.001) of the true ratio, and A and B within half a unit of LAST of theirs.
proc ratio_ok {r a b last} {
    if {![string is double -strict $r]} { return 0 }
    set h [expr {$last / 2.0}]
    return [expr {abs($r - double($a) / $b) <= 0.0005 + $h / abs($b) + abs(double($a)) * $h / ($b * $b) + 1e-9}]
}
# The rows of the table under the line of LINES matching glob HEAD (header and separator dropped).
proc rows_under {lines head} { lrange [table_after $lines $head] 2 end }

# One corner of a pair section (LINES: the section's, or any text holding that corner's part once):
# what the kit's Liberty leaves out, said in a line of its own; the leakage rows, each state of BESIDE in
# the specification's order with the kit cell's state beside it where it differs, min, mean and max that
# agree with the rows printed, every ratio the printed figures give, and a "left out" row exactly for
# each kit state the statement names; capacitances in order with their ratio; the delay rows with their
# ratios; for a three-state cell the four edges, in order, each with its Liberty table, and a "left out"
# edge exactly when the statement names it; the sanity line.
proc check_pair_corner {lines beside kit corner} {
    lassign [own_cell_pins $beside] inputs output expr ts
    set at [lsearch -exact $lines "### What the kit's Liberty leaves out, $corner"]
    if {$at < 0} { error "$corner: no section on what the kit's Liberty leaves out" }
    set said [lindex $lines [expr {$at + 2}]]
    if {![regexp "^- The kit's Liberty \\($corner\\) (leaves out (.*)|gives a figure for every leakage state and every timing table the specification names for $kit)\\.$" $said -> - left]} {
        error "$corner: the line on what the kit's Liberty leaves out reads '$said'"
    }
    # Leakage table: the state rows, then min, mean, max.
    set rows [rows_under $lines "### Leakage per input state, $corner *"]
    set pair [own_pair_states $beside $kit]
    if {[llength $rows] != [dict size $pair] + 3} { error "$corner leakage: [llength $rows] rows, want [dict size $pair] states and min, mean, max" }
    set states [lrange $rows 0 end-3]
    lassign [lrange $rows end-2 end] rmin rmean rmax
    foreach {row name} [list $rmin min $rmean mean $rmax max] {
        if {![string match "\*\*$name\*\**" [lindex $row 0]]} { error "$corner leakage: row '[lindex $row 0]' where **$name** belongs" }
    }
    set missing {}
    foreach r $states {pw kw} $pair {
        lassign $r label a b c ratio
        if {[lindex $label 0] ne $pw} { error "$corner leakage: row '$label' where $pw belongs" }
        if {$kw ne $pw && ![string match "$pw ($kit: $kw*" $label]} { error "$corner leakage: row '$label' does not name $kit's state $kw" }
        if {$c eq "left out"} {
            if {$ratio ne "-"} { error "$corner leakage $pw: ratio '$ratio' beside a figure left out" }
            lappend missing $kw
        } elseif {![ratio_ok $ratio $b $c 0.01]} {
            error "$corner leakage $pw: ratio $ratio, the printed figures give [format %.4f [expr {double($b) / $c}]]"
        }
    }
    # The states the line names as left out are the rows printed "left out".
    set named {}
    if {[regexp {^the leakage states? ([^ ]+(?:, [^ ]+)*) \(\d+ of the \d+ states} $left -> list]} { set named [split [string map {", " ,} $list] ,] }
    if {[lsort $named] ne [lsort $missing]} { error "$corner: the kit's Liberty is said to leave out the states '[join $named {, }]', the rows left out are '[join $missing {, }]'" }
    # Columns 1..3: project, kit simulated, kit Liberty (the rows that carry a figure). The report prints
    # two decimals: the least and greatest of the printed states are the printed min and max exactly; the
    # mean of the printed states is off the printed mean by at most a half unit of the last place for the
    # states' rounding and another for the mean's (plus 1e-9 for the binary rounding of the difference).
    set last_place 0.01
    foreach col {1 2 3} {
        set vals [lmap r $states {expr {$col == 3 && [lindex $r 3] eq "left out" ? [continue] : [lindex $r $col]}}]
        if {![llength $vals]} {
            foreach row [list $rmin $rmean $rmax] { if {[lindex $row $col] ne "left out"} { error "$corner leakage column $col: '[lindex $row 0]' is [lindex $row $col] over no figure" } }
            continue
        }
        set sum 0.0; foreach v $vals { set sum [expr {$sum + $v}] }
        foreach {row want tol} [list $rmin [tcl::mathfunc::min {*}$vals] 0 $rmax [tcl::mathfunc::max {*}$vals] 0 \
                $rmean [expr {$sum / [llength $vals]}] [expr {$last_place + 1e-9}]] {
            if {abs([lindex $row $col] - $want) > $tol} { error "$corner leakage column $col: '[lindex $row 0]' is [lindex $row $col], the states give [format %.2f $want]" }
        }
    }
    # The summary ratios: the kit simulated figure over the rows that carry a kit Liberty figure.
    foreach row [list $rmin $rmean $rmax] k {min mean max} {
        set given [lmap r $states {expr {[lindex $r 3] eq "left out" ? [continue] : [lindex $r 2]}}]
        if {![llength $given]} continue
        set g [switch -- $k { min { tcl::mathfunc::min {*}$given } max { tcl::mathfunc::max {*}$given } mean { own_mean $given } }]
        if {![ratio_ok [lindex $row 4] $g [lindex $row 3] 0.01]} { error "$corner leakage $k: ratio [lindex $row 4], the printed figures give [format %.4f [expr {$g / [lindex $row 3]}]]" }
    }
    # Capacitance: mean (min..max) in order, per pin and edge; the ratio of the means.
    set tab [table_after $lines "### Input capacitance, $corner *"]
    set head [lindex $tab 0]
    foreach r [lrange $tab 2 end] {
        foreach col {2 3 4} {
            if {![regexp {^([0-9.]+) \(([0-9.]+)\.\.([0-9.]+)\)$} [lindex $r $col] -> m($col) lo hi]} { error "$corner capacitance: '[lindex $r $col]'" }
            if {!($lo <= $m($col) && $m($col) <= $hi)} {
                error "section '## $beside beside $kit': $corner capacitance [lindex $r 0] [lindex $r 1] of [lindex $head $col]: $m($col) is outside $lo..$hi (least and greatest swapped?)"
            }
        }
        if {![ratio_ok [lindex $r 5] $m(3) $m(4) 0.001]} { error "$corner capacitance [lindex $r 0] [lindex $r 1]: ratio [lindex $r 5], the printed means give [format %.4f [expr {$m(3) / $m(4)}]]" }
    }
    if {[llength $tab] - 2 != 2 * [llength $inputs]} { error "$corner capacitance: [expr {[llength $tab] - 2}] rows" }
    # Delays: cell_rise and cell_fall of the project cell, the kit cell and the kit's Liberty, then the
    # two ratios.
    set rows [rows_under $lines "### Delays, $corner *"]
    if {[llength $rows] < 3} { error "$corner delays: [llength $rows] rows" }
    foreach r $rows {
        foreach col {2 3 5 6} { set v [lindex $r $col]; if {![string is double -strict $v] || $v <= 0} { error "$corner delay row: '$r'" } }
        foreach col {4 7} rc {8 9} {
            if {[lindex $r $col] eq "left out"} { if {[lindex $r $rc] ne "-"} { error "$corner delay row: a ratio beside a figure left out: '$r'" }; continue }
            if {![ratio_ok [lindex $r $rc] [lindex $r [expr {$col - 1}]] [lindex $r $col] 0.0001]} { error "$corner delay row: ratio [lindex $r $rc] of [lindex $r [expr {$col - 1}]] over [lindex $r $col]: '$r'" }
        }
    }
    if {$ts ne ""} {
        # The four edges, three table points each, in the order enable Z->1, Z->0, disable 0->Z, 1->Z,
        # each with its group's table.
        set rows [rows_under $lines "### Enable and disable delays, $corner *"]
        set want {}
        foreach {e t} {"enable Z->1" "three_state_enable cell_rise" "enable Z->0" "three_state_enable cell_fall"
                      "disable 0->Z" "three_state_disable cell_rise" "disable 1->Z" "three_state_disable cell_fall"} {
            lappend want [list $e $t] [list $e $t] [list $e $t]
        }
        if {[lmap r $rows {lrange $r 0 1}] ne $want} { error "$corner enable and disable rows: [lmap r $rows {lrange $r 0 1}], want $want" }
        set left_edges {}
        foreach r $rows {
            lassign $r e t point a b c ratio
            # A number (an enable from a slow input edge can have a negative delay).
            foreach v [list $a $b] { if {![string is double -strict $v]} { error "$corner $e row: '$r'" } }
            if {$c eq "left out"} {
                if {$ratio ne "-"} { error "$corner $e: a ratio beside a figure left out" }
                if {$e ni $left_edges} { lappend left_edges $e }
            } elseif {![ratio_ok $ratio $b $c 0.0001]} { error "$corner $e at $point: ratio $ratio of $b over $c" }
        }
        foreach e {"enable Z->1" "enable Z->0" "disable 0->Z" "disable 1->Z"} {
            set in_line [expr {[string first "the $e edge" $left] >= 0 || [regexp "the \[^;\]* and $e edges" $left] || [regexp "the $e and \[^;\]*edges" $left]}]
            if {$in_line != ($e in $left_edges)} { error "$corner: the edge $e is [expr {$e in $left_edges ? "left out in its rows" : "printed"}] but [expr {$in_line ? "named" : "not named"}] as left out: '$said'" }
        }
    }
    if {[lsearch -glob $lines "Sanity, $corner:*"] < 0} { error "no sanity row at $corner" }
}

# Checks a comparison report's text; an error names the first thing wrong.
proc check_report {text} {
    set all [split $text \n]
    if {![regexp {Made by `tclsh flow/kitcompare.tcl` at (git commit [0-9a-f]+|no git commit)} $text]} { error "no command and git commit line" }
    # The delay threshold: the specification's.
    set pct [spec::value liberty delay_threshold_pct]
    if {![regexp {delays from input (\S+) %\s+to\s+output (\S+) %} $text -> a z]} { error "the report does not say at what threshold its delays are measured" }
    if {$a != $pct || $z != $pct} { error "the report's delays run from input $a % to output $z %, the specification's delay_threshold_pct is $pct" }
    foreach {kit besides} [own_kit_rows] {
        foreach corner [spec::corners] {
            set n [regexp -all "\n- $kit, $corner: \[^\n\]*\\.lib: RESIM: pass, \\d+ comparisons" $text]
            if {$n != 1} { error "$n passed re-simulation lines for $kit at $corner, want 1" }
        }
        foreach c [concat $kit $besides] {
            if {![regexp "\n- $c: \[^\n\]*\\(Magic (R\\+C )?extraction" $text]} { error "the report does not say $c came from its extracted netlist" }
        }
        foreach beside $besides {
            set lines [section_lines $all "## $beside beside $kit"]
            set sec [join $lines \n]
            if {![regexp "\\| $beside \\| \[0-9.\]+ \\|" $sec] || ![regexp "\\| $kit \\| \[0-9.\]+ \\|" $sec]} { error "no area rows" }
            foreach corner [spec::corners] { check_pair_corner $lines $beside $kit $corner }
        }
    }
    # Each cell's function, as the specification gives it, in the list of cells.
    dict for {key cells} [own_rank_groups] {
        foreach c $cells {
            set func [lindex [own_cell_row $c] 1]
            if {![string match "*\n- $c: $func*" $text]} { error "the report does not give $c's function '$func'" }
        }
    }
    check_ranking $text
}

gate "kitcompare gate passed and its report has every section, with min/mean/max rows that agree with the states" {
    if {![file exists [file join $::tl::build results kitcompare.pass]]} { fail "no build/results/kitcompare.pass (run make kitcompare)" }
    check_report [tl::read_file $::report]
}

gate "docs/comparison.md (the committed copy) has every section, its passed re-simulation lines, and names its command and commit" {
    check_report [tl::read_file [file join $::tl::root docs comparison.md]]
}

# The report check itself on damaged copies: min and max swapped, ranking reversed, a range reversed.
fault "a report whose leakage max row holds the least state's value is caught" {
    set t [tl::read_file $::report]
    set lines [split $t \n]
    set i [lsearch -glob $lines "| \\*\\*max\\*\\**"]
    set j [lsearch -glob $lines "| \\*\\*min\\*\\**"]
    set a [md_cells [lindex $lines $i]]; set b [md_cells [lindex $lines $j]]
    lset a 1 [lindex $b 1]
    lset lines $i "| [join $a { | }] |"
    if {![catch {check_report [join $lines \n]} msg]} { fail "the check passed on the damaged report" }
    if {![regexp -- {leakage column 1: '\*\*max\*\*[^']*' is [0-9.]+, the states give} $msg]} { fail "the check failed for another reason: $msg" }
}
# The ranking section: order reversed, a cell left out, ranks of a tie.
foreach what {"least state" "mean over the states" "greatest state"} {
    fault "a report whose ranking by the $what is in the reverse order (highest first) is caught" [list apply {{what} {
        set lines [split [tl::read_file $::report] \n]
        set i [lsearch -glob $lines "- by the $what: *"]
        set items [split [string range [lindex $lines $i] [string length "- by the $what: "] end] ";"]
        if {[llength $items] < 2} { fail "fewer than two cells ranked: [lindex $lines $i]" }
        set ranks [lmap x $items {lindex [string trim $x] 0}]
        set rev [lmap x [lreverse $items] r $ranks {regsub {^\s*\d+\.} [string trim $x] $r}]
        lset lines $i "- by the $what: [join $rev {; }]"
        if {![catch {check_report [join $lines \n]} msg]} { fail "the check passed on the reversed ranking" }
        if {![regexp -- "ranking by the $what not lowest first" $msg]} { fail "the check failed for another reason: $msg" }
    }} $what]
}
fault "a report whose ranking leaves a cell out is caught, naming the count" {
    set lines [split [tl::read_file $::report] \n]
    set i [lsearch -glob $lines "- by the mean over the states: *"]
    set items [split [string range [lindex $lines $i] [string length "- by the mean over the states: "] end] ";"]
    lset lines $i "- by the mean over the states: [join [lrange $items 0 end-1] {;}]"
    set n [llength $items]
    if {![catch {check_report [join $lines \n]} msg]} { fail "the check passed on the shorter ranking" }
    if {![regexp -- "ranking by the mean over the states ranks [expr {$n - 1}] cell\\(s\\) \\(\[^)\]*\\), the specification names $n" $msg]} { fail "the check failed for another reason: $msg" }
}
fault "a report whose ranking gives a tie two ranks is caught" {
    set lines [split [tl::read_file $::report] \n]
    set i [lsearch -glob $lines "- by the least state: *"]
    set items [split [string range [lindex $lines $i] [string length "- by the least state: "] end] ";"]
    # The second cell printed with the first one's figure: a tie, which must share rank 1.
    regexp {^\s*1\. \S+ ([0-9.]+)} [lindex $items 0] -> v
    lset items 1 [regsub {^(\s*\d+\. \S+) [0-9.]+} [lindex $items 1] "\\1 $v"]
    lset lines $i "- by the least state: [join $items {;}]"
    if {![catch {check_report [join $lines \n]} msg]} { fail "the check passed on the tie with two ranks" }
    if {![regexp -- {ranking by the least state: \S+ has rank 2, its place and the figures before it give 1} $msg]} { fail "the check failed for another reason: $msg" }
}
# The method's delay threshold: another figure than the specification's is caught.
fault "a report whose delays are said to run from another threshold than the specification's delay_threshold_pct is caught" {
    set t [tl::read_file $::report]
    set pct [spec::value liberty delay_threshold_pct]
    set other [expr {$pct == 40 ? 45 : 40}]
    set n [regsub {delays from input \S+ % to output \S+ %} $t "delays from input $other % to output $other %" t]
    if {!$n} { fail "no delay threshold in the report" }
    if {![catch {check_report $t} msg]} { fail "the check passed on the other threshold" }
    if {$msg ne "the report's delays run from input $other % to output $other %, the specification's delay_threshold_pct is $pct"} { fail "the check failed for another reason: $msg" }
}
# A capacitance range reversed in one table: LINES with the first "| S | rise |" row at or after line FROM
# (before line UPTO) given its first cell's range least and greatest swapped -> {lines cell}, CELL the name
# of that column in the table's header.
proc swap_first_s_rise {lines from upto} {
    set i [lsearch -start $from -glob $lines "| S | rise |*"]
    if {$i < 0 || $i >= $upto} { error "no S rise row between lines $from and $upto" }
    set h $i
    while {$h > $from && ![string match "| pin | edge |*" [lindex $lines $h]]} { incr h -1 }
    set c [md_cells [lindex $lines $i]]
    set swapped [regsub {\(([0-9.]+)\.\.([0-9.]+)\)} [lindex $c 2] {(\2..\1)}]
    if {$swapped eq [lindex $c 2]} { error "row [lindex $lines $i]: no range to swap" }
    lset c 2 $swapped
    lset lines $i "| [join $c { | }] |"
    return [list $lines [lindex [md_cells [lindex $lines $h]] 2]]
}
fault "a pair section's capacitance (## CELL beside KIT) with least and greatest swapped is caught by that section's check" {
    set lines [split [tl::read_file $::report] \n]
    set from [lsearch -glob $lines "## * beside *"]
    if {![regexp {^## (\S+) beside (\S+)$} [lindex $lines $from] -> beside kit]} { fail "no pair section" }
    set next [lsearch -start [expr {$from + 1}] -glob $lines "## *"]
    lassign [swap_first_s_rise $lines $from [expr {$next < 0 ? [llength $lines] : $next}]] lines cell
    if {$cell ne $beside} { fail "the damaged column is $cell, not $beside" }
    set t [join $lines \n]
    if {[catch {check_ranking $t} msg]} { fail "the ranking check failed on a report whose ranking section is intact: $msg" }
    if {![catch {check_report $t} msg]} { fail "the check passed on the swapped range" }
    set corner [lindex [spec::corners] 0]
    if {![regexp -- "^section '## $beside beside $kit': $corner capacitance S rise of $beside: \[0-9.\]+ is outside \[0-9.\]+\\.\\.\[0-9.\]+" $msg]} {
        fail "not caught by the pair section's check: $msg"
    }
}
fault "the ranking section's capacitance with least and greatest swapped is caught by the ranking check" {
    set lines [split [tl::read_file $::report] \n]
    set from [lsearch -exact $lines "## Leakage ranking, as measured"]
    if {$from < 0} { fail "no ranking section" }
    set next [lsearch -start [expr {$from + 1}] -glob $lines "## *"]
    lassign [swap_first_s_rise $lines $from [expr {$next < 0 ? [llength $lines] : $next}]] lines cell
    if {![catch {check_report [join $lines \n]} msg]} { fail "the check passed on the swapped range" }
    set corner [lindex [spec::corners] 0]
    if {![regexp -- "^ranking section: $corner capacitance S rise of $cell: \[0-9.\]+ is outside \[0-9.\]+\\.\\.\[0-9.\]+" $msg]} {
        fail "not caught by the ranking section's check: $msg"
    }
}

# The step fails when it cannot run.
fault "kitcompare: a kit cell named nokit in the spec fails" {
    set d [tl::source_copy kit_nokit]
    set spec [tl::read_file $d/docs/spec.md]
    set n [regsub {\| sg13g2_mux2_1 \| ([\w ]+) \| ([^|\n]+) \| built \|} $spec {| nokit | \1 | \2 | built |} spec]
    if {!$n} { fail "no built kit_cells row to rename" }
    tl::write_file $d/docs/spec.md $spec
    set out [tl::expect_fail "kitcompare nokit" tclsh $d/flow/kitcompare.tcl -build [tl::scratch kit_nokit_build] -jobs 1]
    if {![string match "*nokit*" $out]} { fail "the failure does not name nokit: $out" }
}

fault "kitcompare: a kit cell with no extracted netlist fails" {
    set b [tl::scratch kit_no_pex]
    foreach corner [spec::corners] {
        foreach c [spec::cells] {
            file mkdir $b/char/$c/$corner
            file copy [char::results_path $::tl::build $c $corner] $b/char/$c/$corner/
        }
    }
    set out [tl::expect_fail "kitcompare without the kit's extraction" tclsh [file join $::tl::root flow kitcompare.tcl] -build $b -jobs 1]
    if {![string match "*no extracted netlist*" $out]} { fail "unexpected failure: $out" }
}

# ---- the kit figures printed are the figures flow/resim.tcl judged ----

set kits [lmap r [spec::table kit_cells] {expr {[dict get $r status] eq "built" ? [dict get $r kit_cell] : [continue]}}]

# The kit Liberty file flow/kitcompare.tcl wrote under BUILD for KIT at CORNER, and its cell's body.
proc kit_lib {build kit corner} { file join $build reports kit ${kit}_[own_corner_suffix $corner].lib }
proc kit_cell_body {build kit corner} { lt_cell [kit_lib $build $kit $corner] $kit }
# The project cells kit cell KIT is set beside (its beside column, split at spaces).
proc beside_of {kit} { regexp -all -inline {\S+} [dict get [spec::row kit_cells $kit] beside] }

# Every kit figure of the report equals its kit Liberty file's (at the report's rounding), and resim's
# report on that file passed and shows the file's leakage values. Returns the number of figures.
proc check_kit_figures {text build} {
    set n 0
    foreach kit $::kits {
        foreach beside [beside_of $kit] {
            set lines [section_lines [split $text \n] "## $beside beside $kit"]
            lassign [own_cell_pins $beside] inputs output expr ts
            foreach corner [spec::corners] {
                set cb [kit_cell_body $build $kit $corner]
                set leak {}
                foreach {w v} [lt_leakage $cb] { dict set leak $w $v }
                set rs [tl::read_file [file join $build reports kit resim_${kit}_$corner.txt]]
                if {![regexp {\nRESIM: pass} $rs]} { error "flow/resim.tcl's report on $kit at $corner has no pass" }
                dict for {w v} $leak {
                    if {![regexp "leakage when [string map {! \\! & \\&} $w] \\(pW\\): liberty (\\S+) " $rs -> lv] || $lv != $v} {
                        error "flow/resim.tcl's report at $corner does not judge the file's leakage $w = $v"
                    }
                }
                # Leakage: the kit column (2) of the state rows, min and max over them, the mean row is
                # cell_leakage_power.
                set want [dict create **min** [tcl::mathfunc::min {*}[dict values $leak]] **max** [tcl::mathfunc::max {*}[dict values $leak]] \
                    **mean** [lt_attr $cb cell_leakage_power]]
                set at [lsearch -glob $lines "### Leakage per input state, $corner *"]
                if {$at < 0} { error "no leakage section at $corner" }
                for {set i [expr {$at + 4}]} {[string index [lindex $lines $i] 0] eq "|"} {incr i} {
                    set c [md_cells [lindex $lines $i]]
                    # The kit cell's own state where the report names it beside the project cell's.
                    set w [lindex [lindex $c 0] 0]
                    regexp "^\\S+ \\($kit: (\[^;)\]+)" [lindex $c 0] -> w
                    if {[dict exists $leak $w]} { set v [dict get $leak $w] } elseif {[dict exists $want $w]} { set v [dict get $want $w] } else { error "$corner leakage row '$w' is no state of the kit Liberty" }
                    if {[lindex $c 2] ne [format %.2f $v]} { error "$corner leakage $w: the report prints [lindex $c 2] for $kit, its Liberty gives $v" }
                    incr n
                }
                # Capacitance: "mean (least..greatest)" in fF, column 3.
                set at [lsearch -glob $lines "### Input capacitance, $corner *"]
                if {$at < 0} { error "no capacitance section at $corner" }
                for {set i [expr {$at + 4}]} {[string index [lindex $lines $i] 0] eq "|"} {incr i} {
                    lassign [md_cells [lindex $lines $i]] pin e - got
                    set pb [lt_pin $cb $pin]
                    lassign [lt_range $pb ${e}_capacitance_range] lo hi
                    set v [format "%.3f (%.3f..%.3f)" [expr {[lt_attr $pb ${e}_capacitance] * 1e3}] [expr {$lo * 1e3}] [expr {$hi * 1e3}]]
                    if {$got ne $v} { error "$corner capacitance $pin $e: the report prints '$got' for $kit, its Liberty gives '$v'" }
                    incr n
                }
                # Delays: columns 3 (cell_rise) and 6 (cell_fall) at the row's table point.
                set groups [lt_groups [lt_pin $cb $output] $output]
                set at [lsearch -glob $lines "### Delays, $corner *"]
                if {$at < 0} { error "no delay section at $corner" }
                for {set i [expr {$at + 4}]} {[string index [lindex $lines $i] 0] eq "|"} {incr i} {
                    set c [md_cells [lindex $lines $i]]
                    # The kit cell's group: the project cell's label, with the kit's sense where the report
                    # names it ("A -> Z negative_unate (KIT: positive_unate)").
                    set label [lindex $c 0]
                    if {[regexp "^(\\S+ -> \\S+) \\S+(.*) \\($kit: (\\S+)\\)$" $label -> head tail sense]} { set label "$head $sense$tail" }
                    if {![dict exists $groups $label]} { error "$corner delay row '[lindex $c 0]' is no timing group of the kit Liberty" }
                    lassign [split [string map {" " ""} [lindex $c 1]] ,] slew load
                    foreach kind {cell_rise cell_fall} col {3 6} {
                        set t [lt_table [dict get $groups $label] $kind]
                        set ti [lsearch -exact -real [dict get $t i1] $slew]; set tj [lsearch -exact -real [dict get $t i2] $load]
                        if {$ti < 0 || $tj < 0} { error "$corner delay row: point $slew, $load is not in the table" }
                        set v [format %.4f [lindex [dict get $t rows] $ti $tj]]
                        if {[lindex $c $col] ne $v} { error "$corner [lindex $c 0] $kind at $slew, $load: the report prints [lindex $c $col] for $kit, its Liberty gives $v" }
                        incr n
                    }
                }
                # Enable and disable edges: column 4, from the group of that timing_type and the row's table.
                if {$ts ne ""} {
                    foreach c [rows_under $lines "### Enable and disable delays, $corner *"] {
                        lassign $c edge table point
                        lassign $table type kind
                        lassign [split [string map {" " ""} $point] ,] slew load
                        set t [lt_table [lt_typed_group [lt_pin $cb $output] $ts $type] $kind]
                        set ti [lsearch -exact -real [dict get $t i1] $slew]; set tj [lsearch -exact -real [dict get $t i2] $load]
                        if {$ti < 0 || $tj < 0} { error "$corner $edge row: point $slew, $load is not in the table" }
                        set v [format %.4f [lindex [dict get $t rows] $ti $tj]]
                        if {[lindex $c 4] ne $v} { error "$corner $edge ($type $kind) at $slew, $load: the report prints [lindex $c 4] for $kit, its Liberty gives $v" }
                        incr n
                    }
                }
            }
        }
    }
    if {!$n} { error "no kit figure found in the report" }
    return $n
}

gate "every kit figure in the report is the figure of the kit Liberty file that flow/resim.tcl judged and passed" {
    check_kit_figures [tl::read_file $::report] $::tl::build
}
fault "a report whose kit leakage state is not its kit Liberty's (doubled) is caught" {
    set lines [split [tl::read_file $::report] \n]
    # In the first section of a kit cell beside a project cell (the ranking section above it has a table
    # of the same rows).
    set from [lsearch -glob $lines "## * beside *"]
    set i [lsearch -start $from -glob $lines "| !A0&!A1&!S |*"]
    set c [md_cells [lindex $lines $i]]
    lset c 2 [format %.2f [expr {[lindex $c 2] * 2}]]
    lset lines $i "| [join $c { | }] |"
    if {![catch {check_kit_figures [join $lines \n] $::tl::build} msg]} { fail "the check passed on the damaged report" }
    if {![regexp -- {leakage !A0&!A1&!S: the report prints [0-9.]+ for \S+, its Liberty gives} $msg]} { fail "the check failed for another reason: $msg" }
}
fault "a report whose kit capacitance least and greatest are swapped (min for max) is caught" {
    set lines [split [tl::read_file $::report] \n]
    # In the first section of a kit cell beside a project cell (the ranking section above it has a table
    # of the same rows).
    set from [lsearch -glob $lines "## * beside *"]
    set i [lsearch -start $from -glob $lines "| S | rise |*"]
    set c [md_cells [lindex $lines $i]]
    lset c 3 [regsub {\(([0-9.]+)\.\.([0-9.]+)\)} [lindex $c 3] {(\2..\1)}]
    lset lines $i "| [join $c { | }] |"
    if {![catch {check_kit_figures [join $lines \n] $::tl::build} msg]} { fail "the check passed on the damaged report" }
    if {![regexp -- {capacitance S rise: the report prints '[^']*' for \S+, its Liberty gives} $msg]} { fail "the check failed for another reason: $msg" }
}

# ---- flow/kitcompare.tcl on copies of the build's results: the kit figures go through flow/resim.tcl ----

# The build's results of every cell of the pins table and every built kit cell at every corner, each read
# once in this test run with char::read_results (which refuses results that are stale: made by other
# benches or from another netlist than the one in the build): dict cell -> corner -> results.
proc build_results {} {
    if {![info exists ::build_results_read]} {
        set ::build_results_read {}
        foreach c [concat [spec::cells] $::kits] {
            foreach corner [spec::corners] { dict set ::build_results_read $c $corner [char::read_results $::tl::build $c $corner] }
        }
    }
    return $::build_results_read
}
# A build folder with copies of what flow/kitcompare.tcl reads: every cell's extracted netlist, its results
# at every corner (naming the copied netlist, byte for byte the build's: the md5 the results carry still
# holds) and the project cells' LEF. The tests never touch build/results/kitcompare.* and do not depend
# on the build folder after the copy; results that are stale in the build are an error here (run make
# kitcompare), never a characterization run. flow/kitcompare.tcl reads the copies with char::read_results,
# which checks each against its copied netlist.
proc kit_build {name} {
    set b [tl::scratch $name]
    dict for {c per} [build_results] {
        set kind [expr {$c in $::kits ? "kit" : "cells"}]
        file mkdir $b/$kind/$c
        file copy [file join $::tl::build $kind $c $c.pex.spice] $b/$kind/$c/
        if {$kind eq "cells"} { file copy [file join $::tl::build cells $c $c.lef] $b/cells/$c/ }
        dict for {corner r} $per {
            dict set r netlist path [file join $b $kind $c $c.pex.spice]
            char::write_results [char::results_path $b $c $corner] $r
        }
    }
    return $b
}
proc kitcompare_on {b} { list [info nameofexecutable] [file join $::tl::root flow kitcompare.tcl] -build $b -jobs 2 }
# Rewrites the results of KIT at CORNER in build B: SCRIPT gets the results dict as r and returns it.
proc edit_results {b kit corner script} {
    set r [char::read_results $b $kit $corner]
    set r2 [apply [list r $script] $r]
    if {$r2 eq $r} { error "the edit changed nothing" }
    char::write_results [char::results_path $b $kit $corner] $r2
}
set kit [lindex $kits 0]
lassign [spec::corners] typ slow
# A case about one kit cell's figures runs on it alone: -cell with the first project cell it is set
# beside (kitcompare then judges that cell and the kit cells beside it), and -corner where the case is
# about one corner. The full run is the gate below.
set narrow_cell [lindex [regexp -all -inline {\S+} [dict get [spec::row kit_cells $kit] beside]] 0]
proc kits_beside {cell} { lmap {k bs} [own_kit_rows] {expr {$cell in $bs ? $k : [continue]}} }

gate "kitcompare passes on copies of the build's results, every kit figure re-simulated within its limits" {
    set b [kit_build copy_pass]
    set out [tl::expect_pass "kitcompare" {*}[kitcompare_on $b]]
    if {![regexp {VERDICT: pass kitcompare} $out]} { fail "no pass verdict: $out" }
    check_report [tl::read_file $b/reports/comparison.md]
    check_kit_figures [tl::read_file $b/reports/comparison.md] $b
}

fault "kitcompare: a kit leakage state doubled in the report's data at slow fails at slow alone" {
    set b [kit_build leak_doubled]
    edit_results $b $::kit $::slow { dict set r leakage !A0&!A1&!S [expr {[dict get $r leakage !A0&!A1&!S] * 2}]; return $r }
    set out [tl::expect_fail "kitcompare" {*}[kitcompare_on $b] -cell $::narrow_cell]
    set fails [lsearch -all -inline -glob [split [tl::read_file $b/reports/kit/resim_${::kit}_$::slow.txt] \n] "FAIL *"]
    if {[llength $fails] != 1 || ![string match "*$::slow leakage when !A0&!A1&!S *" [lindex $fails 0]]} { fail "not the doubled state alone: $fails" }
    if {![regexp "re-simulation of $::kit at $::typ: RESIM: pass" $out]} { fail "typ did not pass: $out" }
}

fault "kitcompare: a kit cell_rise and cell_fall swapped (edge) in the report's data fails" {
    set b [kit_build edge_swapped]
    edit_results $b $::kit $::typ {
        set arcs {}
        foreach a [dict get $r arcs] {
            if {[dict get $a pin] eq "A0"} {
                set rise [dict get $a tables cell_rise]
                dict set a tables cell_rise [dict get $a tables cell_fall]
                dict set a tables cell_fall $rise
            }
            lappend arcs $a
        }
        dict set r arcs $arcs
        return $r
    }
    set out [tl::expect_fail "kitcompare" {*}[kitcompare_on $b] -cell $::narrow_cell -corner $::typ]
    if {![regexp {FAIL [^\n]*A0 -> X[^\n]*cell_(rise|fall)} $out]} { fail "no failing A0 delay row: $out" }
}

fault "kitcompare: a kit capacitance range with least and greatest swapped (min for max) in the report's data fails" {
    set b [kit_build range_swapped]
    edit_results $b $::kit $::typ {
        set s [dict get $r capacitance S rise_summary]
        dict set r capacitance S rise_summary [dict merge $s [dict create min [dict get $s max] max [dict get $s min]]]
        return $r
    }
    set out [tl::expect_fail "kitcompare" {*}[kitcompare_on $b] -cell $::narrow_cell -corner $::typ]
    if {![string match "*S rise_capacitance_range*" $out]} { fail "no failing range row: $out" }
}

fault "kitcompare: a missing kit netlist (its results present) fails" {
    set b [kit_build no_kit_netlist]
    file delete $b/kit/$::kit/$::kit.pex.spice
    set out [tl::expect_fail "kitcompare" {*}[kitcompare_on $b]]
    if {![string match "*no extracted netlist*" $out]} { fail "unexpected failure: $out" }
}

# Every project cell's results and LEF are read: one cell's (the last of the pins table, not the first)
# missing at one corner, or its LEF missing, fails the gate naming that cell and no other.
proc names_only {verdict cell} {
    foreach c [spec::cells] { if {$c ne $cell && [string first $c $verdict] >= 0} { error "the failure names $c too: $verdict" } }
}
fault "kitcompare: one project cell's results missing at one corner (the others present) fail, naming that cell and corner" {
    set b [kit_build cell_results_missing]
    set cell [lindex [spec::cells] end]
    file delete [char::results_path $b $cell $::slow]
    set out [tl::expect_fail "kitcompare" {*}[kitcompare_on $b]]
    if {![regexp {\nVERDICT: fail kitcompare ([^\n]*)} "\n$out" -> why]} { fail "no fail verdict: $out" }
    if {![string match "no characterization results for $cell at $::slow: *" $why]} { fail "not the reason: $why" }
    names_only $why $cell
}
fault "kitcompare: one project cell's LEF missing (the others present) fails, naming that cell" {
    set b [kit_build cell_lef_missing]
    set cell [lindex [spec::cells] end]
    file delete $b/cells/$cell/$cell.lef
    set out [tl::expect_fail "kitcompare" {*}[kitcompare_on $b]]
    if {![regexp {\nVERDICT: fail kitcompare ([^\n]*)} "\n$out" -> why]} { fail "no fail verdict: $out" }
    if {![string match "cannot read */cells/$cell/$cell.lef" $why]} { fail "not the reason: $why" }
    names_only [string map [list /cells/$cell/$cell.lef ""] $why] $cell
}

fault "kitcompare: kit results made from a netlist given to flow/char.tcl, not the extracted one, fail" {
    set b [kit_build other_kit_netlist]
    set other $b/other.spice
    file copy $b/kit/$::kit/$::kit.pex.spice $other
    set fh [open $other a]; puts $fh "* one more line"; close $fh
    foreach corner [spec::corners] {
        edit_results $b $::kit $corner "dict set r netlist [list [dict create path $other source given md5 [char::file_md5 $other]]]; return \$r"
    }
    set out [tl::expect_fail "kitcompare" {*}[kitcompare_on $b]]
    if {![regexp "VERDICT: fail kitcompare $::kit at $::typ was characterized from a given netlist \\(\[^)\]*other.spice\\), not the extracted one" $out]} { fail "unexpected failure: $out" }
}

# ---- the kit cell's Liberty holds exactly the entries the specification names ----

# A copy of the kit Liberty the build's kitcompare wrote for KIT at CORNER, edited by SCRIPT (on $t);
# the re-simulation's check of the entries alone on it must fail with exit 1 and print PATTERN.
proc kit_entry_case {name corner script pattern} {
    set d [tl::scratch kit_entries_$name]
    set lib $d/[file tail [kit_lib $::tl::build $::kit $corner]]
    file copy [kit_lib $::tl::build $::kit $corner] $lib
    set t [tl::read_file $lib]
    set t2 [apply [list t $script] $t]
    if {$t2 eq $t} { error "the edit changed nothing" }
    tl::write_file $lib $t2
    lassign [tl::run [info nameofexecutable] [file join $::tl::root flow resim.tcl] -entries-only -cell $::kit -corner $corner \
        -lib $lib -build $d -report $d/r.txt] code out
    if {$code != 1} { fail "exit code $code, want 1: $out" }
    if {![regexp -- $pattern $out]} { fail "the output does not match '$pattern': $out" }
    if {![regexp {\nRESIM: fail} $out]} { fail "no fail verdict: $out" }
}
# {start end} (header line to closing brace and newline) of the block of TEXT whose body matches RE
# among the blocks whose head matches HEAD, the first at or after FROM.
proc span_of {text head re {from 0}} {
    while {![catch {lt_block $text $head $from} b]} {
        lassign $b s o c
        if {[regexp -- $re [string range $text $o $c]]} {
            return [list [expr {[string last "\n" $text $s] + 1}] [string first "\n" $text $c]]
        }
        set from [expr {$c + 1}]
    }
    error "no block $head holding $re"
}
gate "resim -entries-only passes on the kit Liberty files the build's kitcompare wrote" {
    foreach corner [spec::corners] {
        set out [tl::expect_pass "resim -entries-only" [info nameofexecutable] [file join $::tl::root flow resim.tcl] -entries-only \
            -cell $::kit -corner $corner -lib [kit_lib $::tl::build $::kit $corner] -build [tl::scratch kit_entries_pass_$corner] \
            -report [tl::scratch kit_entries_pass_report_$corner]/r.txt]
        if {![string match "*RESIM: pass, entries only*" $out]} { fail "no pass: $out" }
    }
}
fault "kit Liberty: a leakage state deleted fails, naming it" {
    kit_entry_case leak_missing $::typ {
        string replace $t {*}[span_of $t {\mleakage_power \(\) \{} {when : "A0&A1&!S";}] ""
    } {FAIL [^\n]*entry leakage_power when A0&A1&!S: missing}
}
fault "kit Liberty: a timing group with `when` repeated fails, naming it" {
    kit_entry_case group_twice $::slow {
        set sp [span_of $t {\mtiming \(\) \{} {when : "\(!A0 \* A1\)";}]
        set piece [string range $t {*}$sp]
        string replace $t {*}$sp "$piece$piece"
    } {FAIL [^\n]*entry timing S -> X when !A0&A1: given 2 times}
}
fault "kit Liberty: an extra input pin fails, naming it" {
    kit_entry_case pin_extra $::typ {
        set sp [span_of $t {\mpin \(S\) \{} {direction : input}]
        set piece [string range $t {*}$sp]
        string replace $t {*}$sp "$piece[string map {"pin (S)" "pin (TE)"} $piece]"
    } {FAIL [^\n]*entry pin TE \(direction 'input'\): extra}
}

fault "kitcompare: a kit leakage state missing from the report's data at slow fails, naming it at slow alone" {
    set b [kit_build leak_missing]
    edit_results $b $::kit $::slow { dict unset r leakage A0&!A1&S; return $r }
    set out [tl::expect_fail "kitcompare" {*}[kitcompare_on $b] -cell $::narrow_cell]
    if {![regexp {VERDICT: fail kitcompare ([^\n]*)} $out -> why]} { fail "no fail verdict: $out" }
    # The kit results' check of the entries (char::check_entries) refuses the incomplete set before its
    # Liberty is written.
    if {![regexp "^results of $::kit at $::slow: \[^\n\]*missing: leakage A0&!A1&S" $why]} { fail "the failure does not name the missing state at $::slow: $why" }
    if {[string match "*at $::typ*" $why]} { fail "the failure names $::typ too: $why" }
    if {![regexp "re-simulation of $::kit at $::typ: RESIM: pass" $out]} { fail "typ did not pass: $out" }
}

# ---- study.ranking: the ranking procedures on made-up inputs (tests/cases/minmax_ranking_*.txt) ----

# A ranking case file: dict cells {cell {state value ...}} (in the file's order), expect and exact
# {statistic {rank cell value ...}} as written in the file.
proc read_ranking_case {name} {
    set out [dict create cells {} expect {} exact {}]
    foreach l [split [tl::read_file [file join $::tl::root tests cases $name]] \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        if {[lindex $l 0] in {expect exact}} { dict set out [lindex $l 0] [lindex $l 1] [lrange $l 2 end]; continue }
        if {[llength $l] != 3} { error "$name: unparsed line '$l'" }
        lassign $l c w v
        dict set out cells $c $w $v
    }
    foreach k {min mean max} { if {![dict exists $out expect $k]} { error "$name: no expected ranking by $k" } }
    return $out
}
# The cells of PER_CELL and the states of each in the reverse order.
proc reversed_cells {per_cell} {
    set out {}
    foreach c [lreverse [dict keys $per_cell]] {
        set r {}
        dict for {w v} [dict get $per_cell $c] { set r [linsert $r 0 $w $v] }
        dict set out $c $r
    }
    return $out
}
# Runs kc::leakage_ranking of the sources under ROOT (the repository, or a patched copy) in a child
# interpreter on each case, its cells in the file's order and reversed, printed (%.2f) and unrounded;
# an error names the first ranking that is not the one the case file writes out.
proc check_ranking_procs {root} {
    set i [interp create]
    try {
        $i eval [list set ::argv0 check_ranking_procs]
        $i eval [list source [file join $root flow charlib.tcl]]
        $i eval [list source [file join $root flow kitcompare.tcl]]
        foreach {name fmt kind} {minmax_ranking_states.txt "" expect minmax_ranking_states.txt %.2f expect
                                 minmax_ranking_printed.txt %.2f expect minmax_ranking_printed.txt "" exact
                                 minmax_ranking_three_state.txt "" expect minmax_ranking_three_state.txt %.2f expect} {
            set case [read_ranking_case $name]
            set per [dict get $case cells]
            foreach {order input} [list listed $per reversed [reversed_cells $per]] {
                set got [$i eval [list kc::leakage_ranking $input $fmt]]
                foreach k {min mean max} {
                    set want [dict get $case $kind $k]
                    set g [concat {*}[dict get $got $k]]
                    set same [expr {[llength $g] == [llength $want]}]
                    foreach {r1 c1 v1} $g {r2 c2 v2} $want {
                        if {!$same} break
                        if {$r1 ne $r2 || $c1 ne $c2 || $v1 != $v2} { set same 0 }
                    }
                    if {!$same} { error "kc::leakage_ranking ($name, $order, [expr {$fmt eq "" ? "unrounded" : $fmt}]) by $k: $g, want $want" }
                }
            }
        }
    } finally {
        interp delete $i
    }
}

gate "study.ranking: kc::leakage_ranking by least, mean and greatest on made-up unequal inputs with ties, both orders, printed and unrounded" {
    check_ranking_procs $::tl::root
}
foreach {patch pattern} {
    ranking-minmax-swap.patch {by min: 1 cell_d 50.5 2 cell_a 60.5 2 cell_e 60.5 4 cell_b 70.5 5 cell_c 90.5, want 1 cell_c 10.5 1 cell_d 10.5}
    ranking-descending.patch  {by min: 1 cell_b 30.5 2 cell_e 25.5 3 cell_a 20.5 4 cell_c 10.5 4 cell_d 10.5, want 1 cell_c 10.5}
} {
    fault "study.ranking: planted patch $patch fails the ranking checks on made-up inputs" [list apply {{patch pattern} {
        set d [tl::source_copy [file rootname $patch]]
        tl::apply_patch $patch $d
        if {![catch {check_ranking_procs $d} msg]} { fail "the ranking checks passed on the patched copy" }
        if {![string match "*$pattern*" $msg]} { fail "the checks failed, but not on the planted bug: $msg" }
    }} $patch $pattern]
}

# ---- study.ranking: the report's ranking against the figures of the Liberty files, read here ----

# The body of cell C at CORNER as written under BUILD, read with this file's reader: a project cell's from
# the Liberty the char stage wrote (BUILD/lib), a kit cell's from the kit Liberty file kitcompare wrote.
proc own_cell_body {build c corner} {
    if {$c in $::kits} { return [kit_cell_body $build $c $corner] }
    return [lt_cell [file join $build lib [own_libname $corner].lib] $c]
}
# Area (um2) of cell C from its LEF's SIZE: a project cell's under BUILD, a kit cell's from the kit's LEF.
proc own_area {build c} {
    set lef [expr {$c in $::kits ? [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef] : [file join $build cells $c $c.lef]}]
    set t [tl::read_file $lef]
    set at [string first "MACRO $c\n" $t]
    if {$at < 0 || ![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [string range $t $at end] -> w h]} { error "$lef: no MACRO $c with a SIZE" }
    return [expr {$w * $h}]
}
# The lines under the delay table at CORNER of a ranking group's lines GL whose points are positions: the
# sentence that the cells' indices differ, then "- CELL: index_1 ...; index_2 ..." for each cell, which
# must be the indices of every table of that cell read for the rows (USED: cell -> {{index_1 index_2} ...}),
# and must indeed differ between the cells. Returns the number of cells checked.
proc check_listed_indices {gl corner used} {
    set at [lsearch -glob $gl "#### Delays at $corner *"]
    set end [lsearch -start [expr {$at + 1}] -glob $gl "#### *"]
    if {$end < 0} { set end [llength $gl] }
    set s [lsearch -exact [lrange $gl $at $end] "The cells' table indices differ; the points above are positions in each cell's own:"]
    if {$s < 0} { error "$corner delay table: points given as positions, and no line saying the cells' indices differ" }
    set listed {}
    foreach l [lrange $gl [expr {$at + $s + 1}] [expr {$end - 1}]] {
        if {![string match "- *" $l]} break
        if {![regexp {^- (\S+): index_1 ([0-9. eE+-]+); index_2 ([0-9. eE+-]+)$} $l -> c i1 i2]} { error "$corner: unparsed index line '$l'" }
        dict set listed $c [list $i1 $i2]
    }
    if {[lsort [dict keys $listed]] ne [lsort [dict keys $used]]} { error "$corner: indices listed for '[join [dict keys $listed] {, }]', the delay table has '[join [dict keys $used] {, }]'" }
    dict for {c tables} $used {
        lassign [dict get $listed $c] li1 li2
        foreach t $tables {
            lassign $t i1 i2
            foreach {a b what} [list $li1 $i1 index_1 $li2 $i2 index_2] {
                set same [expr {[llength $a] == [llength $b]}]
                foreach x $a y $b { if {$same && abs($x - $y) > 1e-9 * max(abs($y), 1e-12)} { set same 0 } }
                if {!$same} { error "$corner: the report lists $what '$a' for $c, a table of its Liberty read for the delay rows has '$b'" }
            }
        }
    }
    if {[llength [lsort -unique [dict values $listed]]] < 2} { error "$corner delay table: points given as positions, but every cell lists the same indices" }
    return [dict size $listed]
}
# Every figure of the ranking section of TEXT against the Liberty and LEF files under BUILD: the
# ranked least, mean and greatest of each cell (the report prints 0.01 pW; a project cell's figures are
# printed from its results, its Liberty holds them to 6 digits: one unit of the last printed place
# apart at most), the order (no cell after one whose Liberty figure is greater by more than two units),
# the state named, the leakage table, the capacitances and the delays. Returns the number of figures.
proc check_ranking_figures {text build} {
    set n 0
    dict for {key cells} [own_rank_groups] {
        lassign [ranking_group_lines $text $cells] gl names
        lassign [own_cell_pins [lindex $cells 0]] inputs output
        foreach r [lrange [table_after $gl "| cell | kind | area (um2) | from |"] 2 end] {
            set want [own_area $build [lindex $r 0]]
            if {abs([lindex $r 2] - $want) > 0.0001 + 1e-9} { error "area of [lindex $r 0]: the report prints [lindex $r 2], its LEF gives $want" }
            incr n
        }
        foreach corner [spec::corners] {
            set own {}
            foreach c $cells {
                set cb [own_cell_body $build $c $corner]
                set leak [lt_leakage $cb]
                set vals [lmap {w v} $leak {set v}]
                dict set own $c [dict create body $cb leakage $leak min [tcl::mathfunc::min {*}$vals] mean [own_mean $vals] max [tcl::mathfunc::max {*}$vals]]
            }
            foreach {k what} {min "least state" mean "mean over the states" max "greatest state"} {
                set prev ""
                foreach x [ranking_items $gl $corner $what] {
                    lassign $x rank c v st
                    set want [dict get $own $c $k]
                    if {abs($v - $want) > 0.01 + 1e-9} { error "$corner ranking by the $what: $c $v, its Liberty gives [format %.4f $want]" }
                    if {$prev ne "" && $want < [dict get $own $prev $k] - 0.02} {
                        error "$corner ranking by the $what: $c after $prev, whose Liberty figure is greater ([format %.4f [dict get $own $prev $k]] > [format %.4f $want])"
                    }
                    if {$k ne "mean" && (![dict exists $own $c leakage $st] || abs([dict get $own $c leakage $st] - $want) > 0.01 + 1e-9)} {
                        error "$corner ranking by the $what: $c names state '$st', whose Liberty leakage is not its [dict get {min least max greatest} $k]"
                    }
                    set prev $c
                    incr n
                }
            }
            set tab [table_after $gl "#### Leakage per input state at $corner (pW)"]
            set cols [lrange [lindex $tab 0] 1 end]
            foreach r [lrange $tab 2 end] {
                set w [lindex $r 0]
                foreach c $cols v [lrange $r 1 end] {
                    switch -- $w {
                        **least** { set want [dict get $own $c min] }
                        **mean** { set want [dict get $own $c mean] }
                        **greatest** { set want [dict get $own $c max] }
                        default {
                            if {![dict exists $own $c leakage $w]} { error "$corner leakage row '$w' is no state of $c's Liberty" }
                            set want [dict get $own $c leakage $w]
                        }
                    }
                    if {abs($v - $want) > 0.01 + 1e-9} { error "$corner leakage $w of $c: the report prints $v, its Liberty gives $want" }
                    incr n
                }
            }
            set tab [table_after $gl "#### Input capacitance at $corner *"]
            set cols [lrange [lindex $tab 0] 2 end]
            foreach r [lrange $tab 2 end] {
                lassign $r pin e
                foreach c $cols got [lrange $r 2 end] {
                    set pb [lt_pin [dict get $own $c body] $pin]
                    set want [concat [expr {[lt_attr $pb ${e}_capacitance] * 1e3}] [lmap x [lt_range $pb ${e}_capacitance_range] {expr {$x * 1e3}}]]
                    if {![regexp {^([0-9.]+) \(([0-9.]+)\.\.([0-9.]+)\)$} $got -> m lo hi]} { error "$corner capacitance: '$got'" }
                    foreach a [list $m $lo $hi] b $want {
                        if {abs($a - $b) > 0.001 + 1e-9} { error "$corner capacitance $pin $e of $c: the report prints '$got', its Liberty gives [format {%.3f (%.3f..%.3f)} {*}$want]" }
                    }
                    incr n
                }
            }
            # A point is "SLEW, LOAD" (every cell's table has these indices) or "index_1[I], index_2[J]"
            # (positions in each cell's own table, whose indices are then listed below the table).
            set tab [table_after $gl "#### Delays at $corner *"]
            set head [lindex $tab 0]
            set positions 0; set by_value 0; set used {}
            foreach r [lrange $tab 2 end] {
                set type ""
                regexp {^(\w+) -> \w+(?: (three_state_\w+))?$} [lindex $r 0] -> pin type
                set at_position [regexp {^index_1\[(\d+)\], index_2\[(\d+)\]$} [lindex $r 1] -> pi pj]
                if {$at_position} {
                    set positions 1
                } else {
                    set by_value 1
                    lassign [split [string map {" " ""} [lindex $r 1]] ,] slew load
                    if {![string is double -strict $slew] || ![string is double -strict $load]} { error "$corner delay row: point '[lindex $r 1]'" }
                }
                foreach h [lrange $head 2 end] v [lrange $r 2 end] {
                    lassign $h kind c
                    set outbody [lt_pin [dict get $own $c body] $output]
                    if {$type ne ""} {
                        set t [lt_table [lt_typed_group $outbody $pin $type] $kind]
                    } else {
                        # The combinational group without `when` (a three_state input's groups have their
                        # own rows).
                        set labels {}
                        foreach {l b} [lt_groups $outbody $output] {
                            set tt combinational; catch {set tt [lt_attr $b timing_type]}
                            if {$tt eq "combinational" && [regexp "^$pin -> $output \\S+\$" $l]} { lappend labels $l; set body $b }
                        }
                        if {[llength $labels] != 1} { error "$c ($corner): [llength $labels] combinational timing groups from $pin without when in its Liberty" }
                        set t [lt_table $body $kind]
                    }
                    if {$at_position} {
                        set ti $pi; set tj $pj
                        if {$ti >= [llength [dict get $t i1]] || $tj >= [llength [dict get $t i2]]} { error "$corner delay row: point [lindex $r 1] is not in $c's table" }
                        dict lappend used $c [list [dict get $t i1] [dict get $t i2]]
                    } else {
                        set ti [lsearch -exact -real [dict get $t i1] $slew]; set tj [lsearch -exact -real [dict get $t i2] $load]
                        if {$ti < 0 || $tj < 0} { error "$corner delay row: point $slew, $load is not in $c's table" }
                    }
                    set want [lindex [dict get $t rows] $ti $tj]
                    if {abs($v - $want) > 0.0001 + 1e-9} { error "$corner $pin -> $output $kind of $c at [lindex $r 1]: the report prints $v, its Liberty gives $want" }
                    incr n
                }
            }
            if {$positions && $by_value} { error "$corner delay table: some points are given as positions, others as values" }
            if {$positions} { incr n [check_listed_indices $gl $corner $used] }
        }
    }
    if {!$n} { error "no ranking figure found in the report" }
    return $n
}

gate "study.ranking: the report's ranking names every cell of the specification, and each of its figures is the one the Liberty and LEF files give" {
    check_ranking [tl::read_file $::report]
    check_ranking_figures [tl::read_file $::report] $::tl::build
}
fault "a report whose ranked mean of one cell is twice the figure is caught against the Liberty files" {
    set lines [split [tl::read_file $::report] \n]
    set i [lsearch -glob $lines "- by the mean over the states: *"]
    regexp {^(- by the mean over the states: 1\. \S+ )([0-9.]+)(.*)$} [lindex $lines $i] -> head v tail
    lset lines $i "$head[format %.2f [expr {$v * 2}]]$tail"
    if {![catch {check_ranking_figures [join $lines \n] $::tl::build} msg]} { fail "the check passed on the doubled figure" }
    if {![regexp -- {ranking by the mean over the states: \S+ [0-9.]+, its Liberty gives} $msg]} { fail "the check failed for another reason: $msg" }
}
# A group of cells whose table indices differ (drives 1 and 2) gives its delay points as positions, each
# cell's indices listed below the table: a listed index taken from another cell, the list removed, or a
# figure at a position changed is caught.
proc positions_table_at {lines} {
    set i [lsearch -glob $lines "The cells' table indices differ; the points above are positions in each cell's own:"]
    if {$i < 0} { error "the report has no delay table whose points are positions" }
    return $i
}
fault "a ranking delay table given as positions whose listed index_2 of one cell is another cell's is caught against the Liberty files" {
    set lines [split [tl::read_file $::report] \n]
    set i [positions_table_at $lines]
    regexp {^- (\S+): index_1 ([^;]+); index_2 (.+)$} [lindex $lines [expr {$i + 1}]] -> c0 - i2
    for {set j [expr {$i + 2}]} {[string match "- *" [lindex $lines $j]]} {incr j} {
        if {[regexp {^- (\S+): index_1 ([^;]+); index_2 (.+)$} [lindex $lines $j] -> c a b] && $b ne $i2} break
    }
    if {![string match "- *" [lindex $lines $j]]} { fail "every listed cell has the index_2 of $c0" }
    lset lines $j "- $c: index_1 $a; index_2 $i2"
    if {![catch {check_ranking_figures [join $lines \n] $::tl::build} msg]} { fail "the check passed on the index_2 of $c0 listed for $c" }
    if {![string match "*: the report lists index_2 '$i2' for $c, a table of its Liberty read for the delay rows has '*" $msg]} { fail "the check failed for another reason: $msg" }
}
fault "a ranking delay table given as positions without the list of each cell's indices is caught" {
    set lines [split [tl::read_file $::report] \n]
    set i [positions_table_at $lines]
    set j [expr {$i + 1}]
    while {[string match "- *" [lindex $lines $j]]} { incr j }
    set lines [lreplace $lines $i [expr {$j - 1}]]
    if {![catch {check_ranking_figures [join $lines \n] $::tl::build} msg]} { fail "the check passed without the list" }
    if {![string match "*delay table: points given as positions, and no line saying the cells' indices differ" $msg]} { fail "the check failed for another reason: $msg" }
}
fault "a ranking delay at a position point (index_1\[3\], index_2\[3\]) doubled for one cell is caught against the Liberty files" {
    set lines [split [tl::read_file $::report] \n]
    set i [lsearch -glob $lines "| * | index_1\\\[3\\\], index_2\\\[3\\\] | *"]
    if {$i < 0} { fail "no delay row at position 3, 3" }
    set c [md_cells [lindex $lines $i]]
    lset c 2 [format %.4f [expr {[lindex $c 2] * 2}]]
    lset lines $i "| [join $c { | }] |"
    if {![catch {check_ranking_figures [join $lines \n] $::tl::build} msg]} { fail "the check passed on the doubled figure" }
    if {![regexp -- {cell_rise of \S+ at index_1\[3\], index_2\[3\]: the report prints [0-9.]+, its Liberty gives} $msg]} { fail "the check failed for another reason: $msg" }
}
fault "a report whose rankings by the least and the greatest state change places is caught against the Liberty files" {
    set t [tl::read_file $::report]
    set t [string map {"- by the least state: " "- by the greatest state: " "- by the greatest state: " "- by the least state: "} $t]
    if {![catch {check_ranking_figures $t $::tl::build} msg]} { fail "the check passed on the swapped rankings" }
    if {![regexp -- {ranking by the least state: \S+ [0-9.]+, its Liberty gives} $msg]} { fail "the check failed for another reason: $msg" }
}

# On one project cell and the kit cells beside it (-cell) at the first corner (-corner): the cells the
# run names are those; one cell fewer in each group of two or more of them.
fault "study.ranking: planted patch ranking-drop-cell.patch (the last cell of each group of two or more left out of the ranking) fails the gate on its count" {
    set d [tl::source_copy ranking_drop_cell]
    tl::apply_patch ranking-drop-cell.patch $d
    set b [kit_build ranking_drop_cell_build]
    set corner [lindex [spec::corners] 0]
    set names [concat $::narrow_cell [kits_beside $::narrow_cell]]
    set dropped 0
    dict for {key cells} [own_rank_groups] {
        if {[llength [lmap c $cells {expr {$c in $names ? $c : [continue]}}]] > 1} { incr dropped }
    }
    if {!$dropped} { fail "no group of two or more cells among [join $names {, }]: the patch would leave none out" }
    lassign [tl::run [info nameofexecutable] $d/flow/kitcompare.tcl -build $b -jobs 2 -cell $::narrow_cell -corner $corner] code out
    if {$code != 1} { fail "exit code $code, want 1:\n[string range $out end-1500 end]" }
    set want "VERDICT: fail kitcompare leakage ranking at $corner by the least state: it ranks [expr {[llength $names] - $dropped}] cell\\(s\\) \\(\[^)\]*\\), the specification names [llength $names]"
    if {![regexp -- $want $out]} { fail "the failure does not name the count ('$want'):\n[string range $out end-1500 end]" }
}

# ---- a kit cell beside several project cells: a copy of the specification with a stand-in cell ----

# A stand-in project cell of the same ports and function as the first cell KIT is set beside, in build B:
# its extracted netlist and LEF copied under its own name, its results at every corner copied with its
# leakage scaled by SCALE (the summary worked out here). Returns its name.
proc standin_cell {b kit scale {name etchmux_standin_1}} {
    set src [lindex [beside_of $kit] 0]
    file mkdir $b/cells/$name
    tl::write_file $b/cells/$name/$name.pex.spice [regsub -all "\\m$src\\M" [tl::read_file $b/cells/$src/$src.pex.spice] $name]
    tl::write_file $b/cells/$name/$name.lef [regsub -all "\\m$src\\M" [tl::read_file $b/cells/$src/$src.lef] $name]
    foreach corner [spec::corners] {
        set r [char::read_results $b $src $corner]
        dict set r cell $name
        dict set r netlist [dict create path $b/cells/$name/$name.pex.spice source extracted md5 [char::file_md5 $b/cells/$name/$name.pex.spice]]
        set leak {}
        dict for {w v} [dict get $r leakage] { dict set leak $w [expr {$v * $scale}] }
        dict set r leakage $leak
        set vals [dict values $leak]
        set lo [tcl::mathfunc::min {*}$vals]; set hi [tcl::mathfunc::max {*}$vals]
        dict set r leakage_summary [dict create min $lo mean [own_mean $vals] max $hi \
            min_state [lindex [dict keys $leak] [lsearch -exact -real $vals $lo]] max_state [lindex [dict keys $leak] [lsearch -exact -real $vals $hi]]]
        char::write_results [char::results_path $b $name $corner] $r
    }
    return $name
}
# A copy of the specification at PATH with one more pins row {cell ports function} and KIT set beside
# BESIDES (its row's beside column, space-separated).
proc standin_spec {path pinsrow kit besides} {
    set spec [tl::read_file [file join $::tl::root docs spec.md]]
    set lines [split $spec \n]
    lassign [tl::table_span $lines pins] first end
    set pins [concat [lrange $lines $first [expr {$end - 1}]] [list "| [join $pinsrow { | }] |"]]
    set spec [tl::set_table $spec pins $pins]
    set lines [split $spec \n]
    lassign [tl::table_span $lines kit_cells] first end
    set rows [lmap l [lrange $lines $first [expr {$end - 1}]] {
        expr {[string trim [lindex [split $l |] 1]] eq $kit ? [regsub {^(\|[^|]*\|)[^|]*\|} $l "\\1 $besides |"] : $l}
    }]
    tl::write_file $path [tl::set_table $spec kit_cells $rows]
    return $path
}
proc spec_row_of {cell} { set r [spec::row pins $cell]; list $cell [dict get $r ports] [dict get $r function] [dict get $r three_state] }

# The kit_cells rows of the specification copy at PATH other than KIT's set to `not built`: a run on it
# characterizes and re-simulates KIT alone, and ranks every cell of its pins table.
proc only_kit_built {path kit} {
    set spec [tl::read_file $path]
    set lines [split $spec \n]
    lassign [tl::table_span $lines kit_cells] first end
    set rows [lmap l [lrange $lines $first [expr {$end - 1}]] {
        expr {[string trim [lindex [split $l |] 1]] eq $kit ? $l : [regsub {\| built \|\s*$} $l {| not built |}]}
    }]
    tl::write_file $path [tl::set_table $spec kit_cells $rows]
    return $path
}
gate "kit cell beside two project cells (a specification copy with a stand-in, the other kit cells not built): kitcompare passes, characterizes and re-simulates the kit cell once per corner, writes both pairs and ranks every cell" {
    set b [kit_build two_beside]
    set src [lindex [beside_of $::kit] 0]
    set sb [standin_cell $b $::kit 0.5]
    set spec [only_kit_built [standin_spec $b/spec.md [lreplace [spec_row_of $src] 0 0 $sb] $::kit "$src $sb"] $::kit]
    with_spec $spec { if {[own_kit_rows] ne [list $::kit [list $src $sb]]} { fail "the specification copy's built kit rows: [own_kit_rows]" } }
    set out [tl::expect_pass "kitcompare -spec (two beside cells)" {*}[kitcompare_on $b] -spec $spec]
    if {[regexp {characterizing} $out]} { fail "the kit cell was characterized again: $out" }
    foreach corner [spec::corners] {
        set n [regexp -all "\nre-simulation of $::kit at $corner: RESIM: pass" $out]
        if {$n != 1} { fail "$n re-simulations of $::kit at $corner, want 1" }
    }
    set text [tl::read_file $b/reports/comparison.md]
    with_spec $spec {
        check_report $text
        # Every cell of the copy's pins table ranked (check_report), the stand-in in the kit cell's group.
        set group [lindex [lmap {k cells} [own_rank_groups] {expr {$::kit in $cells ? $cells : [continue]}}] 0]
        if {$sb ni $group || $src ni $group} { fail "the specification copy's group of $::kit is '$group'" }
        # The stand-in's ranked figures, from the leakage written here: the least, mean and greatest of
        # its states, each half of the source cell's. The report prints them (0.01 pW) from the Liberty
        # text of its results, which holds 6 digits: one unit of the last printed place apart at most.
        lassign [ranking_group_lines $text $group] gl names
        foreach corner [spec::corners] {
            set vals [dict values [dict get [char::read_results $b $sb $corner] leakage]]
            foreach {what want} [list "least state" [tcl::mathfunc::min {*}$vals] "mean over the states" [own_mean $vals] "greatest state" [tcl::mathfunc::max {*}$vals]] {
                set hit [lsearch -inline -index 1 [ranking_items $gl $corner $what] $sb]
                if {$hit eq "" || abs([lindex $hit 2] - $want) > 0.01 + 1e-9} { fail "$corner ranking by the $what: $sb is '$hit', want [format %.4f $want]" }
            }
        }
    }
    foreach c [list $src $sb] { if {[lsearch -exact [split $text \n] "## $c beside $::kit"] < 0} { fail "no section $c beside $::kit" } }
}
foreach {what edit pattern} {
    function {lset row 2 "X = S ? A0 : A1"} {whose functions differ: 'X = S \? A1 : A0', 'X = S \? A0 : A1'}
    ports    {lset row 1 "X A1 A0 S VDD VSS"} {whose ports differ: 'X A0 A1 S VDD VSS', 'X A1 A0 S VDD VSS'}
} {
    fault "kit cell beside two project cells whose $what differs: kitcompare (char::cell_info) and resim fail, saying why" [list apply {{edit pattern} {
        set b [kit_build two_beside_[lindex $edit 1]]
        set src [lindex [beside_of $::kit] 0]
        set sb [standin_cell $b $::kit 1.0]
        set row [lreplace [spec_row_of $src] 0 0 $sb]
        eval $edit
        set spec [standin_spec $b/spec.md $row $::kit "$src $sb"]
        set out [tl::expect_fail "kitcompare -spec" {*}[kitcompare_on $b] -spec $spec]
        if {![regexp -- "VERDICT: fail kitcompare kit cell $::kit is set beside $src and $sb, $pattern" $out]} { fail "kitcompare: not the reason: [string range $out end-1500 end]" }
        lassign [tl::run [info nameofexecutable] [file join $::tl::root flow resim.tcl] -entries-only -cell $::kit -corner [lindex [spec::corners] 0] \
            -lib [kit_lib $::tl::build $::kit [lindex [spec::corners] 0]] -spec $spec -build $b -report $b/r.txt] code out
        if {$code != 1 || ![regexp -- "RESIM: fail \\(error: kit cell $::kit is set beside $src and $sb, $pattern" $out]} { fail "resim: exit $code: [string range $out end-1500 end]" }
    }} $edit $pattern]
}
fault "kit cell beside two project cells of different drives: resim fails, saying why" {
    set b [tl::scratch two_beside_drive]
    set src [lindex [beside_of $::kit] 0]
    set sb etchmux_standin_2
    set spec [standin_spec $b/spec.md [lreplace [spec_row_of $src] 0 0 $sb] $::kit "$src $sb"]
    lassign [tl::run [info nameofexecutable] [file join $::tl::root flow resim.tcl] -entries-only -cell $::kit -corner [lindex [spec::corners] 0] \
        -lib [kit_lib $::tl::build $::kit [lindex [spec::corners] 0]] -spec $spec -build $b -report $b/r.txt] code out
    if {$code != 1 || ![regexp -- "RESIM: fail \\(error: kit cell $::kit is set beside $src and $sb, whose names give different drives" $out]} { fail "resim: exit $code: [string range $out end-1500 end]" }
}
fault "kit cell beside a project cell and a cell the pins table does not list: kitcompare fails, naming it" {
    set b [kit_build two_beside_unknown]
    set src [lindex [beside_of $::kit] 0]
    set spec [tl::read_file [file join $::tl::root docs spec.md]]
    set lines [split $spec \n]
    lassign [tl::table_span $lines kit_cells] first end
    set rows [lmap l [lrange $lines $first [expr {$end - 1}]] {
        expr {[string trim [lindex [split $l |] 1]] eq $::kit ? [regsub {^(\|[^|]*\|)[^|]*\|} $l "\\1 $src etchmux_nocell_1 |"] : $l}
    }]
    tl::write_file $b/spec.md [tl::set_table $spec kit_cells $rows]
    set out [tl::expect_fail "kitcompare -spec" {*}[kitcompare_on $b] -spec $b/spec.md]
    if {![regexp -- "VERDICT: fail kitcompare kit cell $::kit is set beside etchmux_nocell_1, which the spec's pins table does not list" $out]} { fail "not the reason: [string range $out end-1500 end]" }
}
# A copy of the specification at PATH whose kit_cells rows (a list of row lines, as $rows) are edited by
# SCRIPT, which returns the new list. An error when the edit changes nothing.
proc kit_cells_spec {path script} {
    set spec [tl::read_file [file join $::tl::root docs spec.md]]
    set lines [split $spec \n]
    lassign [tl::table_span $lines kit_cells] first end
    set rows [lrange $lines $first [expr {$end - 1}]]
    set new [apply [list rows $script] $rows]
    if {$new eq $rows} { error "the edit of the kit_cells rows changed nothing" }
    tl::write_file $path [tl::set_table $spec kit_cells $new]
    return $path
}
# The index in ROWS (kit_cells row lines) of the row of KIT.
proc kit_row_index {rows kit} {
    set i [lsearch -exact [lmap l $rows {string trim [lindex [split $l |] 1]}] $kit]
    if {$i < 0} { error "no kit_cells row of $kit" }
    return $i
}
# The row line LINE with its beside column set to BESIDES.
proc with_beside {line besides} { regsub {^(\|[^|]*\|)[^|]*\|} $line "\\1 $besides |" }

# kc::kit_rows refuses a built row it cannot read as one kit cell set beside distinct cells: the spec copy
# is read by kitcompare before anything is characterized, re-simulated or read from the build.
foreach {what script pattern} {
    "a kit cell with two built rows"
        { set i [kit_row_index $rows $::kit]; linsert $rows $i [lindex $rows $i] }
        {kit cell $::kit has more than one built row in the spec's kit_cells table}
    "a built row with an empty beside column"
        { set i [kit_row_index $rows $::kit]; lset rows $i [with_beside [lindex $rows $i] ""]; set rows }
        {kit cell $::kit is set beside no cell: its beside column in the spec's kit_cells table is empty}
    "a built row naming a beside cell twice"
        { set i [kit_row_index $rows $::kit]; lset rows $i [with_beside [lindex $rows $i] [join [concat [beside_of $::kit] [lindex [beside_of $::kit] 0]]]]; set rows }
        {kit cell $::kit is set beside a cell named twice: [join [concat [beside_of $::kit] [lindex [beside_of $::kit] 0]] {, }]}
} {
    fault "kitcompare: $what in the spec's kit_cells table fails, saying why" [list apply {{what script pattern} {
        set b [tl::scratch kit_rows_[regsub -all {[^A-Za-z0-9]+} $what _]]
        set spec [kit_cells_spec $b/spec.md $script]
        set want [subst $pattern]
        set out [tl::expect_fail "kitcompare -spec" {*}[kitcompare_on $b] -spec $spec]
        if {![string match "*\nVERDICT: fail kitcompare $want*" "\n$out"]} { fail "not the reason ('$want'): [string range $out end-1500 end]" }
        if {![file exists $b/results/kitcompare.fail]} { fail "no kitcompare.fail under the scratch build folder" }
        if {[regexp {characterizing|re-simulation of} $out]} { fail "it ran before stopping: $out" }
    }} $what $script $pattern]
}
# A kit cell whose beside column names no cell: flow/resim.tcl (resim::spec_cell) and flow/charlib.tcl
# (char::cell_info) each refuse it, saying why.
fault "kit cell set beside no cell (an empty beside column): resim fails, saying why" {
    set b [tl::scratch resim_beside_none]
    set spec [kit_cells_spec $b/spec.md { set i [kit_row_index $rows $::kit]; lset rows $i [with_beside [lindex $rows $i] ""]; set rows }]
    set corner [lindex [spec::corners] 0]
    lassign [tl::run [info nameofexecutable] [file join $::tl::root flow resim.tcl] -entries-only -cell $::kit -corner $corner \
        -lib [kit_lib $::tl::build $::kit $corner] -spec $spec -build $b -report $b/r.txt] code out
    if {$code != 1 || ![string match "*RESIM: fail (error: kit cell $::kit is set beside no cell: its beside column in the spec's kit_cells table is empty*" $out]} {
        fail "resim: exit $code: [string range $out end-1500 end]"
    }
}
fault "kit cell set beside no cell (an empty beside column): char::cell_info refuses it, saying why" {
    set b [tl::scratch cell_info_beside_none]
    set spec [kit_cells_spec $b/spec.md { set i [kit_row_index $rows $::kit]; lset rows $i [with_beside [lindex $rows $i] ""]; set rows }]
    set i [interp create]
    try {
        $i eval [list source [file join $::tl::root flow charlib.tcl]]
        $i eval [list spec::set_file $spec]
        if {![catch {$i eval [list char::cell_info $::kit]} msg]} { fail "char::cell_info passed on an empty beside column: $msg" }
        if {$msg ne "kit cell $::kit is set beside no cell: its beside column in the spec's kit_cells table is empty"} { fail "not the reason: $msg" }
    } finally {
        interp delete $i
    }
}
fault "kit cell beside two project cells: char::cell_info gives the kit cell their ports and function, and refuses cells whose function differs" {
    set b [tl::scratch two_beside_cell_info]
    set src [lindex [beside_of $::kit] 0]
    set row [lreplace [spec_row_of $src] 0 0 etchmux_standin_1]
    set good [standin_spec $b/good.md $row $::kit "$src etchmux_standin_1"]
    lset row 2 "X = S ? A0 : A1"
    set bad [standin_spec $b/bad.md $row $::kit "$src etchmux_standin_1"]
    set i [interp create]
    try {
        $i eval [list source [file join $::tl::root flow charlib.tcl]]
        $i eval [list spec::set_file $good]
        set info [$i eval [list char::cell_info $::kit]]
        if {[dict get $info kind] ne "kit" || [dict get $info ports] ne [lindex $row 1] || [dict get $info function] ne [dict get [spec::row pins $src] function]} { fail "char::cell_info: $info" }
        $i eval [list spec::set_file $bad]
        if {![catch {$i eval [list char::cell_info $::kit]} msg]} { fail "char::cell_info passed on two cells of different functions" }
        if {![string match "*kit cell $::kit is set beside $src and etchmux_standin_1, whose functions differ*" $msg]} { fail "not the reason: $msg" }
    } finally {
        interp delete $i
    }
}

# ---- emptied specification tables: each table the step reads, emptied in a copy of the sources ----

foreach {table reason} {
    pins      {the specification's pins table lists no cell}
    corners   {the specification's corners table lists no corner}
    kit_cells {the spec's kit_cells table lists no kit cell}
    liberty   {table 'liberty' has no row}
    limits    {table 'limits' has no row}
} {
    fault "kitcompare: the spec's $table table emptied fails, saying why" [list apply {{table reason} {
        set d [tl::source_copy kit_empty_$table]
        tl::empty_table $d/docs/spec.md $table
        set b [kit_build kit_empty_${table}_build]
        set out [tl::expect_fail "kitcompare" [info nameofexecutable] $d/flow/kitcompare.tcl -root $d -build $b -jobs 2]
        if {![regexp "VERDICT: fail kitcompare \[^\n\]*$reason" $out]} { fail "the reason is not given: [string range $out end-1500 end]" }
        if {![file exists $b/results/kitcompare.fail]} { fail "no kitcompare.fail under the scratch build folder" }
    }} $table $reason]
}
fault "kitcompare: a kit_cells table with no built row fails, saying why" {
    set d [tl::source_copy kit_none_built]
    set spec [tl::read_file $d/docs/spec.md]
    set n [regsub -all {(\n\| sg13g2_\w+ \| [\w ]+ \| [^|\n]+ \| )built( \|)} $spec {\1not built\2} spec]
    if {!$n} { fail "no built kit_cells row" }
    tl::write_file $d/docs/spec.md $spec
    set b [kit_build kit_none_built_build]
    set out [tl::expect_fail "kitcompare" [info nameofexecutable] $d/flow/kitcompare.tcl -root $d -build $b -jobs 2]
    if {![regexp {VERDICT: fail kitcompare [^\n]*kit_cells table has no built row} $out]} { fail "the reason is not given: $out" }
}

# ---- -cell narrows the check: never the product's verdict ----

# {name mtime content ...} of build/results/kitcompare.*.
proc kit_verdict {} {
    set out {}
    foreach f [lsort [glob -nocomplain [file join $::tl::build results kitcompare.*]]] { lappend out [file tail $f] [file mtime $f] [tl::read_file $f] }
    return $out
}
foreach {opt value} [list -cell [lindex [spec::cells] 0] -spec [file join $::tl::root docs spec.md] -corner [lindex [spec::corners] 0]] {
    fault "kitcompare $opt with no scratch folder stops with exit 2 and leaves build/results untouched" [list apply {{opt value} {
        set before [kit_verdict]
        lassign [tl::run [info nameofexecutable] [file join $::tl::root flow kitcompare.tcl] $opt $value] code out
        if {$code != 2 || ![regexp {no result written} $out] || ![regexp -- "$opt narrow the check" $out]} { fail "exit code $code: $out" }
        if {[kit_verdict] ne $before} { fail "build/results/kitcompare.* changed" }
    }} $opt $value]
}
# -spec reaches flow/resim.tcl: a specification copy whose resim_leakage_rel is 0 (no re-simulated leakage
# equals the kit Liberty's to the last digit) fails the kit's re-simulation at its leakage rows.
fault "kitcompare -spec FILE: the kit figures' re-simulation judges with that specification's limits" {
    set b [kit_build kit_spec]
    set spec [tl::read_file [file join $::tl::root docs spec.md]]
    if {![regsub {\n\| resim_leakage_rel \| [0-9.eE+-]+ \|} $spec "\n| resim_leakage_rel | 0 |" spec]} { fail "no resim_leakage_rel row in the spec" }
    tl::write_file $b/spec.md $spec
    set out [tl::expect_fail "kitcompare -spec" {*}[kitcompare_on $b] -spec $b/spec.md -cell $::narrow_cell -corner $::typ]
    if {![regexp "VERDICT: fail kitcompare independent re-simulation of the kit figures: $::kit $::typ: RESIM: fail\[^\n\]*leakage when" $out]} { fail "not the re-simulation's leakage rows: $out" }
}
fault "kitcompare -update with -cell stops with exit 2 before it characterizes or re-simulates anything" {
    set s [tl::scratch kit_update_cell]
    set before [kit_verdict]
    set committed [tl::read_file [file join $::tl::root docs comparison.md]]
    lassign [tl::run [info nameofexecutable] [file join $::tl::root flow kitcompare.tcl] -cell [lindex [spec::cells] 0] -scratch $s -update] code out
    if {$code != 2 || ![regexp {ERROR: -update with -cell: the committed report covers every kit cell\nno result written} $out]} { fail "exit code $code: $out" }
    if {[regexp {characterizing|resim:|re-simulation of} $out]} { fail "it ran before stopping: $out" }
    if {[file exists $s/results] || [file exists $s/reports]} { fail "it wrote under the scratch folder: [glob -nocomplain $s/*]" }
    if {[kit_verdict] ne $before || [tl::read_file [file join $::tl::root docs comparison.md]] ne $committed} { fail "build/results/kitcompare.* or docs/comparison.md changed" }
}
fault "kitcompare -update with -corner stops with exit 2 before it characterizes or re-simulates anything" {
    set s [tl::scratch kit_update_corner]
    set before [kit_verdict]
    set committed [tl::read_file [file join $::tl::root docs comparison.md]]
    lassign [tl::run [info nameofexecutable] [file join $::tl::root flow kitcompare.tcl] -corner [lindex [spec::corners] 0] -scratch $s -update] code out
    if {$code != 2 || ![regexp {ERROR: -update with -corner: the committed report covers every corner\nno result written} $out]} { fail "exit code $code: $out" }
    if {[regexp {characterizing|resim:|re-simulation of} $out]} { fail "it ran before stopping: $out" }
    if {[file exists $s/results] || [file exists $s/reports]} { fail "it wrote under the scratch folder: [glob -nocomplain $s/*]" }
    if {[kit_verdict] ne $before || [tl::read_file [file join $::tl::root docs comparison.md]] ne $committed} { fail "build/results/kitcompare.* or docs/comparison.md changed" }
}
fault "kitcompare -corner naming no corner of the specification stops with exit 2, naming the corners, and writes no result" {
    set b [tl::scratch kit_corner_unknown]
    lassign [tl::run {*}[kitcompare_on $b] -corner nocorner] code out
    set want "unknown corner nocorner: the specification's corners table has [join [spec::corners] {, }]"
    if {$code != 2 || ![string match "*ERROR: $want\nno result written*" $out]} { fail "exit code $code: $out" }
    if {[regexp {characterizing|resim:|re-simulation of} $out]} { fail "it ran before stopping: $out" }
    if {[file exists $b/results]} { fail "it wrote a result: [glob -nocomplain $b/results/*]" }
}
# A run narrowed to one project cell and one corner passes on the copies: its verdict and report under
# the scratch build, one re-simulation run per kit cell beside that cell at that corner and none at
# another, the report's pair sections and ranking at that corner alone.
gate "kitcompare -cell C -corner K on copies of the build's results passes: the kit cells beside C re-simulated at K alone, the report at K alone" {
    set b [kit_build narrowed_pass]
    set corner [lindex [spec::corners] 0]
    set out [tl::expect_pass "kitcompare -cell -corner" {*}[kitcompare_on $b] -cell $::narrow_cell -corner $corner]
    if {![file exists $b/results/kitcompare.pass]} { fail "no kitcompare.pass under the scratch build" }
    set runs [regexp -all -inline -line {^re-simulation of (\S+) at (\S+): RESIM: pass} $out]
    set want [lsort [lmap k [kits_beside $::narrow_cell] {list $k $corner}]]
    if {[lsort [lmap {- k c} $runs {list $k $c}]] ne $want} { fail "re-simulation runs '[lmap {- k c} $runs {list $k $c}]', want '$want'" }
    set text [tl::read_file $b/reports/comparison.md]
    set lines [split $text \n]
    foreach kit [kits_beside $::narrow_cell] {
        check_pair_corner [section_lines $lines "## $::narrow_cell beside $kit"] $::narrow_cell $kit $corner
    }
    foreach other [spec::corners] {
        if {$other eq $corner} continue
        foreach re [list "^#.*\\m$other\\M" "^- \\S+, $other: "] {
            if {[lsearch -regexp $lines $re] >= 0} { fail "the report has a line of corner $other: [lsearch -regexp -inline $lines $re]" }
        }
    }
    if {[lsearch -exact $lines "#### Leakage ranking at $corner (pW), lowest first"] < 0} { fail "no ranking at $corner" }
}

# The report's method names the delay threshold of the specification it was made with (its liberty
# table's delay_threshold_pct): kc::method_text of the sources in a child interpreter, on the
# specification and on a copy with another value.
proc method_text_of {specfile} {
    set i [interp create]
    try {
        $i eval [list set ::argv0 method_text_of]
        $i eval [list source [file join $::tl::root flow charlib.tcl]]
        $i eval [list source [file join $::tl::root flow kitcompare.tcl]]
        $i eval [list spec::set_file $specfile]
        return [$i eval kc::method_text]
    } finally {
        interp delete $i
    }
}
gate "the report's delays are said to run from the specification's delay_threshold_pct: a specification copy with another value prints that value" {
    set pct [spec::value liberty delay_threshold_pct]
    set other [expr {$pct == 40 ? 45 : 40}]
    set b [tl::scratch delay_threshold]
    set spec [tl::read_file [file join $::tl::root docs spec.md]]
    if {![regsub {\n\| delay_threshold_pct \| [0-9.]+ \|} $spec "\n| delay_threshold_pct | $other |" spec]} { fail "no delay_threshold_pct row in the spec" }
    tl::write_file $b/spec.md $spec
    foreach {file want} [list [file join $::tl::root docs spec.md] $pct $b/spec.md $other] {
        set t [string map {\n " "} [method_text_of $file]]
        if {![regexp {delays from input (\S+) % to output (\S+) % of the supply} $t -> a z] || $a != $want || $z != $want} {
            fail "with delay_threshold_pct $want ([file tail [file dirname $file]]): '$t'"
        }
        if {[regexp -all {\d+ %} $t] != 2} { fail "another percentage in the method: '$t'" }
    }
}

# ---- three-state pairs on made-up figures (tests/cases/kitcompare_tristate_*.lib) ----

# The made-up figures, as tests/cases/kitcompare_tristate_libs.tcl writes them (its header gives the
# rule): every table entry BASE + offset of the cell + 0.5 s + 2 L (a disable table: no load term), the
# kit's own Liberty that times FACTOR of the table, at the same load outside the cell. Written out here
# again, not read from the files or from flow/kitcompare.tcl.
set ts_base {
    combinational {cell_rise 0.011 rise_transition 0.012 cell_fall 0.013 fall_transition 0.014}
    enable {cell_rise 0.021 rise_transition 0.022 cell_fall 0.023 fall_transition 0.024}
    disable {cell_rise 0.031 cell_fall 0.032}
}
set ts_offset {etchmux_einv_2 0 sg13g2_einvn_2 0.1 sg13g2_ebufn_2 0.2}
set ts_factor {cell_rise 0.8 rise_transition 0.5 cell_fall 0.625 fall_transition 0.4}
set ts_leak {
    etchmux_einv_2 {!A&!TE_B&Z 31.5 A&!TE_B&!Z 12.25 !A&TE_B&!Z 47.75 !A&TE_B&Z 20.5 A&TE_B&!Z 8.125 A&TE_B&Z 60}
    sg13g2_einvn_2 {!A&!TE_B&Z 201 A&!TE_B&!Z 279 !A&TE_B&!Z 90.5 !A&TE_B&Z 95.5 A&TE_B&!Z 300.25 A&TE_B&Z 110}
    sg13g2_ebufn_2 {!A&!TE_B&!Z 330 A&!TE_B&Z 290 !A&TE_B&!Z 140 !A&TE_B&Z 150 A&TE_B&!Z 185 A&TE_B&Z 195}
}
set ts_kit_leak {
    sg13g2_einvn_2 {!A&!TE_B&Z 160.8 A&!TE_B&!Z 186}
    sg13g2_ebufn_2 {A&TE_B 200 !A&TE_B 100 A&!TE_B 232 !A&!TE_B 300}
}
# Capacitance (pF): pin {rise-mean least greatest fall-mean least greatest}.
set ts_cap {
    etchmux_einv_2 {A {0.0025 0.0021 0.0029 0.0024 0.002 0.0028} TE_B {0.0045 0.004 0.005 0.0046 0.0041 0.0051}}
    sg13g2_einvn_2 {A {0.005 0.003 0.006 0.0048 0.0029 0.0058} TE_B {0.006 0.0055 0.0065 0.0052 0.0047 0.0057}}
    sg13g2_ebufn_2 {A {0.003 0.0027 0.0033 0.0029 0.0026 0.0032} TE_B {0.008 0.0062 0.0094 0.0076 0.0058 0.009}}
}
set ts_kit_cap {
    sg13g2_einvn_2 {A {0.004 0.0024 0.0066 0.003 0.0023 0.0063} TE_B {0.0055 0.0052 0.0057 0.004 0.0031 0.0061}}
    sg13g2_ebufn_2 {A {0.0024 0.0023 0.0028 0.0025 0.0023 0.0028} TE_B {0.0064 0.005 0.0078 0.0061 0.0047 0.0074}}
}
# The tables each kit cell's own Liberty gives, per group kind (einvn_2 as the kit's: no Z->0 enable, no
# 1->Z disable).
set ts_kit_tables {
    sg13g2_einvn_2 {combinational {cell_rise rise_transition cell_fall fall_transition} enable {cell_rise rise_transition} disable {cell_rise rise_transition}}
    sg13g2_ebufn_2 {combinational {cell_rise rise_transition cell_fall fall_transition} enable {cell_rise rise_transition cell_fall fall_transition} disable {cell_rise rise_transition cell_fall fall_transition}}
}
proc ts_sim {cell kind table s L} {
    set v [expr {[dict get $::ts_base $kind $table] + [dict get $::ts_offset $cell] + 0.5 * $s}]
    return [expr {$kind eq "disable" ? $v : $v + 2 * $L}]
}
proc ts_kit {cell kind table s L} { expr {[ts_sim $cell $kind $table $s $L] * [dict get $::ts_factor $table]} }

# Runs kc::pair_corner of the sources under ROOT in a child interpreter: etchmux_einv_2 beside KIT at the
# first corner, the figures read (kc::liberty_figures) from the project-form file SIM and the kit-form
# file KITLIB (defaults: the two case files). Returns the text.
proc ts_pair {root kit {sim ""} {kitlib ""}} {
    if {$sim eq ""} { set sim [file join $::tl::root tests cases kitcompare_tristate_sim.lib] }
    if {$kitlib eq ""} { set kitlib [file join $::tl::root tests cases kitcompare_tristate_kit.lib] }
    set i [interp create]
    try {
        $i eval [list set ::argv0 ts_pair]
        $i eval [list source [file join $root flow charlib.tcl]]
        $i eval [list source [file join $root flow kitcompare.tcl]]
        $i eval [list spec::set_file [file join $root docs spec.md]]
        $i eval {
            proc cell_group {path cell} {
                set lib [lindex [liberty::groups [liberty::read $path] library] 0]
                set cg [lindex [liberty::groups [liberty::children $lib] cell $cell] 0]
                if {$cg eq ""} { error "$path has no cell $cell" }
                return $cg
            }
        }
        set corner [lindex [spec::corners] 0]
        return [$i eval [list apply {{kit sim kitlib corner} {
            set fp [kc::liberty_figures [cell_group $sim etchmux_einv_2] {A TE_B} Z]
            set fk [kc::liberty_figures [cell_group $sim $kit] {A TE_B} Z]
            set klf [kc::liberty_figures [cell_group $kitlib $kit] {A TE_B} Z]
            kc::pair_corner etchmux_einv_2 $kit $corner $fp $fk $klf [spec::value liberty index_1_slew_ns] [spec::value liberty index_2_load_pf_x2]
        }} $kit $sim $kitlib $corner]]
    } finally {
        interp delete $i
    }
}

# The kit Liberty's figure of kit state KW in {when value ...} LEAK, as this file reads it: the `when`
# that is KW, else the one that is KW without the output's term; "" when neither.
proc ts_kit_figure {leak kw} {
    if {[dict exists $leak $kw]} { return [dict get $leak $kw] }
    set inputs [regsub {&!?Z$} $kw ""]
    if {[dict exists $leak $inputs]} { return [dict get $leak $inputs] }
    return ""
}
proc f2 {x} { format %.2f $x }
# FMT of X, or "left out" when X is ""; a ratio A/B (%.3f), or "-". (Not an expr's choice, which would
# give "160.80" back as 160.8.)
proc or_left {fmt x} { if {$x eq ""} { return "left out" }; format $fmt $x }
proc or_dash {a b} { if {$a eq "" || $b eq ""} { return "-" }; format %.3f [expr {double($a) / $b}] }
proc f3 {x} { format %.3f $x }
proc f4 {x} { format %.4f $x }
proc ts_capcell {c} { lassign $c m lo hi; format "%.3f (%.3f..%.3f)" [expr {$m * 1e3}] [expr {$lo * 1e3}] [expr {$hi * 1e3}] }

# Checks TEXT (kc::pair_corner of etchmux_einv_2 beside KIT) against the made-up figures: first the
# checks every pair section gets (check_pair_corner), then each figure: the six leakage rows and their
# least, mean and greatest in both columns and the ratios; the capacitances; the A -> Z delays; the four
# three-state edges, each in its own row. LEAK and KITLEAK: the figures of the files read ({when value}),
# TABLES the kit's tables per group kind (a table not there: its rows "left out").
proc check_ts_pair {text kit {leak ""} {kitleak ""} {tables ""}} {
    if {$leak eq ""} { set leak $::ts_leak }
    if {$kitleak eq ""} { set kitleak [dict get $::ts_kit_leak $kit] }
    if {$tables eq ""} { set tables [dict get $::ts_kit_tables $kit] }
    set corner [lindex [spec::corners] 0]
    set lines [split $text \n]
    check_pair_corner $lines etchmux_einv_2 $kit $corner
    set i1 [spec::value liberty index_1_slew_ns]; set i2 [spec::value liberty index_2_load_pf_x2]
    # Leakage: each state's row; the summary over every row (the kit's Liberty: over the rows that carry
    # one of its figures, the ratio over the same rows).
    set rows [rows_under $lines "### Leakage per input state, $corner *"]
    set pv {}; set kv {}; set lv {}; set gv {}
    foreach r [lrange $rows 0 end-3] {pw kw} [own_pair_states etchmux_einv_2 $kit] {
        set a [dict get $leak etchmux_einv_2 $pw]; set b [dict get $leak $kit $kw]
        set c [ts_kit_figure $kitleak $kw]
        lappend pv $a; lappend kv $b
        if {$c ne ""} { lappend lv $c; lappend gv $b }
        set want [list [f2 $a] [f2 $b] [or_left %.2f $c] [or_dash $b $c]]
        if {[lrange $r 1 4] ne $want} { error "$corner leakage $pw: the report prints '[lrange $r 1 4]', the figures give '$want'" }
    }
    foreach r [lrange $rows end-2 end] k {min mean max} {
        set pick [dict get {min tcl::mathfunc::min mean own_mean max tcl::mathfunc::max} $k]
        set want [list [f2 [$pick {*}[expr {$k eq "mean" ? [list $pv] : $pv}]]] [f2 [$pick {*}[expr {$k eq "mean" ? [list $kv] : $kv}]]]]
        if {[llength $lv]} {
            set l [$pick {*}[expr {$k eq "mean" ? [list $lv] : $lv}]]; set g [$pick {*}[expr {$k eq "mean" ? [list $gv] : $gv}]]
            lappend want [f2 $l] [f3 [expr {double($g) / $l}]]
        } else {
            lappend want "left out" -
        }
        if {[lrange $r 1 4] ne $want} { error "$corner leakage $k: the report prints '[lrange $r 1 4]', the figures give '$want'" }
    }
    # Capacitance, fF.
    foreach r [rows_under $lines "### Input capacitance, $corner *"] {
        lassign $r pin e
        set o [expr {$e eq "rise" ? 0 : 3}]
        set want {}
        foreach src [list [dict get $::ts_cap etchmux_einv_2] [dict get $::ts_cap $kit] [dict get $::ts_kit_cap $kit]] {
            lappend want [ts_capcell [lrange [dict get $src $pin] $o [expr {$o + 2}]]]
        }
        lappend want [f3 [expr {[lindex [dict get $::ts_cap $kit $pin] $o] / [lindex [dict get $::ts_kit_cap $kit $pin] $o]}]]
        if {[lrange $r 2 5] ne $want} { error "$corner capacitance $pin $e: the report prints '[lrange $r 2 5]', the figures give '$want'" }
    }
    # A -> Z at the three table points.
    set drows [rows_under $lines "### Delays, $corner *"]
    if {[llength $drows] != 3} { error "$corner delays: [llength $drows] rows, want 3" }
    foreach r $drows pt {{0 0} {3 3} {6 6}} {
        lassign $pt i j
        set s [lindex $i1 $i]; set L [lindex $i2 $j]
        set want [list "$s, $L"]
        foreach t {cell_rise cell_fall} {
            lappend want [f4 [ts_sim etchmux_einv_2 combinational $t $s $L]] [f4 [ts_sim $kit combinational $t $s $L]] [f4 [ts_kit $kit combinational $t $s $L]]
        }
        lappend want [f3 [expr {1.0 / [dict get $::ts_factor cell_rise]}]] [f3 [expr {1.0 / [dict get $::ts_factor cell_fall]}]]
        if {[lrange $r 1 end] ne $want} { error "$corner A -> Z at $s, $L: the report prints '[lrange $r 1 end]', the figures give '$want'" }
    }
    # The four edges: enable Z->1 is the enable group's cell_rise, Z->0 its cell_fall; disable 0->Z the
    # disable group's cell_rise, 1->Z its cell_fall.
    set erows [rows_under $lines "### Enable and disable delays, $corner *"]
    set k 0
    foreach {edge kind table} {"enable Z->1" enable cell_rise "enable Z->0" enable cell_fall "disable 0->Z" disable cell_rise "disable 1->Z" disable cell_fall} {
        foreach pt {{0 0} {3 3} {6 6}} {
            lassign $pt i j
            set s [lindex $i1 $i]; set L [lindex $i2 $j]
            set r [lindex $erows $k]; incr k
            set given [expr {$table in [dict get $tables $kind]}]
            set kv [expr {$given ? [ts_kit $kit $kind $table $s $L] : ""}]
            set want [list $edge "three_state_$kind $table" "$s, $L" [f4 [ts_sim etchmux_einv_2 $kind $table $s $L]] [f4 [ts_sim $kit $kind $table $s $L]] \
                [or_left %.4f $kv] [or_dash [expr {$given ? 1.0 : ""}] [expr {$given ? [dict get $::ts_factor $table] : ""}]]]
            if {$r ne $want} { error "$corner $edge at $s, $L: the report prints '$r', the figures give '$want'" }
        }
    }
    if {$k != [llength $erows]} { error "$corner: [llength $erows] enable and disable rows, want $k" }
}
# The line of TEXT saying what the kit's Liberty leaves out.
proc ts_said {text} {
    set lines [split $text \n]
    return [lindex $lines [expr {[lsearch -glob $lines "### What the kit's Liberty leaves out, *"] + 2}]]
}

gate "three-state pair on made-up figures, etchmux_einv_2 beside sg13g2_einvn_2: six leakage rows (four left out by the kit's Liberty, and said so), ratios, capacitances, A -> Z and the four edges in their rows" {
    set t [ts_pair $::tl::root sg13g2_einvn_2]
    check_ts_pair $t sg13g2_einvn_2
    set said [ts_said $t]
    foreach w {!A&TE_B&!Z !A&TE_B&Z A&TE_B&!Z A&TE_B&Z} { if {[string first $w $said] < 0} { fail "the kit's Liberty is not said to leave out $w: $said" } }
    foreach e {"enable Z->0" "disable 1->Z"} { if {[string first "the $e edge" $said] < 0} { fail "the kit's Liberty is not said to leave out the $e edge: $said" } }
    foreach e {"enable Z->1" "disable 0->Z"} { if {[string first $e $said] >= 0} { fail "the kit's Liberty is said to leave out $e, which it gives: $said" } }
}
gate "three-state pair on made-up figures, etchmux_einv_2 beside sg13g2_ebufn_2 (Z = A): each row names the buffer's own state, its Liberty's states without Z stand beside both bus values, and nothing is said to be left out" {
    set t [ts_pair $::tl::root sg13g2_ebufn_2]
    check_ts_pair $t sg13g2_ebufn_2
    set said [ts_said $t]
    if {![string match "*gives a figure for every leakage state and every timing table the specification names for sg13g2_ebufn_2.*" $said]} { fail "not said to give everything: $said" }
    if {![regexp {disabled states !A&TE_B, A&TE_B without the output[^\n]*!A&TE_B beside !A&TE_B&!Z and !A&TE_B&Z; A&TE_B beside A&TE_B&!Z and A&TE_B&Z} $t]} { fail "the disabled states without Z are not said: $t" }
    set rows [rows_under [split $t \n] "### Leakage per input state, *"]
    if {[lindex $rows 0 0] ne "!A&!TE_B&Z (sg13g2_ebufn_2: !A&!TE_B&!Z; kit Liberty: !A&!TE_B)"} { fail "first row '[lindex $rows 0 0]'" }
}
# Both orders: the leakage groups of every cell of both files reversed give the same rows, least and
# greatest (unequal figures, the least and greatest states in the middle of the list).
proc ts_reversed_leakage {path out} {
    set t [tl::read_file $path]
    set new ""
    set from 0
    while {[regexp -indices -start $from {\n(  cell \([^)]*\) \{\n(?:    area[^\n]*\n)?    cell_leakage_power[^\n]*\n)((?:    leakage_power \(\) \{\n[^\}]*\}\n)+)} $t -> head groups]} {
        set g [string range $t {*}$groups]
        set parts [regexp -all -inline {    leakage_power \(\) \{\n[^\}]*\}\n} $g]
        append new [string range $t $from [expr {[lindex $groups 0] - 1}]] [join [lreverse $parts] ""]
        set from [expr {[lindex $groups 1] + 1}]
    }
    append new [string range $t $from end]
    if {$new eq $t} { error "$path: no leakage groups reversed" }
    tl::write_file $out $new
    return $out
}
foreach kit {sg13g2_einvn_2 sg13g2_ebufn_2} {
    gate "three-state pair on made-up figures, beside $kit, every cell's leakage states in reverse order: the same rows, least and greatest" [list apply {{kit} {
        set d [tl::scratch ts_reversed_$kit]
        set sim [ts_reversed_leakage [file join $::tl::root tests cases kitcompare_tristate_sim.lib] $d/sim.lib]
        set kl [ts_reversed_leakage [file join $::tl::root tests cases kitcompare_tristate_kit.lib] $d/kit.lib]
        set t [ts_pair $::tl::root $kit $sim $kl]
        check_ts_pair $t $kit
        if {$t ne [ts_pair $::tl::root $kit]} { fail "the report differs from the one on the listed order" }
    }} $kit]
}

# A copy of the case file NAME in scratch folder D with SCRIPT applied to its text $t; returns the path.
proc ts_case_copy {d name script} {
    set t [tl::read_file [file join $::tl::root tests cases $name]]
    set t2 [apply [list t $script] $t]
    if {$t2 eq $t} { error "the edit of $name changed nothing" }
    tl::write_file $d/$name $t2
    return $d/$name
}
# Text T with the first block whose head matches HEAD and whose body matches RE removed (its lines):
# within the group of cell CELL, or anywhere in T when CELL is "".
proc ts_drop {t cell head re} {
    set o 0; set c end
    if {$cell ne ""} { lassign [tl::brace_block $t "\\mcell \\($cell\\) \\\{"] s o c }
    lassign [span_of [string range $t 0 $c] $head $re $o] a b
    return [string replace $t $a $b]
}
# A kit Liberty copy with a state or a table removed: reported as left out, in its row and in the line.
fault "kit Liberty copy without sg13g2_einvn_2's state A&!TE_B&!Z: its row is left out and the line names it" {
    set d [tl::scratch ts_kit_no_state]
    set kl [ts_case_copy $d kitcompare_tristate_kit.lib { ts_drop $t sg13g2_einvn_2 {\mleakage_power \(\) \{} {when : "A&!TE_B&!Z";} }]
    set t [ts_pair $::tl::root sg13g2_einvn_2 "" $kl]
    check_ts_pair $t sg13g2_einvn_2 "" {!A&!TE_B&Z 160.8}
    if {[string first "A&!TE_B&!Z, " [ts_said $t]] < 0} { fail "the line does not name A&!TE_B&!Z: [ts_said $t]" }
}
fault "kit Liberty copy without sg13g2_einvn_2's three_state_enable cell_rise: the enable Z->1 edge is left out, in its rows and in the line" {
    set d [tl::scratch ts_kit_no_enable_rise]
    set kl [ts_case_copy $d kitcompare_tristate_kit.lib {
        lassign [tl::brace_block $t {\mcell \(sg13g2_einvn_2\) \{}] s o c
        lassign [span_of [string range $t 0 $c] {\mtiming \(\) \{} {three_state_enable_rise} $o] a b
        set g [string range $t $a $b]
        string replace $t $a $b [ts_drop $g "" {\mcell_rise \(} {index_1} ]
    }]
    set t [ts_pair $::tl::root sg13g2_einvn_2 "" $kl]
    check_ts_pair $t sg13g2_einvn_2 "" "" {combinational {cell_rise rise_transition cell_fall fall_transition} enable {rise_transition} disable {cell_rise rise_transition}}
    if {![string match "*the enable Z->1 and enable Z->0 edges*" [ts_said $t]]} { fail "the line does not name the enable Z->1 edge: [ts_said $t]" }
}
fault "kit Liberty copy without sg13g2_ebufn_2's three_state_disable cell_fall: the disable 1->Z edge is left out, in its rows and in the line" {
    set d [tl::scratch ts_kit_no_disable_fall]
    set kl [ts_case_copy $d kitcompare_tristate_kit.lib {
        lassign [tl::brace_block $t {\mcell \(sg13g2_ebufn_2\) \{}] s o c
        lassign [span_of [string range $t 0 $c] {\mtiming \(\) \{} {three_state_disable;} $o] a b
        set g [string range $t $a $b]
        string replace $t $a $b [ts_drop $g "" {\mcell_fall \(} {index_1}]
    }]
    set t [ts_pair $::tl::root sg13g2_ebufn_2 "" $kl]
    check_ts_pair $t sg13g2_ebufn_2 "" "" {combinational {cell_rise rise_transition cell_fall fall_transition} enable {cell_rise rise_transition cell_fall fall_transition} disable {cell_rise rise_transition fall_transition}}
    if {![string match "*leaves out the disable 1->Z edge: the cell_fall table of TE_B -> Z three_state_disable positive_unate.*" [ts_said $t]]} { fail "the line does not name the disable 1->Z edge alone: [ts_said $t]" }
}
# The check itself: a simulated Liberty copy whose enable cell_rise and cell_fall change places (a swapped
# edge) is caught, naming the edge.
fault "three-state pair: a simulated Liberty copy with etchmux_einv_2's enable Z->1 and Z->0 tables swapped is caught in the enable Z->1 row" {
    set d [tl::scratch ts_sim_edge_swap]
    set sim [ts_case_copy $d kitcompare_tristate_sim.lib {
        lassign [tl::brace_block $t {\mcell \(etchmux_einv_2\) \{}] s o c
        lassign [span_of [string range $t 0 $c] {\mtiming \(\) \{} {three_state_enable;} $o] a b
        string replace $t $a $b [string map {"cell_rise (" "cell_fall (" "cell_fall (" "cell_rise ("} [string range $t $a $b]]
    }]
    if {![catch {check_ts_pair [ts_pair $::tl::root sg13g2_einvn_2 $sim] sg13g2_einvn_2} msg]} { fail "the check passed on the swapped edges" }
    if {![string match "*enable Z->1 at *: the report prints*" $msg]} { fail "not caught in the enable Z->1 row: $msg" }
}
# Planted patches in flow/kitcompare.tcl: the enable edges' tables swapped; the pair's least and greatest
# change places; the kit's tables read without the output pin's own capacitance.
foreach {patch kit pattern} {
    kitcompare-edge-swap.patch sg13g2_ebufn_2 {*enable Z->1 at *: the report prints*}
    kitcompare-pair-minmax.patch sg13g2_einvn_2 {*leakage column 1: '\*\*min\*\**}
    kitcompare-kit-load.patch sg13g2_einvn_2 {*A -> Z at *: the report prints*}
} {
    fault "three-state pair: planted patch $patch fails the checks on made-up figures" [list apply {{patch kit pattern} {
        set d [tl::source_copy [file rootname $patch]]
        tl::apply_patch $patch $d
        if {![catch {check_ts_pair [ts_pair $d $kit] $kit} msg]} { fail "the checks passed on the patched copy" }
        if {![string match $pattern $msg]} { fail "the checks failed, but not on the planted bug: $msg" }
    }} $patch $kit $pattern]
}

# ---- study.ranking: the groups of one function ----

# kc::rank_groups of the sources under ROOT on the specification FILE (every cell of its pins table and
# every built kit cell beside one) -> {key cells ...}.
proc rank_groups_of {root file} {
    set i [interp create]
    try {
        $i eval [list set ::argv0 rank_groups_of]
        $i eval [list source [file join $root flow charlib.tcl]]
        $i eval [list source [file join $root flow kitcompare.tcl]]
        $i eval [list spec::set_file $file]
        return [$i eval {kc::rank_groups [spec::cells] [kc::kit_rows]}]
    } finally {
        interp delete $i
    }
}
gate "study.ranking: the ranking's groups are the specification's functions: the muxes with sg13g2_mux2_1, the tri-state inverters with sg13g2_einvn_2, sg13g2_ebufn_2 alone" {
    set got [lmap {k cells} [rank_groups_of $::tl::root [file join $::tl::root docs spec.md]] {set cells}]
    set want [lmap {k cells} [own_rank_groups] {set cells}]
    if {$got ne $want} { fail "groups $got, the specification gives $want" }
    foreach {cells} {
        {etchmux_einv_1 etchmux_einv_2 sg13g2_einvn_2}
        {sg13g2_ebufn_2}
    } {
        if {$cells ni $got} { fail "no group of exactly $cells: $got" }
    }
}
gate "study.ranking: a specification copy giving sg13g2_ebufn_2 the function `same` ranks it with the tri-state inverters" {
    set b [tl::scratch rank_groups_same]
    set spec [kit_cells_spec $b/spec.md { set i [kit_row_index $rows sg13g2_ebufn_2]; lset rows $i [regsub {\| Z = A \|} [lindex $rows $i] {| same |}]; set rows }]
    set got [lmap {k cells} [rank_groups_of $::tl::root $spec] {set cells}]
    if {{etchmux_einv_1 etchmux_einv_2 sg13g2_einvn_2 sg13g2_ebufn_2} ni $got && {etchmux_einv_1 etchmux_einv_2 sg13g2_ebufn_2 sg13g2_einvn_2} ni $got} { fail "groups $got" }
}

# ---- citations ----

gate "the comparison report cites Magic's extraction defect by its tracker and title, no issue by a bare number" {
    set t [tl::read_file $::report]
    if {[regexp -nocase {issue\s*#?\d+|#\d+} $t m]} { fail "the report cites '$m'" }
    if {![string match "*RTimothyEdwards/magic*\"extresist converts coupling capacitance to substrate capacitance and*can double-count preserved coupling caps\"*" $t]} {
        fail "the report does not cite the tracker entry by its title"
    }
}

# ---- planted patch: a corner's re-simulation skipped ----

# On the kit cells beside one project cell (-cell), at every corner: the count is kit cells x corners.
fault "kitcompare: planted patch kitcompare-skip-corner.patch (the last corner skipped) fails on its count of re-simulation runs" {
    set d [tl::source_copy kitcompare_skip_corner]
    tl::apply_patch kitcompare-skip-corner.patch $d
    set b [kit_build skip_corner_build]
    set nk [llength [kits_beside $::narrow_cell]]; set nc [llength [spec::corners]]
    if {$nc < 2} { fail "the specification names $nc corner(s): skipping the last leaves no run to count" }
    lassign [tl::run [info nameofexecutable] $d/flow/kitcompare.tcl -build $b -jobs 2 -cell $::narrow_cell] code out
    if {$code != 1} { fail "exit code $code, want 1:\n[string range $out end-1500 end]" }
    set want "independent re-simulation: [expr {$nk * ($nc - 1)}] runs, the specification names $nk kit cell\\(s\\) x $nc corner\\(s\\)"
    if {![regexp -- $want $out]} { fail "the failure does not name the count ('$want'):\n[string range $out end-1500 end]" }
}
