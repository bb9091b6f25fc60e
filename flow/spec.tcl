# Reads the tables of docs/spec.md. Every limit, corner and convention the flow and the tests use comes
# from here: a table starts after a line "<!-- table: NAME -->" and is a Markdown table.
#   spec::table NAME      -> list of dicts, one per row, keyed by the header
#   spec::md_table TEXT   -> the rows of the first Markdown table in TEXT, the same way (also read by
#                            flow/unmet.tcl for tests/fixtures/README.md)
#   spec::limit NAME      -> the value of row NAME of table "limits" (error if missing)
#   spec::row TABLE KEY   -> the dict of the row whose first column is KEY (error if missing)
#   spec::value TABLE KEY -> column "value" of that row
#   spec::cells           -> the project's cells (table pins); an error when the table has no row
#   spec::corners         -> the corners (table corners); an error when the table has no row
#   spec::check_cells L   -> L when every name is a cell of the pins table; else an error naming the
#                            unknown names and every known cell
#   spec::cell_row C      -> {cell C kind project|kit ports P function F three_state T} of a cell of the
#                            pins table, or of a kit cell of the kit_cells table (the ports and three_state
#                            of the cells it is beside, its function column's function or, for `same`,
#                            theirs); T is "" for `-` (an output that always drives)
#   spec::cell_function C -> {output OUT inputs {IN ...} expr EXPR three_state T} of cell C (spec::cell_row):
#                            its function "OUT = EXPR"; the inputs are every port but VDD, VSS and OUT,
#                            in port order; an error when the function names a word that is not an
#                            input, or when T is neither "" nor one input
#   spec::release_frac    -> the three_state table's release_frac (the disable time's end); an error when
#                            the row is missing, not a number, or not strictly between 0 and 1
# A missing table, row or column is an error, never a default; so is a table the flow judges that has
# no row (a gate over an empty set fails).
namespace eval spec {
    variable file [file normalize [file join [file dirname [info script]] .. docs spec.md]]
    variable cache {}
}

proc spec::set_file {path} {
    variable file; variable cache
    set file [file normalize $path]
    set cache {}
}

# The rows of the first Markdown table in TEXT: list of dicts keyed by its header (the first line that
# starts with "|"), the separator line skipped. The table ends at the first non-empty line that does not
# start with "|". No table: an empty list. A row with another number of cells than the header is an error.
proc spec::md_table {text} {
    set header {}; set rows {}
    foreach line [split $text \n] {
        set t [string trim $line]
        if {[string index $t 0] ne "|"} {
            if {$header ne "" && $t ne ""} break
            continue
        }
        set cells {}
        foreach c [lrange [split $t |] 1 end-1] { lappend cells [string trim $c] }
        if {$header eq ""} { set header $cells; continue }
        if {[regexp {^[-: |]+$} $t]} continue
        if {[llength $cells] != [llength $header]} {
            error "row has [llength $cells] cells, header has [llength $header]: $t"
        }
        set row {}
        foreach h $header c $cells { dict set row $h $c }
        lappend rows $row
    }
    return $rows
}

# The rows of table NAME from the LINES after its marker.
proc spec::table_rows {name lines} {
    if {[catch {md_table [join $lines \n]} rows]} { error "spec: table $name: $rows" }
    return $rows
}

proc spec::tables {} {
    variable file; variable cache
    if {[dict size $cache]} { return $cache }
    if {![file readable $file]} { error "spec: cannot read $file" }
    set fh [open $file r]; set text [read $fh]; close $fh
    # Each table: the text from its marker line to the next marker (md_table stops at the table's end).
    set tables {}
    set name ""; set body {}
    foreach line [split $text \n] {
        if {[regexp {^<!-- table: ([A-Za-z0-9_]+) -->} $line -> n]} {
            if {$name ne ""} { dict set tables $name [table_rows $name $body] }
            set name $n; set body {}
            continue
        }
        lappend body $line
    }
    if {$name ne ""} { dict set tables $name [table_rows $name $body] }
    set cache $tables
    return $tables
}

proc spec::table {name} {
    set t [tables]
    if {![dict exists $t $name]} { error "spec: no table '$name' in the specification" }
    return [dict get $t $name]
}

proc spec::row {table key} {
    foreach r [table $table] {
        if {[lindex [dict values $r] 0] eq $key} { return $r }
    }
    error "spec: table '$table' has no row '$key'"
}

proc spec::value {table key {column value}} {
    set r [row $table $key]
    if {![dict exists $r $column]} { error "spec: table '$table' has no column '$column'" }
    return [dict get $r $column]
}

# The project's cells: the first column of the pins table, in its order.
proc spec::cells {} {
    set cells {}
    foreach r [table pins] { lappend cells [dict get $r cell] }
    if {![llength $cells]} { error "the specification's pins table lists no cell" }
    return $cells
}

# The corners: the first column of the corners table, in its order.
proc spec::corners {} {
    set out {}
    foreach r [table corners] { lappend out [dict get $r corner] }
    if {![llength $out]} { error "the specification's corners table lists no corner" }
    return $out
}

# NAMES, when each is a cell of the pins table; an error naming the unknown ones and the known cells.
proc spec::check_cells {names} {
    set known [cells]
    set unknown [lmap c $names { if {$c in $known} continue; set c }]
    if {[llength $unknown]} {
        error "unknown cell(s) [join $unknown {, }]: the specification's pins table has [join $known {, }]"
    }
    if {![llength $names]} { error "no cell named" }
    return $names
}

