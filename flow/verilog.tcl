# Verilog models (gate char, after flow/liberty.tcl): build/lib/etchmux_stdcell.v, one behavioural module
# per cell of the spec's pins table, ports in the spec's order without VDD and VSS (as the kit's
# sg13g2_stdcell.v leaves them out), the function from the spec, and specify delays copied from the typ
# Liberty (the first corner of the spec's corners table) at one table point named in the file's header.
# A three-state cell (spec::cell_function's three_state: the input that, at 1, turns the output off) is a
# gate primitive in the kit's style (its sg13g2_einvn_2 is `notif0 (Z, A, TE_B);`): notif0 for a function
# that inverts one input, bufif0 for one that passes one input, else bufif0 driven by a wire that carries
# the function. Its specify delays: from every other input the combinational groups, as for a cell that
# always drives; from the three_state input one path with the six delays (01, 10, 0z, z1, 1z, z0), which
# Icarus Verilog compiles under -gspecify without a warning (0z is the three_state_disable group's
# cell_rise, 1z its cell_fall, z1 the three_state_enable group's cell_rise, z0 its cell_fall; 01 and 10,
# which the enable pin never causes, repeat z1 and z0). The gate does not time them; tests/test_verilog.tcl
# times the committed model in Icarus Verilog: each three-state cell's z->1, 1->z, z->0, 0->z and its A
# path's rise and fall come after the committed typ Liberty's figure, to Icarus's 1 ps.
# Icarus Verilog then compiles the file and runs it over every input state against the spec's function.
# The run's output must be, line for line, every input state of every cell with the spec's function's
# value, or z for a three-state cell whose three_state input is 1 (verilog::run_check compares the whole
# list); an empty pins or corners table fails the gate.
#   tclsh flow/verilog.tcl ?-cell C? ?-build DIR? ?-scratch DIR? ?-lib PATH? ?-out PATH?
#     -cell  these cells only
#     -lib   the Liberty to take the delays from (default: build/lib/<typ library>.lib)
#     -out   where to write (default: build/lib/etchmux_stdcell.v)
#     Each of these narrows the check: the run needs a scratch folder (-scratch DIR, or a -build other than
#     the repository's build/); its defaults are then DIR/lib/..., and its verdict goes to
#     DIR/results/char.*, never under build/. Without one it stops with exit 2 and writes nothing.
# flow/views.tcl sources this file for verilog::text and verilog::specify_lines.
namespace eval verilog {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # The table point of every specify delay (0-based): index_1[1] = 0.0966 ns, index_2[1] = 0.0234 pF
    # for drive 1, a mid-table point typical of a cell inside a block.
    variable point {1 1}
}
source [file join $verilog::root flow liberty.tcl]

# {cell_rise cell_fall} of timing group TG at the point.
proc verilog::rise_fall {tg rp output} {
    variable point
    lassign $point i j
    set pair {}
    foreach kind {cell_rise cell_fall} {
        set g [lindex [liberty::groups [liberty::children $tg] $kind] 0]
        if {$g eq ""} { error "timing group $rp -> $output has no $kind" }
        set rows {}
        foreach r [liberty::complex $g values] { lappend rows [liberty::numbers [list $r]] }
        set v [lindex $rows $i $j]
        if {$v eq ""} { error "timing group $rp -> $output: $kind has no entry \[$i\]\[$j\]" }
        lappend pair $v
    }
    return $pair
}

