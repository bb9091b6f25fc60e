# Step "pex": Magic parasitic extraction (capacitance, coupling included) of each cell into an ngspice
# subcircuit: build/cells/C/C.pex.spice, ports in the specification's order. With -kit NAME it extracts
# the kit's cell NAME from the kit's GDS the same way (build/kit/NAME/NAME.pex.spice, ports in the order
# of the kit's CDL), so that the kit's cells and the project's are simulated alike.
# Without -cell or -kit it extracts every project cell (the spec's pins table) and every built row of
# the spec's kit_cells table, and fails when either set is empty or when fewer netlists were judged
# than the two tables name. -cell and -spec FILE (another specification than docs/spec.md) narrow the
# run (its verdict goes under -scratch DIR or a -build other than build/, gate::opts); an unknown -cell
# name stops it with exit 2 and no result (gate::cells). -kit writes the result pex_kit.
# Usage: tclsh flow/pex.tcl ?-cell C? ?-kit NAME? ?-spec FILE? ?-root DIR? ?-build DIR? ?-scratch DIR?
# The gate also fails when a net's capacitance in the netlist is not the total Magic's .ext gives it
# (its capacitance to substrate plus every coupling capacitor on it), within the spec's limits
# pex_net_cap_rel / pex_net_cap_abs_af: a net counted twice, renamed or dropped fails.
# Sourced by another script (the tests), it only defines the procs; run as a script, pex::main runs.
source [file join [file dirname [info script]] gate.tcl]
source [file join [file dirname [info script]] spec.tcl]

namespace eval pex {
    # Set by pex::main: the gate's name (pex or pex_kit), the build folder, the kit's folder, Magic and
    # the kit's magicrc, and the limits pex_net_cap_rel / pex_net_cap_abs_af (array limit).
    variable gatename pex
    variable build ""
    variable kitdir ""
    variable magic ""
    variable rc ""
    variable limit
}

# Magic writes the coupling capacitors in a different order on each run, and the two nodes of one
# capacitor in either order (seen between runs from make and from a shell); each capacitor's nodes put
# in order, the capacitors sorted by their nodes and value and numbered again, the netlist is the same
# text for the same layout (its checksum tells the characterization whether results are stale).
proc pex::sort_caps {lines} {
    set caps {}; set first -1; set rest {}
    foreach l $lines {
        if {[regexp {^C\S+ (\S+) (\S+) (\S+)\s*$} $l -> a b v]} {
            if {$first < 0} { set first [llength $rest] }
            lappend caps [list {*}[lsort -dictionary [list $a $b]] $v]
        } else { lappend rest $l }
    }
    if {$first < 0} { return $lines }
    set sorted {}; set k 0
    foreach c [lsort -dictionary $caps] { lappend sorted "C$k [join $c { }]"; incr k }
    return [linsert $rest $first {*}$sorted]
}

# Capacitance on each net of a Magic .ext file, in aF: a node's own capacitance (to substrate) counts on
# the node and on the substrate net, a coupling capacitor on both of its nets.
proc pex::ext_net_caps {path} {
    set cscale ""; set sub ""; set own {}; set caps {}
    foreach line [split [gate::read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line}]} { error "$path: unparsed line '$line'" }
        switch -- [lindex $line 0] {
            timestamp - version - tech - style - resistclasses - parameters - port - device {}
            scale { set cscale [lindex $line 2] }
            substrate { set sub [lindex $line 1]; set c [lindex $line 3]
                if {![string is double -strict $c] || $c != 0} { error "$path: unparsed line '$line'" } }
            node { lappend own [lindex $line 1] [lindex $line 3] }
            cap { lappend caps [lrange $line 1 3] }
            default { error "$path: unparsed line '$line'" }
        }
    }
    if {![string is double -strict $cscale]} { error "$path: no scale line" }
    if {$sub eq ""} { error "$path: no substrate net" }
    set total [dict create $sub 0.0]
    set pairs {}
    foreach {n c} $own { lappend pairs [list $n $sub $c] }
    foreach c $caps { lappend pairs $c }
    foreach p $pairs {
        lassign $p a b c
        if {![string is double -strict $c]} { error "$path: capacitance '$c' of $a is not a number" }
        foreach n [list $a $b] {
            if {![dict exists $total $n]} { dict set total $n 0.0 }
            dict set total $n [expr {[dict get $total $n] + $c * $cscale}]
        }
    }
    return $total
}

