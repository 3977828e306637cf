# Hand equations for sizing sa_col4

namespace eval hydsa::eq {
    # Pelgrom coefficients of SKY130 1.8 V devices, for the threshold difference of a pair
    variable avt_mv_um {nfet 9.9 pfet 8.8}
}

# gate area of one device of a pair in um^2, from a size dict {fingers N w W l L}
proc hydsa::eq::gate_area {size} {
    foreach key {fingers w l} {
        if {![dict exists $size $key]} {
            error "size $size has no $key"
        }
        if {!([dict get $size $key] > 0)} {
            error "size $size: $key must be positive"
        }
    }
    return [expr {[dict get $size fingers] * [dict get $size w] * double([dict get $size l])}]
}

# sigma of the threshold difference of a pair in mV
proc hydsa::eq::pair_sigma_mv {type size} {
    variable avt_mv_um
    if {![dict exists $avt_mv_um $type]} {
        error "no Pelgrom coefficient for $type"
    }
    return [expr {[dict get $avt_mv_um $type] / sqrt([gate_area $size])}]
}

# 3 sigma input offset of a cross-coupled latch in mV. The pfet pair is referred to the
# nfet gates through gm_ratio, the gm of one whole pfet over that of one whole nfet.
proc hydsa::eq::latch_offset_3sigma_mv {nfet pfet gm_ratio} {
    if {!($gm_ratio >= 0)} {
        error "gm ratio $gm_ratio must not be negative"
    }
    set sigma_n [pair_sigma_mv nfet $nfet]
    set sigma_p [pair_sigma_mv pfet $pfet]
    return [expr {3.0 * sqrt($sigma_n ** 2 + ($gm_ratio * $sigma_p) ** 2)}]
}
