* inductor2: lumped model of the project's octagonal spiral (cestune/spiral.py gives the same figures)
*
* Geometry as the kit's LVS deck reports it: w, s, d in metres (d across the flats of the innermost turn,
* inner edge), nr_r turns. The metal corner follows the kit's rppd sheet parameter rsh_rppd of
* cornerRES.lib (res_typ 260, res_wcs 286, res_bcs 234), which selects the typical, maximum and minimum
* TopMetal2 and TopMetal1 sheet resistances. rsh_rppd must be defined before this file is read: every
* signoff simulation includes cornerRES.lib ahead of it, and a plain deck needs .param rsh_rppd=260.
* Temperature enters through the first-order coefficients with tnom 27 C.

.subckt inductor2 LA LB SUB w=8u s=2.1u d=60u nr_r=2

* physical constants
.param pi_inductor2 = 3.14159265358979
.param mu0 = 1.25663706e-6
.param eps0 = 8.8541878128e-12
* relative permittivity of the SG13G2 isolators (as cestune/process.py)
.param eps_ox = 4.1
.param tan225 = 0.41421356237

* SG13G2 Process Specification Rev. 1.2, section 2.13: RSTM2 and RSTM1 (min, typ, max) in ohm/sq
.param rs2_min = 0.0075
.param rs2_typ = 0.011
.param rs2_max = 0.0145
.param rs1_min = 0.015
.param rs1_typ = 0.018
.param rs1_max = 0.021
* section 2.13: TC1RSTM2 and TC1RSTM1 in 1/K
.param tc1_tm2 = 3800e-6
.param tc1_tm1 = 3700e-6
* section 2.16: TTM2 and TTM1 in m
.param t_tm2 = 3.0e-6
.param t_tm1 = 2.0e-6
* section 2.16: isolators and metals from the top of Metal1 to the bottom of TopMetal2 in m
.param t_ox = 9.77e-6

* frequency at which the skin branch is fitted (centre of the 1.85 to 2.48 GHz band) and its second point
.param f0 = 2.165e9
.param f1 = 4.33e9

* metal corner from rsh_rppd: 260 typical, 286 maximum, 234 minimum
.param corner_pos = {max(rsh_rppd - 260, 0) / 26}
.param corner_neg = {max(260 - rsh_rppd, 0) / 26}
.param k2 = {(rs2_typ + corner_pos * (rs2_max - rs2_typ) - corner_neg * (rs2_typ - rs2_min)) / rs2_typ}
.param k1 = {(rs1_typ + corner_pos * (rs1_max - rs1_typ) - corner_neg * (rs1_typ - rs1_min)) / rs1_typ}

* geometry
.param pitch = {w + s}
.param d_out = {d + 2 * nr_r * w + 2 * (nr_r - 1) * s}
.param d_avg = {(d + d_out) / 2}
.param fill = {(d_out - d) / (d_out + d)}
* centre-line length of all turns, and TopMetal1 in the crossings and the inner lead up to the outermost turn
.param len_tm2 = {16 * tan225 * (nr_r * (d + w) / 2 + pitch * nr_r * (nr_r - 1) / 2)}
.param len_tm1 = {(nr_r - 1) * (2 * w + s) + (nr_r - 1) * pitch + w}

* Mohan et al., IEEE JSSC 1999, current-sheet expression for an octagon: c1 1.07, c2 2.29, c3 0, c4 0.19
.param l_sheet = {mu0 * nr_r * nr_r * d_avg * 1.07 / 2 * (ln(2.29 / fill) + 0.19 * fill * fill)}
* Greenhouse's bar self inductance, thick bar against a thin strip, summed over the 8 nr_r sides
.param l_thick = {mu0 / (2 * pi_inductor2) * (len_tm2 * ln((w + t_tm2) / w) - 8 * nr_r * t_tm2 / 3)}
.param l_total = {l_sheet - l_thick}

* DC resistances at the typical sheet and 27 C
.param rdc2 = {rs2_typ * len_tm2 / w}
.param rdc1 = {rs1_typ * len_tm1 / w}