# Specify lines of one cell from its Liberty group: {text ...}, each "(rise, fall)" from the timing
# group's cell_rise and cell_fall at the point. THREE_STATE: the cell's three_state input ("" for an
# output that always drives): its three_state_enable and three_state_disable groups (one each, no `when`;
# no other group from it) give one path of six delays (the file's header), after the other inputs' paths.
# A three_state_* group of another pin, or of a cell without a three_state input, is an error.
proc verilog::specify_lines {cellgroup output {three_state ""}} {
    set xg [lindex [liberty::groups [liberty::children $cellgroup] pin $output] 0]
    if {$xg eq ""} { error "no pin $output in the Liberty cell" }
    set lines {}
    set ts_groups {}
    foreach tg [liberty::groups [liberty::children $xg] timing] {
        set rp [liberty::attr $tg related_pin]
        set sense [liberty::attr $tg timing_sense]
        set when [liberty::attr $tg when ""]
        set type [liberty::attr $tg timing_type ""]
        if {$type in {three_state_enable three_state_disable}} {
            if {$three_state eq ""} { error "timing group $rp -> $output is $type, but the spec gives the cell no three_state input" }
            if {$rp ne $three_state} { error "timing group $rp -> $output is $type, but the spec's three_state input is $three_state" }
            if {$when ne ""} { error "timing group $rp -> $output ($type) has a when ($when); a three-state group has none" }
            if {[dict exists $ts_groups $type]} { error "two $type groups from $rp -> $output" }
            dict set ts_groups $type [list $sense [rise_fall $tg $rp $output]]
            continue
        }
        if {$three_state ne "" && $rp eq $three_state} {
            error "timing group $rp -> $output is [expr {$type eq "" ? "without a timing_type" : $type}]; the three_state input $three_state has only three_state_enable and three_state_disable groups"
        }
        set pair [rise_fall $tg $rp $output]
        set path "($rp => $output) = ([join $pair {, }]);"
        if {$when ne ""} {
            set cond [liberty::attr $tg sdf_cond]
            lappend lines "\t\t// related_pin $rp, $sense, when $when" "\t\tif ($cond) $path"
        } elseif {$sense eq "non_unate" && [llength [liberty::groups [liberty::children $xg] timing]] > 1 && [has_when $xg $rp]} {
            lappend lines "\t\t// related_pin $rp, $sense, no when (the greatest over the states)" "\t\tifnone $path"
        } else {
            lappend lines "\t\t// related_pin $rp, $sense" "\t\t$path"
        }
    }
    if {$three_state ne ""} {
        foreach type {three_state_enable three_state_disable} {
            if {![dict exists $ts_groups $type]} { error "no $type group from $three_state -> $output" }
        }
        lassign [dict get $ts_groups three_state_enable] esense epair
        lassign [dict get $ts_groups three_state_disable] dsense dpair
        lassign $epair tz1 tz0
        lassign $dpair t0z t1z
        lappend lines "\t\t// related_pin $three_state: three_state_enable, $esense (cell_rise Z->1, cell_fall Z->0), and" \
            "\t\t// three_state_disable, $dsense (cell_rise 0->Z, cell_fall 1->Z): (01, 10, 0z, z1, 1z, z0), 01 and 10 as z1 and z0" \
            "\t\t($three_state => $output) = ([join [list $tz1 $tz0 $t0z $tz1 $t1z $tz0] {, }]);"
    }
    return $lines
}

# The module body's function lines of a cell: {OUTPUT EXPR FUNCTION THREE_STATE} -> text. An output that
# always drives: an assign. A three-state output: notif0 / bufif0 (the file's header).
proc verilog::function_text {output expr function three_state} {
    if {$three_state eq ""} {
        return "\t// Function: $function\n\tassign $output = $expr;\n"
    }
    set out "\t// Function: $function; high impedance while $three_state = 1 (the spec's three_state input)\n"
    set e [string trim $expr]
    if {[regexp {^[!~]\s*(\w+)$} $e -> in] || [regexp {^[!~]\s*\(\s*(\w+)\s*\)$} $e -> in]} {
        append out "\tnotif0 ($output, $in, $three_state);\n"
    } elseif {[regexp {^(\w+)$} $e -> in] || [regexp {^\(\s*(\w+)\s*\)$} $e -> in]} {
        append out "\tbufif0 ($output, $in, $three_state);\n"
    } else {
        append out "\twire ${output}_value;\n\tassign ${output}_value = $expr;\n\tbufif0 ($output, ${output}_value, $three_state);\n"
    }
    return $out
}

proc verilog::has_when {xg rp} {
    foreach tg [liberty::groups [liberty::children $xg] timing] {
        if {[liberty::attr $tg related_pin] eq $rp && [liberty::attr $tg when ""] ne ""} { return 1 }
    }
    return 0
}

# The whole file from a Liberty tree (LIBTREE) and its file name (for the header): a module for each of
# CELLS (default: every cell of the spec's pins table, in its order).
proc verilog::text {libtree libname {cells ""}} {
    if {$cells eq ""} { set cells [spec::cells] }
    variable point
    lassign $point i j
    set lib [lindex [liberty::groups $libtree library] 0]
    if {$lib eq ""} { error "$libname: no library group" }
    set tmpl [lindex [liberty::groups [liberty::children $lib] lu_table_template] 0]
    set s [lindex [liberty::numbers [liberty::complex $tmpl index_1]] $i]
    set c [lindex [liberty::numbers [liberty::complex $tmpl index_2]] $j]
    set out "// etchmux_stdcell: behavioural models of the etchmux-compare cells (flow/verilog.tcl).\n"
    append out "// Functions from the specification's pins table. Specify delays from $libname: each (rise, fall)\n"
    append out "// pair is the timing group's cell_rise and cell_fall at index_1\[$i\], index_2\[$j\] (0-based; $s ns\n"
    append out "// input slew, $c pF load for drive 1). VDD and VSS are left out, as in the kit's Verilog models.\n"
    append out "`timescale 1ns/1ps\n"
    foreach cell $cells {
        set info [char::cell_info $cell]
        set cg [lindex [liberty::groups [liberty::children $lib] cell $cell] 0]
        if {$cg eq ""} { error "$libname has no cell $cell" }
        set sig [lsearch -all -inline -not -regexp [dict get $info ports] {^(VDD|VSS)$}]
        append out "\n`celldefine\n"
        append out "module $cell ([join $sig {, }]);\n"
        append out "\toutput [dict get $info output];\n"
        append out "\tinput [join [dict get $info inputs] {, }];\n\n"
        set ts [dict get [spec::cell_function $cell] three_state]
        append out "[function_text [dict get $info output] [dict get $info expr] [dict get $info function] $ts]\n"
        append out "\tspecify\n"
        append out "[join [specify_lines $cg [dict get $info output] $ts] \n]\n"
        append out "\tendspecify\n"
        append out "endmodule\n`endcelldefine\n"
    }
    return $out
}

