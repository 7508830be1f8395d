* Comparator: decisions on a slow differential ramp, up and then down
.include @header@
.include @netlist@
.options method=gear reltol=1e-4

vsup vdd 0 {vdd}
vss vss 0 0

* ramp about vcmo, each step set while p1 is low
vo2p o2p 0 pwl(@o2p@)
vo2n o2n 0 pwl(@o2n@)

vp1 p1 0 pwl(@p1@)
vp1b p1b 0 pwl(@p1b@)

xcmp o2p o2n p1 p1b d db dout vdd vss comparator
cdout dout 0 20f

.save v(d)
.control
tran 0.2n @stop@ 0 2n
wrdata output.txt v(d)
.endc
.end
