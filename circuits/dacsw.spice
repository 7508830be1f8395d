* DAC switch pair for one capacitor plate
.subckt dacsw plate refp refn d db ph vdd vss

* gating
XMna1 enpb d  na1 vss sg13_lv_nmos w=0.5u l=0.13u
XMna2 na1  ph vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpa1 enpb d  vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMpa2 enpb ph vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMni1 enp enpb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpi1 enp enpb vdd vdd sg13_lv_pmos w=1u l=0.13u

XMnb1 ennb db nb1 vss sg13_lv_nmos w=0.5u l=0.13u
XMnb2 nb1  ph vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpb1 ennb db vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMpb2 ennb ph vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMni2 enn ennb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpi2 enn ennb vdd vdd sg13_lv_pmos w=1u l=0.13u

* to refp, PMOS carries the 0.8 V level
XMsp1 plate enp  refp vss sg13_lv_nmos w=1u l=0.13u
XMsp2 plate enpb refp vdd sg13_lv_pmos w=2u l=0.13u

* to refn, NMOS carries the 0.4 V level
XMsn1 plate enn  refn vss sg13_lv_nmos w=2u l=0.13u
XMsn2 plate ennb refn vdd sg13_lv_pmos w=1u l=0.13u
.ends dacsw
