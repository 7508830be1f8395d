* Comparator: decisions on a slow differential ramp, up and then down
.include @header@
.include @netlist@
.options method=gear reltol=1e-4

vsup vdd 0 {vdd}
vss vss 0 0

* ramp about vcmo, each step set while p1 is low
* Each side is driven through the second integrator's output resistance in p1, so the
* kickback moves o2 as it would in the modulator.
vo2p o2p_s 0 pwl(@o2p@)
vo2n o2n_s 0 pwl(@o2n@)
ro2p o2p_s o2p @resistance@
ro2n o2n_s o2n @resistance@

vp1 p1 0 pwl(@p1@)
vp1b p1b 0 pwl(@p1b@)

* powered up
vpd pd 0 0

xcmp o2p o2n p1 p1b pd d db dout vdd vss comparator
cdout dout 0 20f

.save v(d)
.control
tran 0.2n @stop@ 0 2n
wrdata output.txt v(d)
.endc
.end
