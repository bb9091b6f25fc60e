# Verilog models (gate char, after flow/liberty.tcl): build/lib/etchmux_stdcell.v, one behavioural module
# per cell of the spec's pins table, ports in the spec's order without VDD and VSS (as the kit's
# sg13g2_stdcell.v leaves them out), the function from the spec, and specify delays copied from the typ
# Liberty (the first corner of the spec's corners table) at one table point named in the file's header.
# Icarus Verilog then compiles the file and runs it over every input state against the spec's function.
# The run's output must be, line for line, every input state of every cell with the spec's function's
# value (verilog::run_check compares the whole list); an empty pins or corners table fails the gate.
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

# Specify lines of one cell from its Liberty group: {text ...}, each "(rise, fall)" from the timing
# group's cell_rise and cell_fall at the point.
proc verilog::specify_lines {cellgroup output} {
    variable point
    lassign $point i j
    set xg [lindex [liberty::groups [liberty::children $cellgroup] pin $output] 0]
    if {$xg eq ""} { error "no pin $output in the Liberty cell" }
    set lines {}
    foreach tg [liberty::groups [liberty::children $xg] timing] {
        set rp [liberty::attr $tg related_pin]
        set sense [liberty::attr $tg timing_sense]
        set when [liberty::attr $tg when ""]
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
    return $lines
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
        append out "\t// Function: [dict get $info function]\n"
        append out "\tassign [dict get $info output] = [dict get $info expr];\n\n"
        append out "\tspecify\n"
        append out "[join [specify_lines $cg [dict get $info output]] \n]\n"
        append out "\tendspecify\n"
        append out "endmodule\n`endcelldefine\n"
    }
    return $out
}

# Compiles PATH with Icarus Verilog (specify on) and checks the output of each of CELLS (default: every
# cell of the spec's pins table) in every input state against the spec's function; WORKDIR takes the test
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
        foreach s [char::states $ins] {
            dict for {p v} $s { append body "\t\tr${n}_$p = 1'b$v;\n" }
            append body "\t\t#5 \$display(\"CHECK $cell [char::when_text $s] %b\", w$n);\n"
            lappend expect "CHECK $cell [char::when_text $s] [char::eval_function $info $s]"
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
    puts "wrote $out; Icarus Verilog ran it over $n input states of [llength $cells] cell(s), every output as the spec's function"
    return [file tail $out]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    source [file join $verilog::root flow gate.tcl]
    # This script is the char gate's third step: gate::cells and gate::corners fail that gate.
    set gate::current char
    if {[catch {verilog::main $::argv} msg]} { gate::fail char "verilog: $msg" }
    gate::pass char "Liberty written and read by OpenSTA with no warning or error; Verilog $msg written and run by Icarus Verilog"
}
