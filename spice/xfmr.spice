* Lumped model of the tank transformer, after Section II and Fig. 1 of "Performance
* Investigation of Different Topologies of 1-100 GHz on-chip Transformers using 130 nm
* SiGe BiCMOS". Ideal R, L, C and K are used because the PDK has no transformer device.

.subckt xfmr p1 p2 pct s1 s2 sct sub rsheet=0.0285

* Winding resistance is set for Q 12 (primary) and 10 (secondary) at 2.45 GHz and 27 C. It
* carries the met5 temperature coefficients of sky130_fd_pr__res_generic_m5, which are
* referred to 30 C, so the values below hold at 30 C. rsheet is the met5 sheet resistance
* of the corner (the kit's rm5, 0.0285 ohm/sq typical), and the windings scale with it.
.model xfmr_met5 r tc1=3.5e-3 tc2=-7.5e-7 tnom=30

* PRIMARY WINDING
* Single met5 turn about 450 um across, 14 um wide, 1490 um long, tapped at pct. The
* geometry sets the capacitances and substrate elements only.
Lpa p1 npa 0.6722n
Rpa npa pct xfmr_met5 r={0.926 * rsheet / 0.0285}
Rpb pct npb xfmr_met5 r={0.926 * rsheet / 0.0285}
Lpb npb p2 0.6722n
Cp p1 p2 13f                   $ eq. (4), 14 x 14 um met4 underpass 0.5 um below met5

* SECONDARY WINDING
* Single met5 turn inside the primary, 10 um wide, 930 um long, tapped at sct.
Lsa s1 nsa 0.3590n
Rsa nsa sct xfmr_met5 r={0.60 * rsheet / 0.0285}
Rsb sct nsb xfmr_met5 r={0.60 * rsheet / 0.0285}
Lsb nsb s2 0.3590n
Cs s1 s2 7f                    $ eq. (4), 10 x 10 um underpass

* COUPLING
* The halves of one turn face each other with opposite currents and couple weakly. A
* half couples to the far half of the other winding as weakly, and to its near half by
* the rest of K. The inductors alone give (0.722 + 0.1) / (1 + 0.1) = 0.747, and the
* capacitances bring K to 0.750 at 2.45 GHz.
Kp Lpa Lpb 0.1
Ks Lsa Lsb 0.1
Kaa Lpa Lsa 0.722
Kbb Lpb Lsb 0.722
Kab Lpa Lsb 0.1
Kba Lpb Lsa 0.1

* Sidewalls side by side at 3 um over 750 um, doubled for fringe, split between the ends
Cps1 p1 s1 10f
Cps2 p2 s2 10f

* OXIDE AND SUBSTRATE
* Eqs. (5) to (7) with oxide 5.37 um thick under met5, Csi 0.01 fF/um2, Gsi 1e-7 S/um2.
* Primary w l = 20860 um2, secondary 9300 um2.
Coxp1 p1 bp1 67f
Coxp2 p2 bp2 67f
Rsbp1 bp1 sub 959
Rsbp2 bp2 sub 959
Csbp1 bp1 sub 104f
Csbp2 bp2 sub 104f

Coxs1 s1 bs1 30f
Coxs2 s2 bs2 30f
Rsbs1 bs1 sub 2150
Rsbs2 bs2 sub 2150
Csbs1 bs1 sub 47f
Csbs2 bs2 sub 47f

.ends xfmr
