.include logen.spice
.include mixer.spice

.subckt lo_mixer ip in qp qn clkp clkn en vcm rfp rfn ibias vdd vss

* LO GENERATOR AND MIXER
xlo clkp clkn en lo0 lo1 lo2 lo3 vdd vss logen
xmx ip in qp qn lo0 lo1 lo2 lo3 en vcm rfp rfn ibias vdd vss mixer

* SWITCH ROW DUMMIES
* Every terminal on vss, as drawn at both ends of the switch row so that the outer switches see the
* same neighbours as the inner ones.
xdum_l vss vss vss vss sg13_lv_nmos w=48u l=0.13u ng=24   ; one switch's size
xdum_r vss vss vss vss sg13_lv_nmos w=48u l=0.13u ng=24
.ends lo_mixer