# Compiles PATH with Icarus Verilog (specify on) and checks the output of each of CELLS (default: every
# cell of the spec's pins table) in every input state against the spec's function (z for a three-state
# cell while its three_state input is 1, the function's value while it is 0); WORKDIR takes the test
# bench. An error on any difference; returns the number of states checked.
proc verilog::run_check {path workdir {cells ""}} {
    if {$cells eq ""} { set cells [spec::cells] }
    foreach t {iverilog vvp} { if {[auto_execok $t] eq ""} { error "tool '$t' is not on PATH" } }
    file mkdir $workdir
    set tb "`timescale 1ns/1ps\nmodule etchmux_verilog_check;\n"
    set body ""
    set expect {}
    set n 0
    foreach cell $cells {
        set info [char::cell_info $cell]
        set ins [dict get $info inputs]
        append tb "\treg [join [lmap p $ins {string cat r${n}_$p}] {, }];\n\twire w${n};\n"
        append tb "\t$cell u$n ([join [concat [list ".[dict get $info output](w$n)"] [lmap p $ins {string cat ".$p" "(r${n}_$p)"}]] {, }]);\n"
        set ts [dict get [spec::cell_function $cell] three_state]
        foreach s [char::states $ins] {
            dict for {p v} $s { append body "\t\tr${n}_$p = 1'b$v;\n" }
            append body "\t\t#5 \$display(\"CHECK $cell [char::when_text $s] %b\", w$n);\n"
            # A three-state output is z while its three_state input is 1.
            set want [expr {$ts ne "" && [dict get $s $ts] ? "z" : [char::eval_function $info $s]}]
            lappend expect "CHECK $cell [char::when_text $s] $want"
        }
        incr n
    }
    append tb "\tinitial begin\n$body\t\t\$finish;\n\tend\nendmodule\n"
    set tbf [file join $workdir check_tb.v]
    set fh [open $tbf w]; puts -nonewline $fh $tb; close $fh
    set vvp [file join $workdir check.vvp]
    if {[catch {exec -ignorestderr iverilog -gspecify -o $vvp $tbf $path 2>@1} out]} { error "iverilog did not compile $path: $out" }
    if {[regexp -nocase {warning|error|sorry} $out]} { error "iverilog on $path: $out" }
    if {[catch {exec -ignorestderr vvp -n $vvp 2>@1} out]} { error "vvp failed on $path: $out" }
    set got [lsearch -all -inline -glob [split $out \n] "CHECK *"]
    if {$got ne $expect} { error "the model's outputs differ from the spec's functions:\n got [join $got { | }]\n want [join $expect { | }]" }
    return [llength $got]
}

proc verilog::main {argv} {
    set o [gate::opts $argv {lib out}]
    # A narrowed run reads and writes beside its verdict, under its scratch folder.
    set work [file dirname [gate::results]]
    set cells [gate::cells $o]
    set typ [lindex [gate::corners] 0]
    set lib [expr {[dict exists $o lib] ? [dict get $o lib] : [file join $work lib [liberty::library_name $typ].lib]}]
    set out [expr {[dict exists $o out] ? [dict get $o out] : [file join $work lib etchmux_stdcell.v]}]
    set tree [liberty::read $lib]
    char::write_text $out [text $tree [file tail $lib] $cells]
    set n [run_check $out [file join $work char verilog_check] $cells]
    puts "wrote $out; Icarus Verilog ran it over $n input states of [llength $cells] cell(s), every output as the spec's function (z while a three_state input is 1)"
    return [file tail $out]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    source [file join $verilog::root flow gate.tcl]
    # This script is the char gate's third step: gate::cells and gate::corners fail that gate.
    set gate::current char
    if {[catch {verilog::main $::argv} msg]} { gate::fail char "verilog: $msg" }
    gate::pass char "Liberty written and read by OpenSTA with no warning or error; Verilog $msg written and run by Icarus Verilog"
}