# Capacitance on each net of .subckt CELL in an ngspice netlist, in aF, from its C lines.
proc pex::spice_net_caps {path cell} {
    set total {}; set in 0; set ended 0
    foreach line [split [gate::read_text $path] \n] {
        if {[regexp -nocase "^\\.subckt\\s+${cell}(\\s|\$)" $line]} { set in 1; continue }
        if {!$in} continue
        if {[regexp -nocase {^\.ends} $line]} { set ended 1; break }
        if {![string match -nocase C* $line]} continue
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*(\$.*)?$} $line -> a b v]
            || ![regexp -nocase {^([0-9.]+(?:e[-+]?[0-9]+)?)([fpa]?)$} $v -> x unit]
            || ![string is double -strict $x]} {
            error "$path: unparsed line '$line'"
        }
        set af [expr {$x * [dict get {f 1e3 p 1e6 a 1 "" 1e18} [string tolower $unit]]}]
        foreach n [list $a $b] {
            if {![dict exists $total $n]} { dict set total $n 0.0 }
            dict set total $n [expr {[dict get $total $n] + $af}]
        }
    }
    if {!$ended} { error "$path: no .subckt $cell ... .ends" }
    return $total
}

# Nets whose capacitance differs between the netlist and the .ext by more than both limits: a list of
# "net: netlist X aF, .ext Y aF". A netlist node NET.tN / NET.nN that the .ext lacks (extresist's
# split of NET or NET#) counts on NET, so that a split net is reported as one. The flow runs no
# extresist (see pex::extract); the mapping is kept for the planted patch pex-extresist.patch
# (tests/test_pexcap.tcl), which restores it: without the mapping every split node would fail as a
# net of its own, whatever its capacitance, and that fault would no longer show that the check catches
# coupling capacitance counted twice on the nets extresist leaves whole (the port nets).
proc pex::cap_mismatches {spice_nodes ext rel abs} {
    set spice {}
    dict for {n c} $spice_nodes {
        if {![dict exists $ext $n] && [regexp {^(.*)\.[tn][0-9]+$} $n -> b]} {
            foreach x [list $b $b#] { if {[dict exists $ext $x]} { set n $x } }
        }
        if {![dict exists $spice $n]} { dict set spice $n 0.0 }
        dict set spice $n [expr {[dict get $spice $n] + $c}]
    }
    set bad {}
    foreach n [lsort -unique [concat [dict keys $spice] [dict keys $ext]]] {
        set s [expr {[dict exists $spice $n] ? [dict get $spice $n] : 0.0}]
        set e [expr {[dict exists $ext $n] ? [dict get $ext $n] : 0.0}]
        if {abs($s - $e) > max($rel * $e, $abs)} { lappend bad [format "%s: netlist %.2f aF, .ext %.2f aF" $n $s $e] }
    }
    return $bad
}

# The order the ports must have: the spec's pins table, or the kit CDL's .SUBCKT line.
proc pex::port_order {cell kit} {
    variable kitdir; variable gatename
    if {!$kit} {
        if {[catch {spec::value pins $cell ports} ports]} { gate::fail $gatename $ports }
        return $ports
    }
    set cdl [gate::require_file $gatename [file join $kitdir libs.ref sg13g2_stdcell cdl sg13g2_stdcell.cdl]]
    set fh [open $cdl]; set text [read $fh]; close $fh
    if {![regexp -nocase -line "^\\.SUBCKT $cell (.*)$" $text -> ports]} {
        gate::fail $gatename "no .SUBCKT $cell in the kit's CDL"
    }
    return [string trim $ports]
}

proc pex::extract {cell kit} {
    variable magic; variable rc; variable build; variable gatename; variable kitdir; variable limit
    if {$kit} {
        set out [file join $build kit $cell]
        set load "gds read [list [file join $kitdir libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]]\nload $cell"
    } else {
        set out [file join $build cells $cell]
        gate::require_file $gatename [file join $out $cell.mag]
        set load "load $cell"
    }
    file mkdir $out
    # Capacitance only, no extresist: Magic 8.3.629's extresist moves every coupling capacitor of a net
    # onto its new resistor nodes as capacitance to ground, and ext2spice still writes the coupling
    # capacitors between nets that keep their names (the ports), so those are counted twice, while a net
    # it renames (an internal node) loses its own capacitance to substrate (Magic's issue tracker on
    # GitHub, RTimothyEdwards/magic: "extresist converts coupling capacitance to substrate capacitance
    # and can double-count preserved coupling caps"). Measured on sg13g2_mux2_1: A0 0.93 fF instead of 0.54, A1 1.57 instead of 1.14, and its
    # internal mux node without its 0.55 fF. The resistance given up is contact and Metal1 resistance
    # only (the kit's Magic deck gives GatPoly no sheet resistance): 0.8 % of that cell's light-load
    # delay.
    set pex [file join $out $cell.pex.spice]
    file delete -force $pex [file join $out $cell.ext]
    set run [file join $out run_pex.tcl]
    set fh [open $run w]
    puts $fh "cd [list $out]
$load
select top cell
extract path [list $out]
extract do local
extract do capacitance
extract do coupling
extract no resistance
extract all
ext2spice format ngspice
ext2spice scale off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o [list $pex]
quit -noprompt"
    close $fh
    lassign [gate::run $magic -dnull -noconsole -rcfile $rc $run] code log
    set fh [open [file join $out pex.log] w]; puts $fh $log; close $fh
    if {![file exists $pex] || [file size $pex] == 0} {
        gate::fail $gatename "$cell: Magic wrote no extracted netlist (exit $code; see [file join $out pex.log])"
    }
    # Put the ports in the required order: the .subckt line is rewritten as a permutation of itself.
    set want [port_order $cell $kit]
    set fh [open $pex]; set text [read $fh]; close $fh
    set lines [split $text \n]
    set i [lsearch -regexp $lines "^\\.subckt ${cell}( |\$)"]
    if {$i < 0} { gate::fail $gatename "$cell: no .subckt $cell line in $pex" }
    # Continuation lines (+ ...) belong to the header.
    set header [lindex $lines $i]; set j [expr {$i + 1}]
    while {[string match "+*" [lindex $lines $j]]} { append header " " [string range [lindex $lines $j] 1 end]; incr j }
    set have [lrange $header 2 end]
    if {[lsort $have] ne [lsort $want]} {
        gate::fail $gatename "$cell: extracted ports {$have} are not the required ports {$want}"
    }
    set lines [lreplace $lines $i [expr {$j - 1}] ".subckt $cell $want"]
    set devices [llength [lsearch -all -regexp $lines {^X\S+ .*sg13_lv_(n|p)mos}]]
    if {$devices == 0} { gate::fail $gatename "$cell: no sg13_lv device in $pex" }
    set lines [sort_caps $lines]
    set fh [open $pex w]; puts -nonewline $fh [join $lines \n]; close $fh
    if {[catch {
        set ext [ext_net_caps [file join $out $cell.ext]]
        set bad [cap_mismatches [spice_net_caps $pex $cell] $ext \
            $limit(pex_net_cap_rel) $limit(pex_net_cap_abs_af)]
    } msg]} { gate::fail $gatename "$cell: $msg" }
    if {[llength $bad]} {
        gate::fail $gatename "$cell: capacitance of [llength $bad] net(s) not as in Magic's .ext: [join [lrange $bad 0 5] {; }]"
    }
    return "$cell: $devices devices, [llength [lsearch -all -regexp $lines {^C}]] capacitors, capacitance of all [dict size $ext] nets as in the .ext"
}

proc pex::main {argv} {
    variable gatename; variable build; variable kitdir; variable magic; variable rc; variable limit
    set o [gate::opts $argv {spec}]
    set build [dict get $o build]
    set gatename [expr {[dict exists $o kit] ? "pex_kit" : "pex"}]
    set gate::current $gatename
    # What the run judges, from the specification, before any tool runs: the project's cells
    # (gate::cells: an empty pins table fails, an unknown -cell name stops the run) and, on a run over
    # the whole specification, the kit cells of every built row of the kit_cells table.
    if {[dict exists $o kit]} {
        set cells {}
        set kitcells [dict get $o kit]
    } else {
        set cells [gate::cells $o]
        set kitcells {}
        if {[dict get $o cell] eq ""} {
            if {[catch {spec::table kit_cells} rows]} { gate::fail $gatename $rows }
            # One extraction per kit cell, however many project cells its row sets it beside.
            foreach r $rows {
                if {[dict get $r status] eq "built" && [dict get $r kit_cell] ni $kitcells} { lappend kitcells [dict get $r kit_cell] }
            }
            if {![llength $kitcells]} {
                gate::fail $gatename "the specification's kit_cells table lists no built kit cell ([llength $rows] row(s)): the kit cells measured beside the project's are not extracted"
            }
        }
    }
    foreach lim {pex_net_cap_rel pex_net_cap_abs_af} {
        if {[catch {spec::limit $lim} v]} { gate::fail $gatename $v }
        set limit($lim) $v
    }
    set magic [gate::require_tool $gatename magic]
    if {![info exists ::env(PDK_ROOT)]} { gate::fail $gatename "PDK_ROOT is not set" }
    set kitdir [file join $::env(PDK_ROOT) ihp-sg13g2]
    set rc [gate::require_file $gatename [file join $kitdir libs.tech magic ihp-sg13g2.magicrc]]
    set details {}
    foreach c $cells { lappend details [extract $c 0] }
    foreach k $kitcells { lappend details [extract $k 1] }
    gate::pass $gatename [join $details "; "]
}

if {[info script] eq $::argv0} { pex::main $argv }
