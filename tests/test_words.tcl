# Citations in the project's own files: no issue of any tracker is named by a bare number (the word
# issue, bug, ticket or PR followed by a number, or a name followed by a hash and a number); an issue
# tracker's entry is cited by its project and title. Every file git tracks is read (binary files skipped
# by a NUL byte), the patches and this file included: the fault case below builds its planted forms from
# a number at run time, so that no line of this file holds one.

# The lines of TEXT that name an issue by number: {line-number line}.
proc bare_issue_numbers {text} {
    set hits {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp -nocase {\m(issue|issues|bug|ticket|pull request|PR)\s*(no\.?|number)?\s*#?\s*[0-9]+\M} $line]
            || [regexp -nocase {\missue[^\n]{0,40}#[0-9]+\M} $line]
            || [regexp {\m[A-Za-z]+ #[0-9]{2,}\M} $line]} {
            lappend hits $n [string trim $line]
        }
    }
    return $hits
}

gate "no tracked file names an issue by a bare number" {
    set files [split [exec git -C $::tl::root ls-files] \n]
    if {[llength $files] < 10} { fail "git ls-files listed [llength $files] files" }
    set bad {}; set read 0
    foreach f $files {
        set p [file join $::tl::root $f]
        if {![file isfile $p]} continue
        set fh [open $p rb]; set text [read $fh]; close $fh
        if {[string first \x00 $text] >= 0} continue
        incr read
        foreach {n line} [bare_issue_numbers $text] { lappend bad "$f:$n: $line" }
    }
    if {$read < 10} { fail "only $read text files read" }
    if {[llength $bad]} { fail "[llength $bad] line(s): [join [lrange $bad 0 9] { || }]" }
}

fault "the citation check catches a bare issue number in each form, and passes a citation by tracker and title" {
    # Each planted form with the number N put in at run time.
    set n [expr {6 * 7}]
    foreach text [list "comes after issue $n is done" "Magic issue $n counts coupling twice" "see issue #$n" \
                      "(Magic #$n)" "fixed in PR $n" "bug no. $n"] {
        if {![llength [bare_issue_numbers $text]]} { fail "not caught: '$text'" }
    }
    foreach text {
        "Magic's tracker, RTimothyEdwards/magic, \"extresist converts coupling capacitance to substrate capacitance\""
        "views key #2 of a repeated group"
        "index_1\[1\] = 0.0966 ns, 2 issues of the report"
    } {
        if {[llength [bare_issue_numbers $text]]} { fail "a citation without a number was caught: '$text'" }
    }
}
