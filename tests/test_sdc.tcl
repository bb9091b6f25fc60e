# The block's constraints, limits and corner/RC pairs as the flow really used them, against the
# specification (tables sdc, limits, corners), read directly with spec::value and spec::limit, never
# through flow/sdc.tcl. Read back from the files the main build wrote:
#   build/reports/block/sta_loaded.sdc    the constraints as OpenSTA held them after reading (write_sdc)
#   <ORFS results>/6_final.sdc            the constraints as ORFS held them at the end of the flow
#   <ORFS logs>                           the SDC ORFS's synthesis step copied, the clock period its timing used, the RC setup
#                                         and extraction rules
#   build/reports/block/sta.log           the commands flow/sta.tcl ran (Liberty and SPEF per corner)
#   build/reports/block/timing.md         the limits flow/sta.tcl judged by
#   build/block/<design>.sdc              the SDC flow/sdc.tcl wrote (ORFS and OpenSTA read it)
# Each comparison is also run on a copy with one value changed, and must fail there with its reason.
source [file join $::tl::root flow sta.tcl]

namespace eval st {
    variable build $::tl::build
    # A counter of the cases made in loops (their scratch folders).
    variable case 0
    # write_sdc prints 4 decimals.
    variable tol 0.00005
    # The keys of the specification's sdc table that name things; the others are numbers.
    variable names {clock_name clock_port}
}

# A value of the specification's sdc table, read directly (a number for every key but the names).
proc st::spec {key} {
    variable names
    set v [spec::value sdc $key]
    if {$key ni $names && ![string is double -strict $v]} { error "the specification's sdc $key is not a number: '$v'" }
    return $v
}

# Every value of the specification's sdc table, each read with st::spec: dict key -> value.
proc st::spec_values {} {
    set v {}
    foreach k {clock_name clock_port clock_period input_delay output_delay input_transition output_load derate_early derate_late} {
        dict set v $k [st::spec $k]
    }
    return $v
}

# What the main build's block run read (flow/block.tcl writes build/block/inputs.txt).
proc st::inputs {} {
    variable build
    return [string trim [tl::read_file [file join [block::work $build] inputs.txt]]]
}

proc st::same {what got want} {
    variable tol
    if {![string is double -strict $got]} { error "$what: '$got' is not a number" }
    if {abs($got - $want) > $tol} { error "$what: the flow has $got, the specification $want" }
}

# Port names of the routed netlist: dict inputs/outputs -> list of bit names.
proc st::ports {} {
    variable build
    set text [tl::read_file [file join [block::results_dir $build] 6_final.v]]
    set p {inputs {} outputs {}}
    foreach {- dir msb lsb name} [regexp -all -inline -line {^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;} $text] {
        set key [expr {$dir eq "input" ? "inputs" : "outputs"}]
        if {$msb eq ""} { dict lappend p $key $name; continue }
        for {set i [expr {min($msb,$lsb)}]} {$i <= max($msb,$lsb)} {incr i} { dict lappend p $key "$name\[$i\]" }
    }
    if {![llength [dict get $p inputs]] || ![llength [dict get $p outputs]]} { error "no ports found in 6_final.v" }
    return $p
}

