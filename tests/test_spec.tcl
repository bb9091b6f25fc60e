# The specification parses and carries the tables every step reads.
gate "spec tables parse" {
    foreach t {corners row pins liberty limits inventory} { spec::table $t }
}
gate "spec limit lookup fails on a missing name" {
    if {![catch {spec::limit no_such_limit}]} { fail "a missing limit returned a value" }
}
