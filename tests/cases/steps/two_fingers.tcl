# size file of a test: small sizes whose junctions are worked by hand
set sizes {
    MISOL {fingers 1 w 0.5 l 0.15}
    MISOR {fingers 1 w 0.5 l 0.15}
    MNL   {fingers 2 w 1 l 0.15}
    MNR   {fingers 2 w 1 l 0.15}
    MPL   {fingers 1 w 0.5 l 0.15}
    MPR   {fingers 1 w 0.5 l 0.15}
    MFOOT {fingers 2 w 1 l 0.15}
}
set figures {
    t_sae_ps 300
}