# An SDC as OpenSTA writes it (write_sdc: one command per port): checks every value against the
# specification and that every port carries its constraint.
proc st::check_written_sdc {file} {
    set v [st::spec_values]
    set text [tl::read_file $file]
    set ports [ports]
    set clocks [regexp -all -inline -line {^create_clock -name (\S+) -period (\S+) \[get_ports \{(\S+)\}\]$} $text]
    if {[llength $clocks] != 4} { error "$file: expected one create_clock, found [expr {[llength $clocks] / 4}]" }
    lassign $clocks - name period port
    if {$name ne [dict get $v clock_name]} { error "$file: clock $name, specification [dict get $v clock_name]" }
    if {$port ne [dict get $v clock_port]} { error "$file: clock port $port, specification [dict get $v clock_port]" }
    same "$file clock_period" $period [dict get $v clock_period]
    foreach {cmd key want_ports} [list \
            set_input_delay input_delay [lsearch -all -inline -not -exact [dict get $ports inputs] [dict get $v clock_port]] \
            set_output_delay output_delay [dict get $ports outputs]] {
        set seen {}
        foreach {- val clk p} [regexp -all -inline -line "^$cmd (\\S+) -clock \\\[get_clocks \\{(\\S+)\\}\\\] -add_delay \\\[get_ports \\{(\\S+)\\}\\\]\$" $text] {
            same "$file $cmd $p" $val [dict get $v $key]
            if {$clk ne [dict get $v clock_name]} { error "$file: $cmd on $p relative to $clk" }
            lappend seen $p
        }
        if {[lsort $seen] ne [lsort $want_ports]} { error "$file: $cmd on {[lsort $seen]}, expected {[lsort $want_ports]}" }
    }
    foreach {cmd key want_ports} [list \
            {set_input_transition} input_transition [dict get $ports inputs] \
            {set_load -pin_load} output_load [dict get $ports outputs]] {
        set seen {}
        foreach {- val p} [regexp -all -inline -line "^$cmd (\\S+) \\\[get_ports \\{(\\S+)\\}\\\]\$" $text] {
            same "$file $cmd $p" $val [dict get $v $key]
            lappend seen $p
        }
        if {[lsort $seen] ne [lsort $want_ports]} { error "$file: $cmd on {[lsort $seen]}, expected {[lsort $want_ports]}" }
    }
    foreach side {early late} {
        set m [regexp -all -inline -line "^set_timing_derate -$side (\\S+)\$" $text]
        if {[llength $m] != 2} { error "$file: expected one set_timing_derate -$side, found [expr {[llength $m] / 2}]" }
        same "$file derate_$side" [lindex $m 1] [dict get $v derate_$side]
    }
}

# The SDC flow/sdc.tcl wrote: the same values, in the commands it writes.
proc st::check_generated_sdc {file} {
    set v [st::spec_values]
    set text [tl::read_file $file]
    set want [dict create \
        {create_clock -name (\S+) -period (\S+) \[get_ports (\S+)\]} {clock_name clock_period clock_port} \
        {set_input_delay (\S+) -clock (\S+) \$non_clock_inputs} {input_delay clock_name} \
        {set_output_delay (\S+) -clock (\S+) \[all_outputs\]} {output_delay clock_name} \
        {set_input_transition (\S+) \[all_inputs\]} {input_transition} \
        {set_load (\S+) \[all_outputs\]} {output_load} \
        {set_timing_derate -early (\S+)} {derate_early} \
        {set_timing_derate -late (\S+)} {derate_late}]
    dict for {re keys} $want {
        set m [regexp -all -inline -line "^$re\$" $text]
        if {[llength $m] != [llength $keys] + 1} { error "$file: expected one line /$re/, found [llength $m] fields" }
        foreach k $keys got [lrange $m 1 end] {
            if {[string is double -strict [dict get $v $k]]} { same "$file $k" $got [dict get $v $k] } \
            elseif {$got ne [dict get $v $k]} { error "$file $k: the flow has $got, the specification [dict get $v $k]" }
        }
    }
    if {![regexp -line {^set non_clock_inputs \[lsearch -inline -all -not -exact \[all_inputs\] \[get_ports (\S+)\]\]$} $text -> cp]
        || $cp ne [dict get $v clock_port]} {
        error "$file: the non-clock inputs are not all inputs less the clock port"
    }
}

# The limits a timing.md was judged by.
proc st::check_limits {file} {
    set rows [sta::timing_rows $file]
    foreach c [spec::corners] {
        foreach check {setup hold} {
            if {![dict exists $rows "$c $check"]} { error "$file: no $check row at $c" }
            same "$file $check limit at $c" [dict get $rows "$c $check" limit] [spec::limit block_${check}_slack_min_$c]
        }
    }
    if {![regexp {limit block_unannotated_nets_max (\S+)\)} [tl::read_file $file] -> n]} {
        error "$file: no annotation limit"
    }
    same "$file block_unannotated_nets_max" $n [spec::limit block_unannotated_nets_max]
}

