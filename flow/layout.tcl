# Step "layout": runs each cell's Magic Tcl script (cells/C/C.tcl) headless to draw the cell from
# scratch, and writes build/cells/C/C.{mag,gds,lef} and C.magdrc (Magic's own DRC count, a report;
# the sign-off DRC is flow/drc.tcl). The gate checks what the row needs: the prBoundary is
# row_height tall and a whole number of sites wide, from the GDS that Magic wrote.
# Usage: tclsh flow/layout.tcl ?-cell C? ?-root DIR? ?-build DIR?
source [file join [file dirname [info script]] gate.tcl]
source [file join [file dirname [info script]] spec.tcl]
set o [gate::opts $argv]
set root [dict get $o root]
set cells [spec::step_cells $o]

set magic [gate::require_tool layout magic]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
if {![info exists ::env(PDK_ROOT)]} { gate::fail layout "PDK_ROOT is not set" }
set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
gate::require_file layout $rc

set height [spec::limit cell_height]
set site [spec::limit cell_width_multiple]
set details {}
foreach cell $cells {
    set script [gate::require_file layout [file join $root cells $cell $cell.tcl]]
    set out [file join [dict get $o build] cells $cell]
    file mkdir $out
    foreach ext {gds lef mag magdrc} { file delete -force [file join $out $cell.$ext] }
    set run [file join $out run_magic.tcl]
    set fh [open $run w]
    puts $fh "set ::flowdir [list [file join $root flow]]"
    puts $fh "set ::outdir [list $out]"
    puts $fh "if {\[catch {source [list $script]} err\]} { puts \"DRAW-ERROR: \$err\"; puts \$::errorInfo; quit -noprompt }"
    puts $fh "quit -noprompt"
    close $fh
    lassign [gate::run $magic -dnull -noconsole -rcfile $rc $run] code log
    set fh [open [file join $out magic.log] w]; puts $fh $log; close $fh
    if {[regexp {DRAW-ERROR: ([^\n]*)} $log -> err]} { gate::fail layout "$cell: the layout script failed: $err" }
    foreach ext {gds lef mag} { gate::require_file layout [file join $out $cell.$ext] }
    # Read the prBoundary (189/4) back from the GDS.
    lassign [gate::run $python -c "
import klayout.db as db, sys
ly = db.Layout(); ly.read(sys.argv\[1\])
c = ly.cell(sys.argv\[2\])
if c is None: print('NOCELL'); sys.exit(1)
li = ly.find_layer(189, 4)
b = c.bbox_per_layer(li) if li is not None else db.Box()
print('BOX %.4f %.4f %.4f %.4f' % (b.left*ly.dbu, b.bottom*ly.dbu, b.right*ly.dbu, b.top*ly.dbu) if not b.empty() else 'NOBOX')
" [file join $out $cell.gds] $cell] code box
    if {![regexp {BOX (\S+) (\S+) (\S+) (\S+)} $box -> x1 y1 x2 y2]} {
        gate::fail layout "$cell: no prBoundary (189/4) in the GDS ($box)"
    }
    set w [expr {$x2 - $x1}]; set hh [expr {$y2 - $y1}]
    if {abs($x1) > 1e-6 || abs($y1) > 1e-6} { gate::fail layout "$cell: prBoundary does not start at 0,0 ($x1 $y1)" }
    if {abs($hh - $height) > 1e-6} { gate::fail layout "$cell: height $hh um, the specification's cell_height is $height" }
    set n [expr {$w / $site}]
    if {abs($n - round($n)) > 1e-6} { gate::fail layout "$cell: width $w um is not a multiple of cell_width_multiple $site" }
    regexp {magic_drc (\d+)} $log -> mdrc
    lappend details "$cell ${w}x${hh} um, Magic DRC count [expr {[info exists mdrc] ? $mdrc : {?}}]"
}
gate::pass layout [join $details "; "]
