* off-chip Lg with the loss of its Q at the band centre, and the pad
.param lg_r = {6.283185307179586 * fcentre * lg / lg_q}
lg package lgloss {lg}
rlg lgloss rfin {lg_r}
cpad rfin 0 {cpad}
