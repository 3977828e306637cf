# size file of a test: t_sae 400 ps, the hand split at t_sae and the hand capacitances of the restore
set sizes {MNL {fingers 8 w 1.4 l 0.15}}
set figures {
    t_sae_ps 400
    c_bl_ff {tt 10.0}
    c_dl_ff {tt 5.0}
    c_read_ff {tt 25.0}
    t_split_ps {tt 320.0}
    sae_split_core_mv {tt 120.0}
    pre_gate_fc {tt 5.0}
}