# The corner / Liberty / RC pairs: what sta.tcl ran (its log) and what ORFS used (its logs).
#   rc_set "SETRC; RULES model N": before routing ORFS's estimates come from SETRC; the SPEF comes from
#   OpenRCX with RULES at model N; OpenSTA reads that SPEF once for each corner (read_spef -corner C),
#   and never without -corner.
proc st::check_corner_pairs {sta_log orfs_logs} {
    variable build
    set kit [dict get [inputs] kit]
    set cmds {}
    foreach line [split [tl::read_file $sta_log] \n] {
        if {[regexp {^@@ cmd (.*)$} $line -> c]} { lappend cmds $c }
    }
    set corners [spec::corners]
    set dc [lsearch -all -inline -glob $cmds {define_corners *}]
    if {$dc ne [list "define_corners $corners"]} { error "$sta_log: $dc, specification corners $corners" }
    foreach c $corners {
        set kitlib [spec::value corners $c kit_liberty]
        set want [list [file join $::env(PDK_ROOT) $kit $block::stdcell_dir lib $kitlib] \
                       [string map {sg13g2_stdcell etchmux_stdcell} $kitlib]]
        set got [lmap x [lsearch -all -inline -glob $cmds "read_liberty -corner $c *"] {lindex $x 3}]
        if {[llength $got] != 2 || [lindex $got 0] ne [lindex $want 0]
            || [file tail [lindex $got 1]] ne [lindex $want 1]} {
            error "$sta_log: corner $c read {$got}, the specification pairs it with {$want}"
        }
        # ORFS's own STA (clock tree, repair) reads the same Liberty names per corner.
        set orfs [regexp -all -inline -line "^read_liberty -corner $c (\\S+)\$" [tl::read_file [file join $orfs_logs 4_1_cts.log]]]
        set names [lmap {- f} $orfs {file tail $f}]
        if {[lsort $names] ne [lsort [list $kitlib [lindex $want 1]]]} {
            error "ORFS 4_1_cts.log: corner $c read {$names}, the specification pairs it with {$kitlib [lindex $want 1]}"
        }
    }
    # The one SPEF, read once for each corner and only with -corner.
    set spefs [lsearch -all -inline -glob $cmds {read_spef *}]
    set read_for {}
    foreach s $spefs {
        if {[llength $s] != 4 || [lindex $s 1] ne "-corner"} { error "$sta_log: '$s' is not a read_spef -corner C FILE" }
        dict lappend read_for [lindex $s 2] [lindex $s 3]
    }
    if {[lsort [dict keys $read_for]] ne [lsort $corners] || [llength $spefs] != [llength $corners]} {
        error "$sta_log: SPEF read for corners {[dict keys $read_for]} ([llength $spefs] reads), the specification names {$corners}, once each"
    }
    set files [lsort -unique [concat {*}[dict values $read_for]]]
    if {[llength $files] != 1} { error "$sta_log: the corners read different SPEF files {$files}; ORFS extracted one" }
    set spef [lindex $files 0]
    set rcsets [lsort -unique [lmap c $corners {spec::value corners $c rc_set}]]
    if {[llength $rcsets] != 1} { error "the specification gives corners different RC sets {$rcsets}, the flow reads one SPEF for all" }
    if {![regexp {^(\S+); (\S+) model (\d+)$} [lindex $rcsets 0] -> setrc rules model]} {
        error "rc_set '[lindex $rcsets 0]' is not 'SETRC; RULES model N'"
    }
    foreach log {3_3_place_gp.log 4_1_cts.log 5_1_grt.log} {
        set m [regexp -all -inline -line {^source (\S+)$} [tl::read_file [file join $orfs_logs $log]]]
        if {[lsearch -exact [lmap {- f} $m {file tail $f}] $setrc] < 0} { error "ORFS $log did not source $setrc" }
    }
    set rep [tl::read_file [file join $orfs_logs 6_report.log]]
    if {![regexp -line {RCX-0435\] Reading extraction model file (\S+) } $rep -> f] || [file tail $f] ne $rules} {
        error "ORFS 6_report.log: extraction rules [expr {[info exists f] ? $f : {not found}}], the specification $rules"
    }
    if {![regexp -line {RCX-0431\] Defined process_corner \S+ with ext_model_index (\d+)} $rep -> m] || $m != $model} {
        error "ORFS 6_report.log: extraction model index [expr {[info exists m] ? $m : {not found}}], the specification $model"
    }
    # ORFS's final report writes 6_final.spef right after this extraction: the file sta.tcl read must be it.
    if {[file normalize $spef] ne [file normalize [file join [block::results_dir $build] 6_final.spef]]} {
        error "$sta_log: read SPEF $spef, not the one ORFS extracted"
    }
}

