# Citations in the project's own files: no issue of any tracker is named by a bare number ("issue 2",
# "Magic issue 550", "#550"); an issue tracker's entry is cited by its project and title. Every file git
# tracks is read (binary files skipped by a NUL byte), the patches included, except this file, whose
# fault case holds the forms the check must catch.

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
        if {![file isfile $p] || $f eq "tests/test_words.tcl"} continue
        set fh [open $p rb]; set text [read $fh]; close $fh
        if {[string first \x00 $text] >= 0} continue
        incr read
        foreach {n line} [bare_issue_numbers $text] { lappend bad "$f:$n: $line" }
    }
    if {$read < 10} { fail "only $read text files read" }
    if {[llength $bad]} { fail "[llength $bad] line(s): [join [lrange $bad 0 9] { || }]" }
}

fault "the citation check catches a bare issue number in each form, and passes a citation by tracker and title" {
    foreach text {
        "comes after issue 2 is done"
        "Magic issue 550 counts coupling twice"
        "see issue #12"
        "(Magic #550)"
        "fixed in PR 31"
    } {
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
