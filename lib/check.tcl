# benches over corners and Monte Carlo

proc hydsa::check {options} {
    fail check "not written yet"
}
