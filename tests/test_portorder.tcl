# The portorder gate (flow/portorder.tcl, also a part of flow/lvs.tcl): the .subckt line, the LEF, each
# Liberty and the Verilog list the pins in the spec's order. The damaged cases run on a scratch lib
# folder whose Liberty and Verilog files this test writes from the spec (the smallest text the parser
# reads: one cell group with its pin groups, one module header), so each view can be damaged alone.
# The check reads text files only and starts no tool and no kit file: a missing-tool or nokit case does
# not apply to it.
source [file join $::tl::root tests signoff_lib.tcl]

set ports [spec::value pins $so::cell ports]
# Supply pins are the LEF's USE POWER / GROUND pins, as flow/portorder.tcl takes them.
source [file join $::tl::root flow signoff.tcl]
set lef [signoff::lef_macro [so::product lef] $so::cell]
set supplies [lmap p $ports { if {[dict get $lef pin,$p use] ni {POWER GROUND}} continue; set p }]
set signals [lmap p $ports { if {$p in $supplies} continue; set p }]
set libnames [lmap r [spec::table corners] { string map {sg13g2_stdcell etchmux_stdcell} [dict get $r kit_liberty] }]
lassign [so::inputs] s1 s2

# The signal pins of CELL in the spec's order (its supplies are its LEF's USE POWER / GROUND pins).
proc signals_of {cell} {
    set l [signoff::lef_macro [so::product lef $cell] $cell]
    return [lmap p [spec::value pins $cell ports] { if {[dict get $l pin,$p use] in {POWER GROUND}} continue; set p }]
}
# A Liberty file holding every cell of the spec (the gate judges each): CELL with PINS (and pg_pin groups
# PG), every other cell with its signals in the spec's order.
proc write_liberty {path cell pins {pg {}}} {
    set t "library (etchmux_stdcell) {\n"
    foreach c $so::cells {
        append t "  cell ($c) {\n    area : 1.0;\n"
        if {$c eq $cell} {
            foreach p $pg { append t "    pg_pin ($p) {\n      pg_type : primary_power;\n    }\n" }
            set ps $pins
        } else {
            set ps [signals_of $c]
        }
        foreach p $ps { append t "    pin ($p) {\n      direction : input;\n      related_pin : \"$p\";\n    }\n" }
        append t "  }\n"
    }
    append t "}\n"
    tl::write_file $path $t
}
# A Verilog file with a module header for every cell of the spec: CELL with PINS, the others in order.
proc write_verilog {path cell pins} {
    set t "// test input\n"
    foreach c $so::cells {
        append t "module $c ([join [expr {$c eq $cell ? $pins : [signals_of $c]}] {, }]);\nendmodule\n"
    }
    tl::write_file $path $t
}
proc swap2 {list a b} {
    set i [lsearch -exact $list $a]; set j [lsearch -exact $list $b]
    return [lreplace [lreplace $list $i $i $b] $j $j $a]
}
# A scratch build (CDL, LEF) and lib folder in the spec's order; returns {build lib}.
proc views {name} {
    set b [so::build $name {cdl lef}]
    set lib [file join $b lib]
    foreach f $::libnames { write_liberty [file join $lib $f] $so::cell $::signals }
    write_verilog [file join $lib etchmux_stdcell.v] $so::cell $::signals
    return [list $b $lib]
}

gate "portorder: the .subckt, LEF, Liberty and Verilog pin orders equal the spec's" {
    set b [so::build portorder_product {cdl lef}]
    so::expect_pass portorder.tcl -build $b
}

fault "portorder: every view in the spec's order passes (Liberty with and without pg_pin groups)" {
    lassign [views po_ok] b lib
    so::expect_pass portorder.tcl -build $b -lib $lib
    write_liberty [file join $lib [lindex $libnames 0]] $so::cell $signals $supplies
    so::expect_pass portorder.tcl -build $b -lib $lib
}

fault "portorder: $s1 and $s2 swapped in the .subckt line fails" {
    lassign [views po_cdl] b lib
    set f [file join $b cells $so::cell $so::cell.cdl]
    set lines [split [tl::read_file $f] \n]
    set i [lsearch -regexp -nocase $lines "^\\.subckt $so::cell "]
    set l [lindex $lines $i]
    tl::write_file $f [join [lreplace $lines $i $i "[lrange $l 0 1] [swap2 [lrange $l 2 end] $s1 $s2]"] \n]
    so::expect_fail "^$so::cell\\.cdl \\.subckt: lists" portorder.tcl -build $b -lib $lib
}

