* off-chip Lg with a loss that rises as the square root of frequency, and the pad
* The loss is a series resistor and six sections of a resistor across an inductor, with their corners at 0.1 to 30
* times the band centre. Together they follow lg_rc sqrt(f / fcentre) within 6 percent from 0.03 to 12 times the
* centre, where lg_rc is the loss of Q lg_q at the centre. The sections add 0.8708 lg_rc of reactance at the centre,
* which is taken off the main inductance so that the whole branch still reads lg there.
.param omega_centre = {6.283185307179586 * fcentre}
.param lg_rc = {omega_centre * lg / lg_q}
.param lg_main = {lg * (1 - 0.8708 / lg_q)}

lg package lgloss0 {lg_main}
rlg lgloss0 lgloss1 {0.1595 * lg_rc}

* sections
rlg1 lgloss1 lgloss2 {0.2605 * lg_rc}
llg1 lgloss1 lgloss2 {0.2605 * lg_rc / (0.1 * omega_centre)}
rlg2 lgloss2 lgloss3 {0.1856 * lg_rc}
llg2 lgloss2 lgloss3 {0.1856 * lg_rc / (0.3 * omega_centre)}
rlg3 lgloss3 lgloss4 {0.6438 * lg_rc}
llg3 lgloss3 lgloss4 {0.6438 * lg_rc / omega_centre}
rlg4 lgloss4 lgloss5 {0.6692 * lg_rc}
llg4 lgloss4 lgloss5 {0.6692 * lg_rc / (3 * omega_centre)}
rlg5 lgloss5 lgloss6 {2.449 * lg_rc}
llg5 lgloss5 lgloss6 {2.449 * lg_rc / (10 * omega_centre)}
rlg6 lgloss6 rfin {0.865 * lg_rc}
llg6 lgloss6 rfin {0.865 * lg_rc / (30 * omega_centre)}

cpad rfin 0 {cpad}
