# Views gate (gate views): the committed views in lib/ against the regenerated ones in build/, each
# Liberty against the set of entries the specification names, and against an independent re-simulation.
#   1. LEF: lib/etchmux_stdcell.lef equals the regenerated build/cells/C/C.lef merged in the spec's pins
#      order (written to build/lib/etchmux_stdcell.lef): exact text, line by line, where only trailing
#      whitespace at the end of a line and blank lines at the end of the file are ignored.
#   2. Liberty, each corner: both the committed lib/etchmux_stdcell_<corner>.lib and the regenerated
#      build/lib one hold exactly the entries flow/resim.tcl works out from the specification (pins table:
#      ports, function and three_state; the corner; the liberty table's thresholds and indices): every
#      leakage state, cell_leakage_power, each input's capacitance figures, the function (and a
#      three-state cell's three_state) and every timing group with its sense, timing_type and tables;
#      each once, nothing else (so an entry missing from both files fails too).
#      A problem names the file judged, committed or regenerated. The number of entries judged must be
#      corners x 2 files (committed, regenerated) x (the library's thresholds + cells x the entries named
#      per cell).
#      Then every number of every group of the committed file lies within liberty_regen_rel of the
#      regenerated file's (times, in timing groups and transition attributes, also within
#      liberty_regen_abs_ns); other values are equal text. Groups are matched by name, arguments and
#      their related_pin / timing_sense / timing_type / when; a group, attribute or number present in
#      one file and not the other fails.
#   3. Verilog: lib/etchmux_stdcell.v equals the file flow/verilog.tcl writes from the committed typ
#      Liberty (exact text as in 1), and each specify delay equals the committed Liberty's cell_rise /
#      cell_fall at the table point its header names, one specify path per timing group; a three-state
#      input's one path of six delays (01, 10, 0z, z1, 1z, z0) stands for its three_state_enable group
#      (z1 and 01 its cell_rise, z0 and 10 its cell_fall) and its three_state_disable group (0z its
#      cell_rise, 1z its cell_fall); a path of two delays is never a three-state group's.
#   4. flow/resim.tcl on the committed Liberty files, every corner: exit 0 and "RESIM: pass" (its progress
#      lines are printed as it runs).
# An empty pins or corners table fails the gate. Result: build/results/views.pass|fail and reports in
# build/reports/views/; when an option narrows the check (-cell, -netlist, -committed, -spec), both under
# the scratch folder the run was handed (-scratch DIR, or a -build other than the repository's).
#   tclsh flow/views.tcl ?-cell C? ?-committed DIR? ?-build DIR? ?-scratch DIR? ?-netlist PATH? ?-spec FILE? ?-update?
#     -cell       judge the entries and the re-simulation of these cells only (the files are compared whole)
#     -committed  the folder of the committed views (default lib/)
#     -netlist    passed to flow/resim.tcl (a netlist other than the extracted one; development only)
#     -spec       another specification file (passed to flow/resim.tcl too)
#     -update     copy the regenerated views (build/lib) into lib/ and stop (make update-views)
source [file join [file dirname [info script]] gate.tcl]
source [file join [file dirname [info script]] verilog.tcl]
source [file join [file dirname [info script]] resim.tcl]

namespace eval views {
    variable problems {}
    variable reports ""
}

proc views::problem {text} { variable problems; lappend problems $text }

proc views::lines_of {text} {
    set out [lmap l [split $text \n] {string trimright $l}]
    while {[llength $out] && [lindex $out end] eq ""} { set out [lrange $out 0 end-1] }
    return $out
}

# Equal text but for trailing whitespace; returns "" or the first difference.
proc views::text_diff {a b what} {
    set la [lines_of $a]; set lb [lines_of $b]
    set n [expr {max([llength $la], [llength $lb])}]
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $la $i] ne [lindex $lb $i]} {
            return "$what: line [expr {$i + 1}] differs: committed '[lindex $la $i]', regenerated '[lindex $lb $i]'"
        }
    }
    return ""
}

# ---- LEF ----

