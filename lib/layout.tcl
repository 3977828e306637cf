# Magic layout of sa_col4

proc hydsa::layout {options} {
    fail layout "not written yet"
}