# The clock period ORFS used. Synthesis: ORFS takes the block's flat netlist as it is (SYNTH_NETLIST_FILES,
# no synthesis and no clock period of its own) and copies the SDC that flow/sdc.tcl wrote into
# 1_synth.sdc (1_2_yosys.log: "exec cp -p SDC RESULTS/1_synth.sdc"), which its synthesis stage writes
# again as OpenROAD read it and every later stage reads: the copy must come from that SDC, and the
# 1_synth.sdc of the results give the specification's clock and period. Timing after global
# routing: 5_1_grt.log, "[INFO FLW-0007] clock NAME period N", in ns. LOGS and RESULTS default to the main
# build's ORFS folders.
proc st::check_orfs_period {logs {results ""}} {
    variable build
    if {$results eq ""} { set results [block::results_dir $build] }
    set want [st::spec clock_period]
    set y [tl::read_file [file join $logs 1_2_yosys.log]]
    if {[regexp -line {^Setting clock period to .*$} $y line]} {
        error "1_2_yosys.log: ORFS synthesized the block with a clock period of its own ('$line'); the flat netlist goes in as SYNTH_NETLIST_FILES"
    }
    set m [regexp -all -inline -line {^exec cp -p (\S+) (\S+)/1_synth\.sdc$} $y]
    if {[llength $m] != 3} { error "1_2_yosys.log: expected one copy of the SDC into 1_synth.sdc, found [expr {[llength $m] / 3}]" }
    set generated [file join [block::work $build] [block::design].sdc]
    if {[file normalize [lindex $m 1]] ne [file normalize $generated]} {
        error "1_2_yosys.log: ORFS copied [lindex $m 1] into 1_synth.sdc, not the SDC flow/sdc.tcl wrote ($generated)"
    }
    # ORFS's synthesis stage then writes 1_synth.sdc again from what OpenROAD read (write_sdc).
    set copy [file join $results 1_synth.sdc]
    set m [regexp -all -inline -line {^create_clock -name (\S+) -period (\S+) } [tl::read_file $copy]]
    if {[llength $m] != 3} { error "$copy: expected one create_clock, found [expr {[llength $m] / 3}]" }
    if {[lindex $m 1] ne [st::spec clock_name]} { error "$copy: clock [lindex $m 1], the specification [st::spec clock_name]" }
    same "1_synth.sdc clock period" [lindex $m 2] $want
    set g [tl::read_file [file join $logs 5_1_grt.log]]
    set m [regexp -all -inline -line {^\[INFO FLW-0007\] clock (\S+) period (\S+)$} $g]
    if {[llength $m] != 3} { error "5_1_grt.log: expected one FLW-0007 clock line, found [expr {[llength $m] / 3}]" }
    if {[lindex $m 1] ne [st::spec clock_name]} { error "5_1_grt.log: clock [lindex $m 1], the specification [st::spec clock_name]" }
    same "5_1_grt.log clock period" [lindex $m 2] $want
}