# The cells' LEF files merged: one header (each file's lines before its MACRO, which must agree), the
# macros in spec order, END LIBRARY.
proc views::merge_lef {build cells} {
    set header ""; set body ""
    foreach cell $cells {
        set path [file join $build cells $cell $cell.lef]
        set t [char::read_text $path]
        set m [string first "MACRO $cell\n" $t]
        set e [string first "END $cell\n" $t]
        if {$m < 0 || $e < 0} { error "$path has no MACRO $cell ... END $cell" }
        set h [string range $t 0 [expr {$m - 1}]]
        if {$header ne "" && $h ne $header} { error "$path: its header differs from the first cell's" }
        set header $h
        set rest [string trim [string range $t [expr {$e + [string length "END $cell\n"]}] end]]
        if {$rest ne "END LIBRARY"} { error "$path: after END $cell it has '[string range $rest 0 60]', not END LIBRARY alone" }
        append body [string range $t $m [expr {$e + [string length "END $cell"]}]] \n
    }
    return "$header${body}END LIBRARY\n"
}

# ---- Liberty, structurally ----

proc views::node_key {n} {
    lassign $n type name a3 a4
    switch $type {
        simple  { return "$name" }
        complex { return "$name ()" }
        group {
            set k "$name ([join $a3 ,])"
            foreach attr {related_pin timing_sense timing_type when} {
                set v [liberty::attr $n $attr ""]
                if {$v ne ""} { append k " $attr=[string map {{ } {}} $v]" }
            }
            return $k
        }
    }
}

# {key node ...} with repeated keys numbered (#2, #3 ...).
proc views::keyed {nodes} {
    set out {}; set seen {}
    foreach n $nodes {
        set k [node_key $n]
        dict incr seen $k
        if {[dict get $seen $k] > 1} { append k " #[dict get $seen $k]" }
        dict set out $k $n
    }
    return $out
}

proc views::is_time {path name} {
    return [expr {[string match "*timing (*" $path] || [string match *transition* $name] || $name eq "index_1"}]
}

proc views::close_enough {committed regen time} {
    if {$committed == $regen} { return 1 }
    set rel [spec::limit liberty_regen_rel]
    if {abs($committed - $regen) <= $rel * abs($regen)} { return 1 }
    if {$time && abs($committed - $regen) <= [spec::limit liberty_regen_abs_ns]} { return 1 }
    return 0
}

# Compares two lists of nodes; counts numbers compared in ::views::numbers; problems are reported.
proc views::compare_nodes {path ca cb} {
    variable numbers
    set ka [keyed $ca]; set kb [keyed $cb]
    dict for {k n} $ka { if {![dict exists $kb $k]} { problem "$path / $k: in the committed Liberty, not in the regenerated one" } }
    dict for {k n} $kb { if {![dict exists $ka $k]} { problem "$path / $k: in the regenerated Liberty, not in the committed one" } }
    dict for {k a} $ka {
        if {![dict exists $kb $k]} continue
        set b [dict get $kb $k]
        set type [lindex $a 0]
        set name [lindex $a 1]
        switch $type {
            simple { compare_values "$path / $name" $name [list [lindex $a 2]] [list [lindex $b 2]] }
            complex { compare_values "$path / $name" $name [lindex $a 2] [lindex $b 2] }
            group { compare_nodes "$path / $k" [lindex $a 3] [lindex $b 3] }
        }
    }
}

# Values: all numbers (lists split at commas) -> within the limits entry by entry; otherwise equal text.
proc views::compare_values {path name va vb} {
    variable numbers
    if {![catch {liberty::numbers $va} na] && ![catch {liberty::numbers $vb} nb] && [llength $na] && [llength $nb]} {
        if {[llength $na] != [llength $nb]} { problem "$path: [llength $na] numbers committed, [llength $nb] regenerated"; return }
        set time [is_time $path $name]
        set i 0
        foreach x $na y $nb {
            incr numbers
            if {![close_enough $x $y $time]} {
                problem [format "%s: entry %d: committed %s, regenerated %s (%+.3g %%)" $path $i $x $y [expr {$y != 0 ? 100.0 * ($x - $y) / $y : 0}]]
            }
            incr i
        }
        return
    }
    if {$va ne $vb} { problem "$path: committed '[join $va ,]', regenerated '[join $vb ,]'" }
}

