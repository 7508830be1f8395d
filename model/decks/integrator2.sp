* Second integrator: charge per cycle from o1 and from its DAC
.include @header@
.include @netlist@
.options method=gear reltol=1e-4

vsup vdd 0 {vdd}
vss vss 0 0
vrefp refp_s 0 0.8
vrefn refn_s 0 0.4
vvcmi vcmi_s 0 0.25
vvcmo vcmo_s 0 {vdd/2}
rrefp refp_s refp 20
rrefn refn_s refn 20
rvcmi vcmi_s vcmi 20
rvcmo vcmo_s vcmo 20
ibias2 vdd ibias2 5u

* first integrator's output, each level set early in the p1 that samples it
vo1p o1p 0 pwl(@o1p@)
vo1n o1n 0 pwl(@o1n@)

* phases, all switches but p1d closed at the start, as for the first integrator
vp1 p1 0 pwl(@p1@)
vp1b p1b 0 pwl(@p1b@)
vp1d p1d 0 pwl(@p1d@)
vp1db p1db 0 pwl(@p1db@)
vp2 p2 0 pwl(@p2@)
vp2b p2b 0 pwl(@p2b@)
vp2d p2d 0 pwl(@p2d@)
vp2db p2db 0 pwl(@p2db@)
vd d 0 pwl(@d@)
vdb db 0 pwl(@db@)

xint2 o1p o1n refp refn vcmi vcmo ibias2 d db p1 p1b p1d p1db p2 p2b p2d p2db o2p o2n o2p o2n vdd vss integrator2

.save v(o2p) v(o2n)
.control
tran 0.2n @stop@ 0 1n
wrdata output.txt v(o2p,o2n)
.endc
.end
