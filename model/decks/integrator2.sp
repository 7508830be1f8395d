* Second integrator: charge per cycle from o1 and from its DAC
.include @header@
.include @netlist@
* Straight to gmin stepping: at ss_cold plain Newton and its fallbacks found no operating point.
.options method=gear reltol=1e-4 noopiter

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

* clock generator, chopping, from a clock that starts high
vclk clk_s 0 @clk@
rclk clk_s clk 50
vchop chop 0 {vdd}
* powered up
vpd pd 0 0

xclk clk chop pd p1 p1b cg_p1d cg_p1db cg_p2 cg_p2b cg_p2d cg_p2db ch chb vdd vss clockgen

* rest state, released and handed to the clock generator as for the first integrator
.subckt rest_hold phase generated rest control
shold phase rest 0 control held
sjoin phase generated control 0 joined
.ends rest_hold
.model held sw vt=-0.6 vh=0 ron=1 roff=1e12
.model joined sw vt=0.6 vh=0 ron=1 roff=1e12
vhandover handover 0 pwl(@handover@)
vrest_p2 rest_p2 0 pwl(@rest_p2@)
vrest_p2b rest_p2b 0 pwl(@rest_p2b@)
vrest_p2d rest_p2d 0 pwl(@rest_p2d@)
vrest_p2db rest_p2db 0 pwl(@rest_p2db@)
vrest_p1d rest_p1d 0 pwl(@rest_p1d@)
vrest_p1db rest_p1db 0 pwl(@rest_p1db@)
xhold_p2 p2 cg_p2 rest_p2 handover rest_hold
xhold_p2b p2b cg_p2b rest_p2b handover rest_hold
xhold_p2d p2d cg_p2d rest_p2d handover rest_hold
xhold_p2db p2db cg_p2db rest_p2db handover rest_hold
xhold_p1d p1d cg_p1d rest_p1d handover rest_hold
xhold_p1db p1db cg_p1db rest_p1db handover rest_hold

vd d 0 pwl(@d@)
vdb db 0 pwl(@db@)

xint2 o1p o1n refp refn vcmi vcmo ibias2 pd d db p1 p1b p1d p1db p2 p2b p2d p2db o2p o2n o2p o2n vdd vss integrator2

.save v(o2p) v(o2n)
.control
tran 0.2n @stop@ 0 1n
wrdata output.txt v(o2p,o2n)
.endc
.end