proc views::compare_liberty {committed regen} {
    variable numbers 0
    set ta [liberty::read $committed]
    set tb [liberty::read $regen]
    compare_nodes [file tail $committed] $ta $tb
    return $numbers
}

# ---- Verilog specify delays against the Liberty ----

# A Verilog specify condition "A0 == 1'b0 && A1 == 1'b1" -> {A0 0 A1 1} (sorted by pin).
proc views::verilog_state {text} {
    set s {}
    foreach {- p v} [regexp -all -inline {(\w+)\s*==\s*1'b([01])} $text] { dict set s $p $v }
    return [lsort -stride 2 -index 0 $s]
}

proc views::check_specify {vtext libtree} {
    if {![regexp {index_1\[(\d+)\], index_2\[(\d+)\]} $vtext -> i j]} { problem "Verilog: the header names no table point (index_1\[i\], index_2\[j\])"; return 0 }
    set lib [lindex [liberty::groups $libtree library] 0]
    set checked 0
    foreach chunk [lrange [split [string map [list endmodule \u0001] $vtext] \u0001] 0 end-1] {
        if {![regexp {\mmodule\s+(\w+)} $chunk -> cell]} { problem "Verilog: a module with no name"; continue }
        set body [string range $chunk [string first "module $cell" $chunk] end]
        set cg [lindex [liberty::groups [liberty::children $lib] cell $cell] 0]
        if {$cg eq ""} { problem "Verilog module $cell: no such cell in the Liberty"; continue }
        set ins [dict get [resim::spec_cell $cell] inputs]
        set groups {}
        foreach pg [liberty::groups [liberty::children $cg] pin] {
            foreach tg [liberty::groups [liberty::children $pg] timing] { lappend groups [list [lindex $pg 2 0] $tg] }
        }
        set used {}
        foreach line [split $body \n] {
            # A three-state path: six delays (01, 10, 0z, z1, 1z, z0; flow/verilog.tcl), for the enable
            # group (z1 its cell_rise, z0 its cell_fall, 01 and 10 the same) and the disable group (0z
            # its cell_rise, 1z its cell_fall) from that input.
            if {[regexp {^\s*\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(([^)]*)\)\s*;} $line -> from to six] && [llength [split $six ,]] == 6} {
                lassign [lmap x [split $six ,] {string trim $x}] d01 d10 d0z dz1 d1z dz0
                set mine {}
                foreach {type kind v} [list three_state_enable cell_rise $dz1 three_state_enable cell_fall $dz0 three_state_enable cell_rise $d01 \
                        three_state_enable cell_fall $d10 three_state_disable cell_rise $d0z three_state_disable cell_fall $d1z] {
                    set hit ""; set k 0
                    foreach g $groups {
                        lassign $g out tg
                        if {$out eq $to && [liberty::attr $tg related_pin] eq $from && [liberty::attr $tg timing_type ""] eq $type} { set hit $tg; break }
                        incr k
                    }
                    if {$hit eq ""} { problem "Verilog $cell: '[string trim $line]' has no $type group from $from"; continue }
                    if {$k ni $mine} { lappend mine $k }
                    set tab [liberty::table [lindex [liberty::groups [liberty::children $hit] $kind] 0]]
                    set lv [lindex [dict get $tab values] $i $j]
                    if {![string is double -strict $v] || $lv eq "" || $v != $lv} {
                        problem "Verilog $cell: '[string trim $line]': the $type group's $kind is $v, the Liberty's \[$i\]\[$j\] is $lv"
                    }
                    incr checked
                }
                foreach k $mine {
                    if {$k in $used} { problem "Verilog $cell: two specify paths for one timing group ('[string trim $line]')" }
                    lappend used $k
                }
                continue
            }
            if {![regexp {^\s*(?:if\s*\((.+)\)\s*|(ifnone)\s+)?\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*([^,\s]+)\s*,\s*([^)\s]+)\s*\)\s*;} $line -> cond none from to rise fall]} continue
            set want [expr {$cond ne "" ? [verilog_state $cond] : ""}]
            set hit ""
            set k 0
            foreach g $groups {
                lassign $g out tg
                # A two-delay path is a combinational group's, never a three-state one's.
                if {$out eq $to && [liberty::attr $tg related_pin] eq $from && [liberty::attr $tg timing_type ""] ni {three_state_enable three_state_disable}} {
                    set w [liberty::attr $tg when ""]
                    # The group's `when` as a state of the other inputs (resim::parse_when; "" when it is none).
                    set ws [expr {$w eq "" ? "" : [lsort -stride 2 -index 0 [resim::parse_when $w [lsearch -all -inline -not -exact $ins $from]]]}]
                    if {($want eq "" && $w eq "") || ($want ne "" && $ws ne "" && $ws eq $want)} { set hit $tg; break }
                }
                incr k
            }
            if {$hit eq ""} { problem "Verilog $cell: '[string trim $line]' matches no timing group"; continue }
            if {$k in $used} { problem "Verilog $cell: two specify paths for one timing group ('[string trim $line]')" }
            lappend used $k
            foreach kind {cell_rise cell_fall} v [list $rise $fall] {
                set t [liberty::table [lindex [liberty::groups [liberty::children $hit] $kind] 0]]
                set lv [lindex [dict get $t values] $i $j]
                if {![string is double -strict $v] || $lv eq "" || $v != $lv} {
                    problem "Verilog $cell: '[string trim $line]': $kind is $v, the Liberty's \[$i\]\[$j\] is $lv"
                }
                incr checked
            }
        }
        if {[llength $used] != [llength $groups]} { problem "Verilog $cell: [llength $used] specify paths for [llength $groups] timing groups" }
    }
    if {!$checked} { problem "Verilog: no specify delay found" }
    return $checked
}

