* skodel modulator, DC input, power-up from 0 V
.include ../circuits/skodel.spice

.param tclk=390.625n
.param tramp=1u
.param tstart=8u
.param ncount=64
.param vin_diff={input_fs*0.4}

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
ibias2 vdd ibias2 pwl(0 0 {tramp} 5u)

* differential DC input from 2 x 50 ohm
vinp inp_s 0 pwl(0 0 {tramp} {0.6+vin_diff/2})
vinn inn_s 0 pwl(0 0 {tramp} {0.6-vin_diff/2})
rinp inp_s inp 50
rinn inn_s inn 50

* chop mode, on
vchop chop_s 0 pwl(0 0 {tramp} {vdd})
rchop chop_s chop 50

* clock from 50 ohm, starts once the supply is up
vclk clk_s 0 pulse(0 {vdd} {1.5u} 0.2n 0.2n {tclk/2-0.2n} {tclk})
rclk clk_s clk 50

* powered up
vpd pd 0 0

xdut inp inn refp refn vcmi vcmo ibias1 ibias2 clk chop pd dout vdd vss skodel
cdout dout 0 20f

* Trapezoidal integration: against gear it read the same density, headroom within 0.2 mV and
* power within 0.1 %, at about a third less time.
.options method=trap reltol=1e-4
.save v(vdd) v(clk) v(dout) i(vsup) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(vcmo) v(inp_s) v(inn_s)

.control
* the counted window starts on a clock rise after tstart
let tclk = 390.625e-9
let tdelay = 1.5e-6
let ncount = 64
let first = ceil((8e-6 - tdelay)/tclk)
let t0 = tdelay + first*tclk
let t1 = t0 + ncount*tclk
let tstop = t1 + 10e-9
tran 0.5n $&tstop 0 2n
meas tran vdd_v find v(vdd) at=$&t0
let half = vdd_v/2

* ones density, d sampled at each clk fall
let ones = 0
let cycle = 0
while cycle < ncount
  let tk = t0 + (cycle + 0.5)*tclk
  meas tran dk find v(dout) at=$&tk
  if dk gt half
    let ones = ones + 1
  end
  let cycle = cycle + 1
end
let density = ones/ncount
let vin_diff = v(inp_s) - v(inn_s)
meas tran vin_d find vin_diff at=$&t0
let ideal = (1 + vin_d/0.4)/2
let density_error = abs(density - ideal)
echo "ones_density = $&density"
echo "density_error = $&density_error"

* ones density held by the loop's charge balance
* The count moves in steps of 1/64. The first integrator moves a1 (u - v Vref) a cycle, so
* (1 + u/Vref)/2 = ones/N + (y1(end) - y1(start))/(2 a1 Vref N), with y1 read at the end of the
* p2 before the window and of its last p2. That sum is the loop's density without the step.
let o1d = v(xdut.o1p) - v(xdut.o1n)
let t_before = t0 - 3e-9
let t_last = t1 - 3e-9
meas tran o1_before find o1d at=$&t_before
meas tran o1_last find o1d at=$&t_last
let density_fine = density + (o1_last - o1_before)/(2*0.25*0.4*ncount)
echo "ones_density_fine = $&density_fine"

* headroom of both integrators over the counted cycles
meas tran o1p_max max v(xdut.o1p) from=$&t0 to=$&t1
meas tran o1p_min min v(xdut.o1p) from=$&t0 to=$&t1
meas tran o1n_max max v(xdut.o1n) from=$&t0 to=$&t1
meas tran o1n_min min v(xdut.o1n) from=$&t0 to=$&t1
meas tran o2p_max max v(xdut.o2p) from=$&t0 to=$&t1
meas tran o2p_min min v(xdut.o2p) from=$&t0 to=$&t1
meas tran o2n_max max v(xdut.o2n) from=$&t0 to=$&t1
meas tran o2n_min min v(xdut.o2n) from=$&t0 to=$&t1
let o1_low = (o1p_min + o1n_min - abs(o1p_min - o1n_min))/2
let o1_high = (o1p_max + o1n_max + abs(o1p_max - o1n_max))/2
let o2_low = (o2p_min + o2n_min - abs(o2p_min - o2n_min))/2
let o2_high = (o2p_max + o2n_max + abs(o2p_max - o2n_max))/2
let int1_headroom_v = (o1_low + vdd_v - o1_high - abs(o1_low - vdd_v + o1_high))/2
let int2_headroom_v = (o2_low + vdd_v - o2_high - abs(o2_low - vdd_v + o2_high))/2
echo "int1_headroom_v = $&int1_headroom_v"
echo "int2_headroom_v = $&int2_headroom_v"

* start-up from t = 0: last exit of either output common mode from the 20 mV band,
* read at the end of every half period, where the switched-capacitor outputs are defined.
* The edge glitches inside a phase are printed apart as cm_glitch_mv.
let cm1_dev = abs((v(xdut.o1p) + v(xdut.o1n))/2 - v(vcmo))
let cm2_dev = abs((v(xdut.o2p) + v(xdut.o2n))/2 - v(vcmo))
let cm_dev = (cm1_dev + cm2_dev + abs(cm1_dev - cm2_dev))/2
let half_period = tclk/2
let tk = tdelay - 7*half_period - 5e-9
let t_out = 0
while tk < t1
  meas tran cm_k find cm_dev at=$&tk
  if cm_k gt 0.02
    let t_out = tk
  end
  let tk = tk + half_period
end
if t_out lt t1 - half_period
  let startup_us = (t_out + half_period)*1e6
  echo "startup_us = $&startup_us"
end
meas tran cm_glitch max cm_dev from=$&t0 to=$&t1
let cm_glitch_mv = cm_glitch*1e3
echo "cm_glitch_mv = $&cm_glitch_mv"

* power over the counted cycles, bias currents included
meas tran i_avg avg i(vsup) from=$&t0 to=$&t1
let power_mw = -i_avg*vdd_v*1e3
echo "power_mw = $&power_mw"
.endc

.end
