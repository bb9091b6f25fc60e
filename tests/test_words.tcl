# Citations in the project's own files: no issue of any tracker is named by a bare number: the word issue,
# bug, ticket, PR or pull request followed by a number (with a space, a hash, a hyphen, a colon or a slash
# between: "issue-N", "magic/issues/N", "pull/N"), or a name followed by a hash and a number ("Magic #N",
# "owner/project#N"). A name followed by a hash and a number is allowed in two contexts only, where it
# is no citation: a repeated key of the views ("key #N") and Tcl's absolute stack level ("uplevel #N",
# "upvar #N"). An issue tracker's entry is cited by its project and title. Every file git tracks is read
# (binary files skipped by a NUL byte), the patches and this file included: the fault case below builds its
# planted forms from numbers at run time, so that no line of this file holds one.

# Words before "#N" that make it no citation (see above).
set hash_contexts {key uplevel upvar}

# The lines of TEXT that name an issue by number: {line-number line}.
proc bare_issue_numbers {text} {
    set hits {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set hit [expr {[regexp -nocase {\m(issues?|bugs?|tickets?|pull requests?|pulls?|PRs?)\s*(no\.?|number)?[\s#/:-]*[0-9]+\M} $line]
                       || [regexp -nocase {\missue[^\n]{0,40}#[0-9]+\M} $line]}]
        if {!$hit} {
            # A name (letters first; digits, dots, slashes, hyphens, underscores after; not the letter of an
            # escape such as \t) then "#N" or " #N".
            foreach {- name} [regexp -all -inline {(?:^|[^A-Za-z0-9_./\\-])([A-Za-z][A-Za-z0-9_./-]*) ?#[0-9]+\M} $line] {
                if {[string tolower $name] ni $::hash_contexts} { set hit 1; break }
            }
        }
        if {$hit} { lappend hits $n [string trim $line] }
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
    # Each planted form with a number put in at run time: N of two digits, D of one.
    set n [expr {6 * 7}]
    set d [expr {10 - 5}]
    foreach text [list "comes after issue $n is done" "Magic issue $n counts coupling twice" "see issue #$n" \
                      "(Magic #$n)" "fixed in PR $n" "bug no. $n" "Magic #$d" "(Magic #$d)" \
                      "RTimothyEdwards/magic#$n" "see RTimothyEdwards/magic #$d" "github.com/RTimothyEdwards/magic/issues/$n" \
                      "magic/issues/$n" "after issue-$d" "pull/$n" "netgen#$d"] {
        if {![llength [bare_issue_numbers $text]]} { fail "not caught: '$text'" }
    }
    foreach text [list \
        "Magic's tracker, RTimothyEdwards/magic, \"extresist converts coupling capacitance to substrate capacitance\"" \
        "views key #$d of a repeated group" "views key #$n of a repeated group" \
        "index_1\[1\] = 0.0966 ns, $d issues of the report" \
        "uplevel #0 \$body" \
        "\\t\\t#$d \$display(...)"] {
        if {[llength [bare_issue_numbers $text]]} { fail "a citation without a number was caught: '$text'" }
    }
}
