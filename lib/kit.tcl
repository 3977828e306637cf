# device constants from the kit's models

proc hydsa::kit {options} {
    fail kit "not written yet"
}