# ---- the entries the specification names ----

# Judges the Liberty PATH at CORNER against the entries flow/resim.tcl works out from the specification
# for CELLS (resim::judge_file); each missing, repeated or extra entry is a problem naming WHICH file it
# is (committed or regenerated) and its name. Returns the number of entries judged.
proc views::entry_check {which path corner cells} {
    set tag "entries, $which [file tail $path]"
    if {[catch {resim::judge_file $path $corner $cells} judged]} { problem "$tag $corner: the entries could not be read: $judged"; return 0 }
    foreach r [dict get $judged rows] { if {[string match "FAIL *" $r]} { problem "$tag: [string range $r 5 end]" } }
    return [dict get $judged judged]
}

# The entries the specification names for CELLS in one Liberty file.
proc views::entries_named {cells} {
    set n [expr {[llength [resim::library_entries]] / 2}]
    foreach cell $cells { incr n [llength [dict get [resim::expected $cell] keys]] }
    return $n
}

# ---- main ----

proc views::main {argv} {
    variable problems
    set o [gate::opts $argv {netlist committed spec}]
    set root [dict get $o root]
    set build [dict get $o build]
    set committed [expr {[dict exists $o committed] ? [file normalize [dict get $o committed]] : [file join $root lib]}]
    set cells [gate::cells $o]      ;# an empty pins table fails the gate
    set all [spec::cells]
    set corners [gate::corners]     ;# so does an empty corners table
    # Reports beside the verdict: build/reports/views, or SCRATCH/reports/views for a narrowed run.
    set reports [gate::reports views]
    set views::reports $reports
    set libnames [lmap c $corners {liberty::library_name $c}]

    set merged [merge_lef $build $all]
    char::write_text [file join $build lib etchmux_stdcell.lef] $merged

    if {[dict exists $o update]} {
        file mkdir $committed
        set files [concat [lmap n $libnames {string cat $n .lib}] etchmux_stdcell.v etchmux_stdcell.lef]
        foreach f $files {
            set src [file join $build lib $f]
            if {![file exists $src]} { error "no regenerated $src: run the char stage (make char) first" }
        }
        foreach f $files { file copy -force [file join $build lib $f] [file join $committed $f] }
        puts "copied [join $files {, }] from [file join $build lib] to $committed"
        return -code break
    }

    set summary {}
    # 1. LEF
    set lef [file join $committed etchmux_stdcell.lef]
    if {![file exists $lef]} { problem "missing committed LEF $lef" } else {
        set d [text_diff [char::read_text $lef] $merged "LEF"]
        if {$d ne ""} { problem $d } else { lappend summary "LEF equal" }
    }
    # 2. Liberty: each file against the entries the specification names, then committed vs regenerated.
    set judged 0
    set named [expr {[llength $corners] * 2 * [entries_named $cells]}]
    foreach c $corners n $libnames {
        set a [file join $committed $n.lib]; set b [file join $build lib $n.lib]
        if {![file exists $a]} { problem "missing committed Liberty $a"; continue }
        if {![file exists $b]} { problem "missing regenerated Liberty $b (run the char stage)"; continue }
        set before [llength $problems]
        incr judged [entry_check committed $a $c $cells]
        incr judged [entry_check regenerated $b $c $cells]
        if {[catch {compare_liberty $a $b} k]} { problem "Liberty $n: $k"; continue }
        if {[llength $problems] == $before} { lappend summary "$n.lib: the entries the specification names, each once, and $k numbers within limits" }
    }
    if {$judged != $named} { problem "Liberty entries: judged $judged, the specification names $named ([llength $cells] cell(s) x [llength $corners] corner(s) x 2 files)" }
    # 3. Verilog
    set v [file join $committed etchmux_stdcell.v]
    set typ [file join $committed [lindex $libnames 0].lib]
    if {![file exists $v]} { problem "missing committed Verilog $v" } elseif {![file exists $typ]} { problem "Verilog not judged: no committed [file tail $typ]" } else {
        if {[catch {
            set tree [liberty::read $typ]
            set vt [char::read_text $v]
            set d [text_diff $vt [verilog::text $tree [file tail $typ]] "Verilog (against the text written from [file tail $typ])"]
            if {$d ne ""} { problem $d }
            set k [check_specify $vt $tree]
            lappend summary "Verilog: $k specify delays equal the Liberty's"
        } msg]} { problem "Verilog: $msg" }
    }
    # 4. Independent re-simulation of the committed Liberty: the whole library at each corner, or each
    # cell named by -cell.
    set runs {}
    if {[dict exists $o netlist]} {
        if {[llength $cells] != 1} { error "-netlist needs exactly one cell (-cell C)" }
        set runs [list [list -cell [lindex $cells 0] -netlist [file normalize [dict get $o netlist]]]]
    } elseif {[dict get $o cell] ne ""} {
        set runs [lmap c $cells {list -cell $c}]
    } else { set runs [list {}] }
    foreach c $corners n $libnames {
        foreach r $runs {
            set rep [file join $reports resim_$c[expr {[llength $r] ? "_[lindex $r 1]" : ""}].txt]
            set run [resim::run $o {*}$r -corner $c -lib [file join $committed $n.lib] -report $rep]
            set last [dict get $run last]
            if {![dict get $run pass]} {
                problem "re-simulation at $c: $last [join [lrange [dict get $run fails] 0 3] { | }]"
            } else { lappend summary "resim $c: [string range $last 7 end]" }
        }
    }
    char::write_text [file join $reports problems.txt] "[join $problems \n]\n"
    return $summary
}

if {[file normalize $::argv0] eq [file normalize [info script]]} {
    set code [catch {views::main $::argv} summary]
    if {$code == 3} { exit 0 }
    if {$code} { gate::fail views $summary }
    if {[llength $views::problems]} {
        puts [join $views::problems \n]
        gate::fail views "[llength $views::problems] problem(s): [join [lrange $views::problems 0 2] { | }] (all in [file join $views::reports problems.txt])"
    }
    gate::pass views [join $summary {; }]
}