fault "portorder: PIN $s1 and $s2 blocks swapped in the LEF fails" {
    lassign [views po_lef] b lib
    set f [file join $b cells $so::cell $so::cell.lef]
    set t [tl::read_file $f]
    foreach p [list $s1 $s2] {
        if {![regexp "\n(\\s*PIN $p\\s*\n.*?\n\\s*END $p\\s*)\n" $t -> block($p)]} { fail "no PIN $p block" }
    }
    set t [string map [list $block($s1) @1@ $block($s2) @2@] $t]
    set t [string map [list @1@ $block($s2) @2@ $block($s1)] $t]
    tl::write_file $f $t
    so::expect_fail "^$so::cell\\.lef PIN order: lists" portorder.tcl -build $b -lib $lib
}

fault "portorder: $s1 and $s2 swapped in one Liberty file of [llength $libnames] fails, naming only that file" {
    lassign [views po_lib] b lib
    set bad [lindex $libnames end]
    write_liberty [file join $lib $bad] $so::cell [swap2 $signals $s1 $s2]
    set out [so::expect_fail "^[string map {. \\.} $bad] cell $so::cell: lists" portorder.tcl -build $b -lib $lib]
    foreach other [lrange $libnames 0 end-1] {
        if {[string first $other $out] >= 0} { fail "the failure names $other too: $out" }
    }
}

fault "portorder: $s1 and $s2 swapped in the Verilog module header fails" {
    lassign [views po_v] b lib
    write_verilog [file join $lib etchmux_stdcell.v] $so::cell [swap2 $signals $s1 $s2]
    so::expect_fail "^etchmux_stdcell\\.v module $so::cell: lists" portorder.tcl -build $b -lib $lib
}

fault "portorder: a supply pin listed before a signal in the Verilog fails" {
    lassign [views po_vsup] b lib
    write_verilog [file join $lib etchmux_stdcell.v] $so::cell [concat [lindex $supplies 0] $signals]
    so::expect_fail "etchmux_stdcell\\.v module $so::cell: lists" portorder.tcl -build $b -lib $lib
}

fault "portorder: a Liberty file missing fails with missing file" {
    lassign [views po_nolib] b lib
    file delete [file join $lib [lindex $libnames 0]]
    so::expect_fail "missing file: .*[string map {. \\.} [lindex $libnames 0]]" portorder.tcl -build $b -lib $lib
}

fault "portorder: the Verilog missing fails with missing file" {
    lassign [views po_nov] b lib
    file delete [file join $lib etchmux_stdcell.v]
    so::expect_fail {missing file: .*etchmux_stdcell\.v} portorder.tcl -build $b -lib $lib
}

fault "portorder: a Liberty file cut before its cell group closes fails" {
    lassign [views po_cutlib] b lib
    set f [file join $lib [lindex $libnames 0]]
    so::truncate $f $f.cut
    file rename -force $f.cut $f
    so::expect_fail {not closed|no cell} portorder.tcl -build $b -lib $lib
}

fault "portorder: the .cdl missing fails with missing file" {
    lassign [views po_nocdl] b lib
    file delete [file join $b cells $so::cell $so::cell.cdl]
    so::expect_fail {missing file} portorder.tcl -build $b -lib $lib
}

fault "portorder: the LEF cut to half its bytes fails" {
    lassign [views po_cutlef] b lib
    set f [file join $b cells $so::cell $so::cell.lef]
    so::truncate [so::product lef] $f
    so::expect_fail {\.lef: .*(no END|without ';'|unexpected END)} portorder.tcl -build $b -lib $lib
}

# -lib narrows the check (another folder of views than lib/): without a scratch folder it stops.
fault "portorder: -lib on the product's build without a scratch folder stops (exit 2), no result written" {
    set product [file join $::tl::build results]
    set before [so::results_snapshot $product]
    lassign [so::step portorder.tcl -lib [file join $::tl::root lib]] code out
    assert {$code == 2 && [string match "*-lib narrow*give -scratch DIR*" $out]} "exit $code: $out"
    assert {[so::results_snapshot $product] eq $before} "build/results changed"
}