* skin factor t / (delta (1 - exp(-t / delta))), delta = sqrt(rho / (pi f mu0)), rho = sheet * thickness
.param delta2_f0 = {sqrt(rs2_typ * t_tm2 / (pi_inductor2 * f0 * mu0))}
.param delta2_f1 = {sqrt(rs2_typ * t_tm2 / (pi_inductor2 * f1 * mu0))}
.param delta1_f0 = {sqrt(rs1_typ * t_tm1 / (pi_inductor2 * f0 * mu0))}
.param delta1_f1 = {sqrt(rs1_typ * t_tm1 / (pi_inductor2 * f1 * mu0))}
.param skin2_f0 = {t_tm2 / (delta2_f0 * (1 - exp(-t_tm2 / delta2_f0)))}
.param skin2_f1 = {t_tm2 / (delta2_f1 * (1 - exp(-t_tm2 / delta2_f1)))}
.param skin1_f0 = {t_tm1 / (delta1_f0 * (1 - exp(-t_tm1 / delta1_f0)))}
.param skin1_f1 = {t_tm1 / (delta1_f1 * (1 - exp(-t_tm1 / delta1_f1)))}

* One R parallel L rung per metal adds the skin excess exactly at f0 and f1 (f1 = 2 f0):
* with x = omega L / R at f0, the real part is R x^2 / (1 + x^2), and the ratio r of the excesses at f1 and f0
* gives x^2 = (4 - r) / (4 (r - 1)).
.param ratio2 = {(skin2_f1 - 1) / (skin2_f0 - 1)}
.param ratio1 = {(skin1_f1 - 1) / (skin1_f0 - 1)}
.param x2 = {sqrt((4 - ratio2) / (4 * (ratio2 - 1)))}
.param x1 = {sqrt((4 - ratio1) / (4 * (ratio1 - 1)))}
.param rskin2 = {rdc2 * (skin2_f0 - 1) * (1 + x2 * x2) / (x2 * x2)}
.param rskin1 = {rdc1 * (skin1_f0 - 1) * (1 + x1 * x1) / (x1 * x1)}
.param lskin2 = {x2 * rskin2 / (2 * pi_inductor2 * f0)}
.param lskin1 = {x1 * rskin1 / (2 * pi_inductor2 * f0)}
* The rungs add a reactance at f0 that scales with the corner and the temperature like their resistance.
* The series inductor takes it off again, with a negative tc1, so that the inductance at f0 stays l_total.
.param lrung2 = {k2 * rskin2 * x2 / ((1 + x2 * x2) * 2 * pi_inductor2 * f0)}
.param lrung1 = {k1 * rskin1 * x1 / ((1 + x1 * x1) * 2 * pi_inductor2 * f0)}
.param lseries = {l_total - lrung2 - lrung1}
.param tc1_series = {-(lrung2 * tc1_tm2 + lrung1 * tc1_tm1) / lseries}

* oxide capacitance of the TopMetal2 turns to the Metal1 shield, half at each end
* area of the turns: 8 tan(22.5 deg) (a_out^2 - a_in^2) for each turn, summed in closed form
.param area_tm2 = {8 * tan225 * nr_r * w * (d + w + pitch * (nr_r - 1))}
.param cend = {eps0 * eps_ox * area_tm2 / t_ox / 2}

.model rtm2_inductor2 r tnom=27 tc1={tc1_tm2}
.model rtm1_inductor2 r tnom=27 tc1={tc1_tm1}

lseries LA n1 {lseries} tc1={tc1_series}
rdc2 n1 n2 rtm2_inductor2 r={rdc2 * k2}
rskin2 n2 n3 rtm2_inductor2 r={rskin2 * k2}
lskin2 n2 n3 {lskin2 * k2} tc1={tc1_tm2}
rdc1 n3 n4 rtm1_inductor2 r={rdc1 * k1}
rskin1 n4 LB rtm1_inductor2 r={rskin1 * k1}
lskin1 n4 LB {lskin1 * k1} tc1={tc1_tm1}
cla LA SUB {cend}
clb LB SUB {cend}
.ends inductor2