proc st::files {} {
    variable build
    set rep [file join $build reports block]
    return [dict create \
        generated [file join [block::work $build] [block::design].sdc] \
        loaded [file join $rep sta_loaded.sdc] \
        orfs_sdc [file join [block::results_dir $build] 6_final.sdc] \
        timing [file join $rep timing.md] \
        sta_log [file join $rep sta.log] \
        orfs_logs [block::logs_dir $build]]
}

# A copy of FILE in DIR with OLD replaced once by NEW (error if OLD is not there once).
proc st::plant {dir file old new} {
    set text [tl::read_file $file]
    set i [string first $old $text]
    if {$i < 0} { error "plant: '$old' not in $file" }
    set f [file join $dir [file tail $file]]
    tl::write_file $f [string replace $text $i [expr {$i + [string length $old] - 1}] $new]
    return $f
}
# BODY must raise an error whose message matches the regular expression REASON.
proc st::must_fail {what reason body} {
    if {![catch {uplevel 1 $body} msg]} { error "$what: the comparison passed on a changed value" }
    if {![regexp -- $reason $msg]} { error "$what: failed for another reason (/$reason/): $msg" }
    return $msg
}

# ---- the product ----------------------------------------------------------------------------------

gate "sdc: the SDC flow/sdc.tcl wrote equals the specification's table sdc" {
    st::check_generated_sdc [dict get [st::files] generated]
}
gate "sdc: the constraints OpenSTA held in the sign-off run equal the specification" {
    st::check_written_sdc [dict get [st::files] loaded]
}
gate "sdc: the constraints ORFS held at the end of its flow equal the specification" {
    st::check_written_sdc [dict get [st::files] orfs_sdc]
}
gate "sdc: the slack and annotation limits of timing.md equal the specification" {
    st::check_limits [dict get [st::files] timing]
}
gate "sdc: Liberty and RC set per corner, as sta.tcl and ORFS used them, equal the specification" {
    st::check_corner_pairs [dict get [st::files] sta_log] [dict get [st::files] orfs_logs]
}
gate "sdc: the clock period ORFS's synthesis and timing used equals the specification" {
    st::check_orfs_period [dict get [st::files] orfs_logs]
}

# ---- changed values in copies ---------------------------------------------------------------------

