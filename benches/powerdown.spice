* skodel modulator, power-up in power-down, then wake-up at a DC input of 0.5 FS
.include ../circuits/skodel.spice

.param tclk=390.625n
.param tramp=1u
.param tpd=3.1125u
.param vin_diff=0.2

* supply and references, ramped together
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0
vrefp refp_s 0 pwl(0 0 {tramp} 0.8)
vrefn refn_s 0 pwl(0 0 {tramp} 0.4)
vvcmi vcmi_s 0 pwl(0 0 {tramp} 0.25)
vvcmo vcmo_s 0 pwl(0 0 {tramp} {vdd/2})
rrefp refp_s refp 20
rrefn refn_s refn 20
rvcmi vcmi_s vcmi 20
rvcmo vcmo_s vcmo 20

* power-down from t = 0 until tpd
* The bias generator outside stops in power-down, so the bias sources follow pd. They draw
* from vdd, so the supply current counts them.
vpd pd_s 0 pwl(0 0 {tramp} {vdd} {tpd} {vdd} {tpd+0.2n} 0)
rpd pd_s pd 50
ibias1 vdd ibias1 pwl(0 0 {tpd} 0 {tpd+1n} 10u)
ibias2 vdd ibias2 pwl(0 0 {tpd} 0 {tpd+1n} 5u)

* differential DC input from 2 x 50 ohm
vinp inp_s 0 pwl(0 0 {tramp} {0.6+vin_diff/2})
vinn inn_s 0 pwl(0 0 {tramp} {0.6-vin_diff/2})
rinp inp_s inp 50
rinn inn_s inn 50

* chop mode, on
vchop chop_s 0 pwl(0 0 {tramp} {vdd})
rchop chop_s chop 50

* The clock runs through the power-down, the harder case for its current. pd falls 50 ns
* into a high half period, when group 2 would wake first without the clock generator's latches.
vclk clk_s 0 pulse(0 {vdd} {1.5u} 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclk clk_s clk 50

xdut inp inn refp refn vcmi vcmo ibias1 ibias2 clk chop pd dout vdd vss skodel
cdout dout 0 20f

.options method=trap reltol=1e-4
.save v(vdd) v(pd) v(dout) i(vsup) i(vrefp) i(vrefn) i(vvcmi) i(vvcmo) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(vcmo)
+ v(xdut.p1) v(xdut.p1d) v(xdut.p2) v(xdut.p2d)

.control
let tclk = 390.625e-9
let tpd = 3.1125e-6
let tstop = tpd + 8e-6
tran 0.5n $&tstop 0 2n
meas tran vdd_v find v(vdd) at=$&tpd
let half = vdd_v/2

* current in power-down over the two cycles before pd falls: vdd with both bias sources, and
* whatever the parked nodes draw from or push into the four references
let t_a = tpd - 2*tclk
meas tran i_pd avg i(vsup) from=$&t_a to=$&tpd
meas tran i_refp avg i(vrefp) from=$&t_a to=$&tpd
meas tran i_refn avg i(vrefn) from=$&t_a to=$&tpd
meas tran i_vcmi avg i(vvcmi) from=$&t_a to=$&tpd
meas tran i_vcmo avg i(vvcmo) from=$&t_a to=$&tpd
let i_refs = abs(i_refp) + abs(i_refn) + abs(i_vcmi) + abs(i_vcmo)
let pd_current_ua = (-i_pd + i_refs)*1e6
let pd_reference_ua = i_refs*1e6
echo "pd_current_ua = $&pd_current_ua"
echo "pd_reference_ua = $&pd_reference_ua"

* phases and dout in power-down, highest level over the same cycles
let phases = (v(xdut.p1) + v(xdut.p2) + abs(v(xdut.p1) - v(xdut.p2)))/2
let phases_d = (v(xdut.p1d) + v(xdut.p2d) + abs(v(xdut.p1d) - v(xdut.p2d)))/2
meas tran phase_max max phases from=$&t_a to=$&tpd
meas tran phase_d_max max phases_d from=$&t_a to=$&tpd
meas tran dout_max max v(dout) from=$&t_a to=$&tpd
let pd_phase_mv = phase_max*1e3
let pd_delayed_phase_mv = phase_d_max*1e3
let pd_dout_mv = dout_max*1e3
echo "pd_phase_mv = $&pd_phase_mv"
echo "pd_delayed_phase_mv = $&pd_delayed_phase_mv"
echo "pd_dout_mv = $&pd_dout_mv"

* first phases after pd falls: p1 must end before p2 first rises
* A measure that fails keeps the value set ahead of it, so a missing edge gives no figure.
let p1_fall = 0
let p2_rise = 0
meas tran p1_fall when v(xdut.p1)=$&half fall=1 from=$&tpd
meas tran p2_rise when v(xdut.p2)=$&half rise=1 from=$&tpd
if p1_fall gt 0 and p2_rise gt 0
  let wake_p1_first_ns = (p2_rise - p1_fall)*1e9
  echo "wake_p1_first_ns = $&wake_p1_first_ns"
end

* wake-up from the fall of pd: last time either output common mode is outside 20 mV of vcmo or
* any integrator output is within 0.25 V of a rail, read at the end of every half period
* as the start-up figure is
let cm1_dev = abs((v(xdut.o1p) + v(xdut.o1n))/2 - v(vcmo))
let cm2_dev = abs((v(xdut.o2p) + v(xdut.o2n))/2 - v(vcmo))
let low1 = (v(xdut.o1p) + v(xdut.o1n) - abs(v(xdut.o1p) - v(xdut.o1n)))/2
let high1 = (v(xdut.o1p) + v(xdut.o1n) + abs(v(xdut.o1p) - v(xdut.o1n)))/2
let low2 = (v(xdut.o2p) + v(xdut.o2n) - abs(v(xdut.o2p) - v(xdut.o2n)))/2
let high2 = (v(xdut.o2p) + v(xdut.o2n) + abs(v(xdut.o2p) - v(xdut.o2n)))/2
let half_period = tclk/2
let tk = 1.5e-6 + ceil((tpd - 1.5e-6)/half_period)*half_period - 5e-9
let t_out = tpd
while tk < tstop
  meas tran c1 find cm1_dev at=$&tk
  meas tran c2 find cm2_dev at=$&tk
  meas tran l1 find low1 at=$&tk
  meas tran h1 find high1 at=$&tk
  meas tran l2 find low2 at=$&tk
  meas tran h2 find high2 at=$&tk
  if c1 gt 0.02 or c2 gt 0.02 or l1 lt 0.25 or l2 lt 0.25 or h1 gt vdd_v - 0.25 or h2 gt vdd_v - 0.25
    let t_out = tk
  end
  let tk = tk + half_period
end
if t_out lt tstop - tclk
  let wake_us = (t_out + half_period - tpd)*1e6
  echo "wake_us = $&wake_us"
end
.endc

.end
