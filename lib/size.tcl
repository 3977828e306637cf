# hand sizing of sa_col4

proc hydsa::size {options} {
    fail size "not written yet"
}
