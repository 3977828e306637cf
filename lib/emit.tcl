# xschem and CACE output

proc hydsa::emit {options} {
    fail emit "not written yet"
}
