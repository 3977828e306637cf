# size file of a test: t_sae, the split and the hand figures the slice benches take
set sizes {}
set figures {
    t_sae_ps 425
    split_mv 100
    access_ps {tt 650.0}
    t_opposed_ps {tt 300.0}
    sae_split_mv {tt 110.0}
    energy_pj {tt 0.5}
    kickback_mv {tt 2.5}
    residual_mv {tt 10.0}
    residual_tau_ps {tt 200.0}
    latch_tau_ps {tt 120.0}
}