# The project cells a kit cell KIT is set beside: TEXT is the beside column of its kit_cells row, one or
# more cells of the pins table, space-separated, each named once, all with the same ports in order and
# the same function (spaces aside). An error says which of these does not hold. The one reader of that
# column for the characterizer, the re-simulation and the kit comparison.
proc spec::beside_cells {kit text} {
    set besides [regexp -all -inline {\S+} $text]
    if {![llength $besides]} { error "kit cell $kit is set beside no cell: its beside column in the spec's kit_cells table is empty" }
    if {[llength [lsort -unique $besides]] != [llength $besides]} { error "kit cell $kit is set beside a cell named twice: [join $besides {, }]" }
    set known [lmap r [table pins] { dict get $r cell }]
    foreach b $besides {
        if {$b ni $known} { error "kit cell $kit is set beside $b, which the spec's pins table does not list" }
    }
    set first [row pins [lindex $besides 0]]
    foreach b [lrange $besides 1 end] {
        set other [row pins $b]
        if {[join [dict get $other ports]] ne [join [dict get $first ports]]} {
            error "kit cell $kit is set beside [dict get $first cell] and $b, whose ports differ: '[dict get $first ports]', '[dict get $other ports]'"
        }
        if {[string map {" " ""} [dict get $other function]] ne [string map {" " ""} [dict get $first function]]} {
            error "kit cell $kit is set beside [dict get $first cell] and $b, whose functions differ: '[dict get $first function]', '[dict get $other function]'"
        }
        if {[dict get $other three_state] ne [dict get $first three_state]} {
            error "kit cell $kit is set beside [dict get $first cell] and $b, whose three_state inputs differ: '[dict get $first three_state]', '[dict get $other three_state]'"
        }
    }
    return $besides
}

# The row of CELL: a cell of the pins table, or a kit cell of the kit_cells table, which takes the ports
# and three_state of the cells it is beside (spec::beside_cells: the same for all of them) and its own
# function column's function, or theirs when that column says `same`. Returns {cell C kind project|kit
# ports P function F three_state T}, T "" for `-`. A cell in neither table is an error.
proc spec::cell_row {cell} {
    foreach r [table pins] {
        if {[dict get $r cell] ne $cell} continue
        set ts [dict get $r three_state]
        return [dict create cell $cell kind project ports [dict get $r ports] function [dict get $r function] \
            three_state [expr {$ts eq "-" ? "" : $ts}]]
    }
    foreach r [table kit_cells] {
        if {[dict get $r kit_cell] ne $cell} continue
        set besides [beside_cells $cell [dict get $r beside]]
        set first [cell_row [lindex $besides 0]]
        set func [dict get $r function]
        if {$func eq ""} { error "kit cell $cell: its function column in the spec's kit_cells table is empty (`same`, or OUT = EXPR)" }
        if {$func eq "same"} { set func [dict get $first function] }
        return [dict create cell $cell kind kit ports [dict get $first ports] function $func \
            three_state [dict get $first three_state]]
    }
    error "cell '$cell' is in neither the spec's pins table nor its kit_cells table"
}

# The function of CELL (spec::cell_row) as {output OUT inputs {IN ...} expr EXPR three_state T}. The
# function is "OUT = EXPR" (Verilog operators); OUT and the supplies VDD and VSS must be ports; the inputs
# are every other port, in port order; T, when not "", one of the inputs. An error names what does not
# fit, a word of EXPR that is not an input too.
proc spec::cell_function {cell} {
    set row [cell_row $cell]
    set ports [dict get $row ports]
    set func [dict get $row function]
    if {![regexp {^\s*(\w+)\s*=\s*(.+?)\s*$} $func -> output expr]} {
        error "cell $cell: function '$func' is not of the form OUT = EXPR"
    }
    foreach s {VDD VSS} { if {$s ni $ports} { error "cell $cell: port $s missing from '$ports'" } }
    if {$output ni $ports} { error "cell $cell: output $output is not a port ($ports)" }
    set inputs [lmap p $ports { if {$p in [list VDD VSS $output]} continue; set p }]
    foreach w [regexp -all -inline {[A-Za-z_]\w*} $expr] {
        if {$w ni $inputs} { error "cell $cell: the function '$func' names '$w', which is not an input ($inputs)" }
    }
    set ts [dict get $row three_state]
    if {$ts ne "" && $ts ni $inputs} { error "cell $cell: three_state '$ts' is not one of its inputs ($inputs)" }
    return [dict create output $output inputs $inputs expr $expr three_state $ts]
}

proc spec::limit {name} {
    set v [value limits $name]
    if {![string is double -strict $v]} { error "spec: limit '$name' is not a number: '$v'" }
    return $v
}

# The three_state table's release_frac: the fraction of the holding source's current before the enable
# pin's edge at which a disable time ends (the spec's section "Three-state timing"). The one reader of that
# row for the characterizer and the independent re-simulation, which share no other code.
proc spec::release_frac {} {
    set f [value three_state release_frac]
    if {![string is double -strict $f] || $f <= 0 || $f >= 1} {
        error "spec three_state release_frac: '$f' is not a fraction between 0 and 1"
    }
    return $f
}