fault "sdc: a changed clock period in a copy of the generated SDC is caught" {
    set d [tl::scratch period]
    set period [st::spec clock_period]
    set f [st::plant $d [dict get [st::files] generated] "-period $period" "-period [expr {$period + 0.5}]"]
    st::must_fail "period" {clock_period: the flow has \S+, the specification} { st::check_generated_sdc $f }
}
fault "sdc: a changed clock period in a copy of OpenSTA's constraints is caught" {
    set d [tl::scratch period_loaded]
    set period [st::spec clock_period]
    set changed [format %.4f [expr {$period + 0.5}]]
    set f [st::plant $d [dict get [st::files] loaded] "-period [format %.4f $period] " "-period $changed "]
    st::must_fail "period" "clock_period: the flow has $changed, the specification" { st::check_written_sdc $f }
}
fault "sdc: a changed late derate in a copy of OpenSTA's constraints is caught" {
    set d [tl::scratch derate_late]
    set f [st::plant $d [dict get [st::files] loaded] "set_timing_derate -late " "set_timing_derate -late 1.0600\n#"]
    st::must_fail "derate" {derate_late: the flow has 1.0600} { st::check_written_sdc $f }
}
fault "sdc: a changed early derate in a copy of ORFS's constraints is caught" {
    set d [tl::scratch derate_early]
    set f [st::plant $d [dict get [st::files] orfs_sdc] "set_timing_derate -early " "set_timing_derate -early 0.9000\n#"]
    st::must_fail "derate" {derate_early: the flow has 0.9000} { st::check_written_sdc $f }
}
fault "sdc: one output load changed in a copy of OpenSTA's constraints is caught" {
    set d [tl::scratch load]
    # The last output port of the routed netlist (the ports follow block/scan_chain.v).
    set port [lindex [dict get [st::ports] outputs] end]
    set f [st::plant $d [dict get [st::files] loaded] "set_load -pin_load " "set_load -pin_load 0.0100 \[get_ports {$port}\]\n#"]
    st::must_fail "load" "set_load -pin_load [string map {[ \\[ ] \\]} $port]: the flow has 0.0100" { st::check_written_sdc $f }
}
fault "sdc: an input delay missing on one port in a copy of OpenSTA's constraints is caught" {
    set d [tl::scratch input_delay_missing]
    set f [st::plant $d [dict get [st::files] loaded] "set_input_delay " "# set_input_delay "]
    st::must_fail "input delay" {set_input_delay on \{.*\}, expected} { st::check_written_sdc $f }
}
fault "sdc: a changed setup limit in a copy of timing.md is caught" {
    set d [tl::scratch limit]
    set t [dict get [st::files] timing]
    set row [lindex [regexp -inline -line {^\| \S+ \| setup \| \S+ \| \S+ \|} [tl::read_file $t]] 0]
    set f [st::plant $d $t $row [regsub {\| (\S+) \|$} $row {| 0.5 |}]]
    st::must_fail "limit" {setup limit at \S+: the flow has 0.5} { st::check_limits $f }
}
fault "sdc: the slow corner reading the typ kit Liberty in a copy of sta.log is caught" {
    set d [tl::scratch liberty_pair]
    set log [dict get [st::files] sta_log]
    set slow [spec::value corners slow kit_liberty]
    set typ [spec::value corners typ kit_liberty]
    set f [st::plant $d $log "@@ cmd read_liberty -corner slow [file join $::env(PDK_ROOT) [dict get [st::inputs] kit] $block::stdcell_dir lib $slow]" \
        "@@ cmd read_liberty -corner slow [file join $::env(PDK_ROOT) [dict get [st::inputs] kit] $block::stdcell_dir lib $typ]"]
    st::must_fail "liberty pair" {corner slow read .* the specification pairs it with} { st::check_corner_pairs $f [dict get [st::files] orfs_logs] }
}
foreach c [spec::corners] {
    fault "sdc: the SPEF reading of corner $c missing in a copy of sta.log is caught" [string map [list CORNER $c] {
        set d [tl::scratch spef_missing_CORNER]
        set f [st::plant $d [dict get [st::files] sta_log] "@@ cmd read_spef -corner CORNER " "@@ cmd # no read_spef -corner CORNER "]
        st::must_fail "SPEF of CORNER" {SPEF read for corners} { st::check_corner_pairs $f [dict get [st::files] orfs_logs] }
    }]
}
fault "sdc: one SPEF reading without -corner in a copy of sta.log (every corner timed on one reduction) is caught" {
    set d [tl::scratch spef_single]
    set log [tl::read_file [dict get [st::files] sta_log]]
    set reads [regexp -all -inline -line {^@@ cmd read_spef -corner \S+ (\S+)$} $log]
    if {![llength $reads]} { fail "no read_spef -corner in the product's sta.log" }
    set text [regsub -all -line {^@@ cmd read_spef -corner \S+ \S+\n} $log ""]
    set text [string map [list "@@ cmd write_sdc" "@@ cmd read_spef [lindex $reads 1]\n@@ cmd write_sdc"] $text]
    set f [file join $d sta.log]
    tl::write_file $f $text
    st::must_fail "single SPEF read" {is not a read_spef -corner C FILE} { st::check_corner_pairs $f [dict get [st::files] orfs_logs] }
}
fault "sdc: another extraction model index in a copy of ORFS's report log is caught" {
    set d [tl::scratch rcx_model]
    set logs [dict get [st::files] orfs_logs]
    foreach f [glob -directory $logs *.log] { file copy $f $d }
    st::plant $d [file join $logs 6_report.log] "with ext_model_index 0" "with ext_model_index 1"
    st::must_fail "model index" {extraction model index 1, the specification 0} { st::check_corner_pairs [dict get [st::files] sta_log] $d }
}
foreach {what log old new reason} {
    {another SDC copied into 1_synth.sdc} 1_2_yosys.log {etchmux_scan_chain.sdc } {other.sdc } {1_2_yosys.log: ORFS copied \S+/other.sdc into 1_synth.sdc, not the SDC flow/sdc.tcl wrote}
    {a synthesis clock period of its own} 1_2_yosys.log {exec cp -p } {Setting clock period to 4500\nexec cp -p } {1_2_yosys.log: ORFS synthesized the block with a clock period of its own}
    {another clock period} 5_1_grt.log {[INFO FLW-0007] clock } {[INFO FLW-0007] clock core_clk period 4.500000\n#} {5_1_grt.log clock period: the flow has 4.500000,}
} {
    incr st::case
    fault "sdc: $what in a copy of ORFS's $log is caught" [string map [list LOG $log OLD $old NEW $new REASON $reason N $st::case] {
        set d [tl::scratch period_LOG_N]
        set logs [dict get [st::files] orfs_logs]
        foreach f [glob -directory $logs *.log] { file copy $f $d }
        st::plant $d [file join $logs LOG] {OLD} [subst -nocommands -novariables {NEW}]
        st::must_fail "ORFS period" {REASON} { st::check_orfs_period $d }
    }]
}
fault "sdc: a copy of ORFS's 1_synth.sdc with another clock period is caught" {
    set d [tl::scratch period_synth_sdc]
    set r [file join $d results]
    file mkdir $r
    set period [st::spec clock_period]
    set text [tl::read_file [file join [block::results_dir $st::build] 1_synth.sdc]]
    set past [expr {$period + 0.5}]
    if {![regsub -line {^(create_clock -name \S+ -period )\S+ } $text "\\1$past " text]} { fail "no create_clock in 1_synth.sdc" }
    tl::write_file [file join $r 1_synth.sdc] $text
    st::must_fail "1_synth.sdc period" "1_synth.sdc clock period: the flow has $past," { st::check_orfs_period [dict get [st::files] orfs_logs] $r }
}

fault "sdc: a changed value in a copy of the specification is caught (period, derate, limit, rc_set)" {
    set d [tl::scratch spec_changed]
    set orig $spec::file
    # mode: row = the whole row starting with OLD; first / all = OLD itself, once or everywhere.
    set cases [list \
        row {| clock_period | } {| clock_period | 4.5 | ns | x |} check_generated_sdc generated {specification 4.5} \
        row {| derate_late | }  {| derate_late | 1.2 | ratio | x |} check_written_sdc loaded {specification 1.2} \
        row {| block_hold_slack_min_slow | } {| block_hold_slack_min_slow | 0.1 | ns | block | x |} check_limits timing {specification 0.1} \
        all {rcx_patterns.rules model 0 |} {rcx_patterns.rules model 1 |} check_corner_pairs sta_log {specification 1} \
        first {rcx_patterns.rules model 0 |} {rcx_patterns.rules model 1 |} check_corner_pairs sta_log {different RC sets}]
    set missed {}
    foreach {mode old new proc what reason} $cases {
        set text [tl::read_file $orig]
        set i [string first $old $text]
        if {$i < 0} { spec::set_file $orig; fail "no '$old' in the specification" }
        switch $mode {
            row   { set text [string replace $text $i [expr {[string first \n $text $i] - 1}] $new] }
            first { set text [string replace $text $i [expr {$i + [string length $old] - 1}] $new] }
            all   { set text [string map [list $old $new] $text] }
        }
        tl::write_file [file join $d spec.md] $text
        spec::set_file [file join $d spec.md]
        set args [list [dict get [st::files] $what]]
        if {$proc eq "check_corner_pairs"} { lappend args [dict get [st::files] orfs_logs] }
        # Caught, and for the changed value: a spec copy that no longer parses would also raise.
        if {![catch {st::$proc {*}$args} msg]} {
            lappend missed "$old (passed)"
        } elseif {![string match "*$reason*" $msg]} {
            lappend missed "$old (other reason: $msg)"
        }
    }
    spec::set_file $orig
    if {[llength $missed]} { fail "changed specification rows not caught: $missed" }
}
