* First integrator, drawn core by its ports: charge per cycle over nine input levels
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
ibias1 vdd ibias1 10u

* input levels, each set early in the p1 that samples it
vinp inp_s 0 pwl(@inp@)
vinn inn_s 0 pwl(@inn@)
rinp inp_s inp 50
rinn inn_s inn 50

* phases, all switches but p1d closed at the start
* With p1, p2 and p2d closed the summing nodes sit at vcmi, the outputs at vcmo and the
* CMFB at its balance, so the operating point at t = 0 is the integrator's rest state.
vp1 p1 0 pwl(@p1@)
vp1b p1b 0 pwl(@p1b@)
vp1d p1d 0 pwl(@p1d@)
vp1db p1db 0 pwl(@p1db@)
vp2 p2 0 pwl(@p2@)
vp2b p2b 0 pwl(@p2b@)
vp2d p2d 0 pwl(@p2d@)
vp2db p2db 0 pwl(@p2db@)
vch ch 0 0
vchb chb 0 {vdd}
vd d 0 pwl(@d@)
vdb db 0 pwl(@db@)

xin inp inn refp refn vcmi vcmo ibias1 d db ch chb p1 p1b p1d p1db p2 p2b p2d p2db o1p o1n o1p o1n vdd vss input_core

.save v(o1p) v(o1n)
.control
tran 0.2n @stop@ 0 1n
wrdata output.txt v(o1p,o1n)
.endc
.end
