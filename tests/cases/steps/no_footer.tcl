# size file of a test: t_sae and the latch pair, but no footer
set sizes {
    MISOL {fingers 1 w 0.42 l 0.15}
    MISOR {fingers 1 w 0.42 l 0.15}
    MNL   {fingers 8 w 1.4 l 0.15}
    MNR   {fingers 8 w 1.4 l 0.15}
    MPL   {fingers 4 w 1 l 0.15}
    MPR   {fingers 4 w 1 l 0.15}
}
set figures {
    t_sae_ps 425
}
