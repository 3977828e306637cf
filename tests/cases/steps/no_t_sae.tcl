# size file of a test: sizes without t_sae
set sizes {
    MISOL {fingers 1 w 0.42 l 0.15}
    MISOR {fingers 1 w 0.42 l 0.15}
    MNL   {fingers 8 w 1.4 l 0.15}
    MNR   {fingers 8 w 1.4 l 0.15}
    MPL   {fingers 4 w 1 l 0.15}
    MPR   {fingers 4 w 1 l 0.15}
    MFOOT {fingers 2 w 1.4 l 0.15}
}
set figures {
    c_bl_ff {tt 13.521}
}
