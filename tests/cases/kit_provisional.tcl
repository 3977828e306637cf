# provisional sky130A constants, for tests and until hydsa kit writes kits/sky130A.tcl
# Fitted to single-device ngspice runs of the kit's models at W = 1.0, L = 0.15: k,
# alpha and vt over |Vgs| = 1.0 to 1.8 V at |Vds| = 1.8 V, klin at |Vds| = 50 mV, cg
# and cov from op cgg (intrinsic) and cgdo at |Vgs| = 1.8 V, cj and cjsw from capbd with the drain
# reverse-biased by VDD. The mismatch coefficients are the architecture's.
set kit {
    pdk sky130A
    vdd 1.8
    corners {
        tt {
            process tt temp 27
            nfet {vt_v 0.785 k_ua 70.5 alpha 1.115 klin_ua 175 gm_us 210 id_ua 20.3
                  cg_ff_um2 6.81 cov_ff_um 0.246 cj_ff_um2 0.780 cjsw_ff_um 0.0626}
            pfet {vt_v 0.645 k_ua 22.5 alpha 1.49 klin_ua 35.1 gm_us 61.7 id_ua 7.82
                  cg_ff_um2 8.09 cov_ff_um 0.0740 cj_ff_um2 0.469 cjsw_ff_um 0.0861}
        }
        ss_hot {
            process ss temp 125
            nfet {vt_v 0.760 k_ua 51.2 alpha 1.18 klin_ua 113 gm_us 163 id_ua 18.5
                  cg_ff_um2 6.76 cov_ff_um 0.238 cj_ff_um2 0.912 cjsw_ff_um 0.0717}
            pfet {vt_v 0.575 k_ua 19.5 alpha 1.465 klin_ua 29.3 gm_us 73.7 id_ua 14.4
                  cg_ff_um2 8.05 cov_ff_um 0.0718 cj_ff_um2 0.509 cjsw_ff_um 0.0913}
        }
        ff_cold {
            process ff temp -40
            nfet {vt_v 0.790 k_ua 89.5 alpha 1.025 klin_ua 249 gm_us 296 id_ua 26.3
                  cg_ff_um2 6.85 cov_ff_um 0.255 cj_ff_um2 0.639 cjsw_ff_um 0.0524}
            pfet {vt_v 0.680 k_ua 23.6 alpha 1.39 klin_ua 40.4 gm_us 53.0 id_ua 4.89
                  cg_ff_um2 8.13 cov_ff_um 0.0763 cj_ff_um2 0.419 cjsw_ff_um 0.0798}
        }
    }
    mismatch {nfet_mv_um 9.9 pfet_mv_um 8.8 samples 30 seed 1}
}
