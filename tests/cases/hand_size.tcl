# size file of a test: sizes and hand figures
set sizes {MNL {fingers 8 w 1.4 l 0.15}}
set figures {
    c_bl_ff {tt 13.521 ss_hot 14.007}
    t_bl_split_ps {tt 9.66 ss_hot 13.65}
}
