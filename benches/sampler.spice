* skodel sampler: THD of the charge sampled on Cs1, and stress of the bootstrap devices

.param tclk=390.625n
.param tramp=1u
.param fin=9.8k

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
ibias1 vdd ibias1 pwl(0 0 {tramp} 10u)

* input: 9.8 kHz, 0.8 Vpp differential at 0.6 V common mode, from 2 x 50 ohm
* The common mode ramps with the supply, so that every node is at 0 V at t = 0.
vincm incm 0 pwl(0 0 {tramp} 0.6)
vinp inp_s incm sin(0 0.2 {fin})
vinn inn_s incm sin(0 -0.2 {fin})
rinp inp_s inp 50
rinn inn_s inn 50

* chop mode, on
vchop chop_s 0 pwl(0 0 {tramp} {vdd})
rchop chop_s chop 50

* clock from 50 ohm, starts once the supply is up
vclk clk_s 0 pulse(0 {vdd} 1.1u 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclk clk_s clk 50

* powered up
vpd pd 0 0

* clock generator, input core and comparator
* The second integrator is left out and the comparator closes a first-order loop on o1. The charge
* on Cs1 in p1 does not depend on the load of o1, and the run costs about a third less.
xclk clk chop pd p1 p1b p1d p1db p2 p2b p2d p2db ch chb vdd vss clockgen
xin inp inn refp refn vcmi vcmo ibias1 pd d db ch chb p1 p1b p1d p1db p2 p2b p2d p2db o1p o1n o1p o1n vdd vss input_core
xcmp o1p o1n p1 p1b pd d db dout vdd vss comparator
cdout dout 0 20f

* Trapezoidal integration: against gear at the same reltol it read the THD within 0.14 dB at
* ff_cold and ss_cold, with about a quarter fewer Newton iterations. A 1 Tohm shunt on every
* node keeps the supply ramp from stalling: without it, at ff, -40 C and 1.32 V with wcs
* passives, the step collapsed at 0.42 us with the supply at 0.56 V.
.options method=trap reltol=1e-4 rshunt=1e12
* the Cs1 plates and p1d for the samples; every bootstrap node for the stress
.save v(vdd) v(vss) v(inp) v(inn) v(p1d) v(p1db)
.save v(xin.lp) v(xin.ln) v(xin.rp) v(xin.rn)
.save v(xin.xswp_gate) v(xin.xswp_ct) v(xin.xswp_cb) v(xin.xswp_g8)
.save v(xin.xswp_np) v(xin.xswp_hold) v(xin.xswp_nd)
.save v(xin.xswn_gate) v(xin.xswn_ct) v(xin.xswn_cb) v(xin.xswn_g8)
.save v(xin.xswn_np) v(xin.xswn_hold) v(xin.xswn_nd)

.control
set numdgt=12
* 2 us power-up, then one input period (1/9.8 kHz)
* The error control sets the step through the clock edges. The 8 ns limit lets it grow between
* them, where a 2 ns limit held about a third of the time points and moved no sample.
tran 0.5n 104.04u 0 8n

* samples: differential charge on Cs1 (1 pF a side) as p1d starts to fall (90 % of the
* supply), each cycle after 2 us, written as ts/qs line pairs for benches/thd.py
meas tran vdd_v find v(vdd) at=2u
let vth = 0.9*vdd_v
let qd = 1e-12*(v(xin.lp) - v(xin.rp) - v(xin.ln) + v(xin.rn))
let above = v(p1d) gt vth
let npts = length(above)
let falls = (time[1,npts-1] gt 2e-6)*above[0,npts-2]*(1 - above[1,npts-1])
let nfall = mean(falls)*length(falls)
echo "# ts: time of the p1d fall (s), qs: differential charge on Cs1 (C)" > samples.txt
* The charge is found at the crossing itself: a measured time holds only 7 digits, 0.1 ns at
* 100 us, and the charge at a time rounded so far into the edge is off by up to 0.3 mV.
let k = 1
while k <= nfall
  meas tran ts when v(p1d)=$&vth fall=$&k from=2e-6
  meas tran qs find qd when v(p1d)=$&vth fall=$&k from=2e-6
  print ts qs >> samples.txt
  let k = k + 1
end
echo "samples = $&nfall"

* stress: worst over the run after the supply ramp of |Vgs|, |Vgd| and |Vds| of every
* bootstrap device, and |Vgb| while the device is off (NMOS: Vg - min(Vd, Vs) < 0.3 V,
* PMOS: max(Vd, Vs) - Vg < 0.3 V). The device list follows circuits/bootstrap.spice.
let win = time ge 1e-6
define vmx(x, y) ((x + y + abs(x - y))/2)
define vmn(x, y) ((x + y - abs(x - y))/2)
* worst over the window w of |Vgs|, |Vgd|, |Vds|, and of |Vgb| while the device is off
define nst(w, d, g, s, b) vecmax(w*vmx(vmx(abs(g - s), abs(g - d)), vmx(abs(d - s), ((g - vmn(d, s)) lt 0.3)*abs(g - b))))
define pst(w, d, g, s, b) vecmax(w*vmx(vmx(abs(g - s), abs(g - d)), vmx(abs(d - s), ((vmx(d, s) - g) lt 0.3)*abs(g - b))))

* bootstrap nodes of both switches, by the flat names of the extracted core (xswp_gate)
* A node missing from the netlist leaves its vector at the scalar start value, and the length
* check below then withholds the figure, so a renamed node never reads as zero stress.
let gate_p = 0
let ct_p = 0
let cb_p = 0
let g8_p = 0
let np_p = 0
let hold_p = 0
let nd_p = 0
let gate_n = 0
let ct_n = 0
let cb_n = 0
let g8_n = 0
let np_n = 0
let hold_n = 0
let nd_n = 0
let gate_p = v(xin.xswp_gate)
let ct_p = v(xin.xswp_ct)
let cb_p = v(xin.xswp_cb)
let g8_p = v(xin.xswp_g8)
let np_p = v(xin.xswp_np)
let hold_p = v(xin.xswp_hold)
let nd_p = v(xin.xswp_nd)
let gate_n = v(xin.xswn_gate)
let ct_n = v(xin.xswn_ct)
let cb_n = v(xin.xswn_cb)
let g8_n = v(xin.xswn_g8)
let np_n = v(xin.xswn_np)
let hold_n = v(xin.xswn_hold)
let nd_n = v(xin.xswn_nd)
let found = 1
foreach node gate_p ct_p cb_p g8_p np_p hold_p nd_p gate_n ct_n cb_n g8_n np_n hold_n nd_n
  if length($node) ne length(time)
    echo "sampler: bootstrap node $node is missing"
    let found = 0
  end
end

let stress = 0
foreach side p n
  let b_in = v(in$side)
  let b_out = v(xin.l$side)
  let b_on = v(p1d)
  let b_onb = v(p1db)
  let b_vdd = v(vdd)
  let b_vss = v(vss)
  let b_gate = gate_$side
  let b_ct = ct_$side
  let b_cb = cb_$side
  let b_g8 = g8_$side
  let b_np = np_$side
  let b_hold = hold_$side
  let b_nd = nd_$side
  * XMs, NMOS: d in, g gate, s out, b vss
  let sd = nst(win, b_in, b_gate, b_out, b_vss)
  let stress = vmx(stress, sd)
  * XMch, PMOS: d vdd, g gate, s ct, b ct
  let sd = pst(win, b_vdd, b_gate, b_ct, b_ct)
  let stress = vmx(stress, sd)
  * XMcb, NMOS: d cb, g hold, s vss, b vss
  let sd = nst(win, b_cb, b_hold, b_vss, b_vss)
  let stress = vmx(stress, sd)
  * XMhp, PMOS: d hold, g on, s vdd, b vdd
  let sd = pst(win, b_hold, b_on, b_vdd, b_vdd)
  let stress = vmx(stress, sd)
  * XMhn, NMOS: d hold, g on, s vss, b vss
  let sd = nst(win, b_hold, b_on, b_vss, b_vss)
  let stress = vmx(stress, sd)
  * XM8, PMOS: d gate, g g8, s ct, b ct
  let sd = pst(win, b_gate, b_g8, b_ct, b_ct)
  let stress = vmx(stress, sd)
  * XM9, NMOS: d in, g gate, s cb, b vss
  let sd = nst(win, b_in, b_gate, b_cb, b_vss)
  let stress = vmx(stress, sd)
  * XMg, NMOS: d g8, g on, s cb, b vss
  let sd = nst(win, b_g8, b_on, b_cb, b_vss)
  let stress = vmx(stress, sd)
  * XMg2, NMOS: d g8, g gate, s cb, b vss
  let sd = nst(win, b_g8, b_gate, b_cb, b_vss)
  let stress = vmx(stress, sd)
  * XM12, PMOS: d g8, g np, s vdd, b vdd
  let sd = pst(win, b_g8, b_np, b_vdd, b_vdd)
  let stress = vmx(stress, sd)
  * XMpr, NMOS: d gate, g vdd, s np, b vss
  let sd = nst(win, b_gate, b_vdd, b_np, b_vss)
  let stress = vmx(stress, sd)
  * XMdis, NMOS: d np, g hold, s nd, b vss
  let sd = nst(win, b_np, b_hold, b_nd, b_vss)
  let stress = vmx(stress, sd)
  * XMdis2, NMOS: d nd, g onb, s vss, b vss
  let sd = nst(win, b_nd, b_onb, b_vss, b_vss)
  let stress = vmx(stress, sd)
  * XMnp, PMOS: d np, g onb, s vdd, b vdd
  let sd = pst(win, b_np, b_onb, b_vdd, b_vdd)
  let stress = vmx(stress, sd)
  * XMnp2, PMOS: d np, g hold, s vdd, b vdd
  let sd = pst(win, b_np, b_hold, b_vdd, b_vdd)
  let stress = vmx(stress, sd)
end
if found
  echo "stress_v = $&stress"
else
  echo "sampler: no stress figure"
end
.endc

.end
