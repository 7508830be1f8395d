* skodel clock generator, phase order, nonoverlap and chop timing at the top level
.include ../circuits/skodel.spice
* Trapezoidal integration: against gear the same edges to 1 ps, in a fifth less time.
.options method=trap reltol=1e-4

* powered up
vpd pd 0 0

xdut inp inn refp refn vcmi vcmo ibias1 ibias2 clk chop pd dout vdd vss skodel

* supply ramp and bias currents
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
ibias1 vdd ibias1 pwl(0 0 1u 10u)
ibias2 vdd ibias2 pwl(0 0 1u 5u)

* inputs and references, ramped with the supply
* Levels applied while the supply is still at 0 V forward-bias junctions into the wells, and the
* operating point at t = 0 then fails at ss_cold.
vinp inps 0 pwl(0 0 1u 0.6)
vinn inns 0 pwl(0 0 1u 0.6)
rinp inps inp 50
rinn inns inn 50
vrefp refps 0 pwl(0 0 1u 0.8)
vrefn refns 0 pwl(0 0 1u 0.4)
rrefp refps refp 20
rrefn refns refn 20
vcmi vcmis 0 pwl(0 0 1u 0.25)
vcmo vcmos 0 pwl(0 0 1u {vdd/2})
rcmi vcmis vcmi 20
rcmo vcmos vcmo 20

* chop mode, on
vchop chops 0 pwl(0 0 1u {vdd})
rchop chops chop 50

* clock from the end of the ramp; the cycle from 1770 ns is measured
vclk clks 0 pulse(0 {vdd} 1u 0.2n 0.2n 195.1n 390.6n)
rclk clks clk 50

cdout dout 0 20f

.save v(vdd) v(xdut.p1) v(xdut.p1d) v(xdut.p2) v(xdut.p2d) v(xdut.ch) v(xdut.chb)

.control
* Without a step limit ngspice takes the 0.1 ns print step as one, four times the cost of 2 ns.
tran 0.1n 2050n 0 2n

let supply = -1
meas tran supply find v(vdd) at=1770n
let lo = 0.1*supply
let hi = 0.9*supply
let found = supply gt 0

* edges of the last cycle, from 1770 ns
* A measure that fails keeps the value it had, so every edge starts at -1 and a missing one leaves no figure.
let p1_fall = -1
let p1d_fall = -1
let p2_fall = -1
let p2d_fall = -1
let p1d_off = -1
let p2d_off = -1
let p1_rise = -1
let p2_rise = -1
meas tran p1_fall when v(xdut.p1)=lo fall=1 from=1770n
meas tran p1d_fall when v(xdut.p1d)=hi fall=1 from=1770n
meas tran p2_fall when v(xdut.p2)=lo fall=1 from=1770n
meas tran p2d_fall when v(xdut.p2d)=hi fall=1 from=1770n
meas tran p1d_off when v(xdut.p1d)=lo fall=1 from=1770n
meas tran p2d_off when v(xdut.p2d)=lo fall=1 from=1770n
meas tran p1_rise when v(xdut.p1)=lo rise=1 from=1770n
meas tran p2_rise when v(xdut.p2)=lo rise=1 from=1770n
let found = found and p1_fall gt 0 and p1d_fall gt 0 and p2_fall gt 0 and p2d_fall gt 0
let found = found and p1d_off gt 0 and p2d_off gt 0 and p1_rise gt 0 and p2_rise gt 0

* chop edges of the cycle, either way
* They are searched from 1770 ns, not from the fall of p2, so that an edge ahead of it is seen.
let half = 0.5*supply
let ch_edge = -1
let chb_edge = -1
meas tran ch_edge when v(xdut.ch)=half cross=1 from=1770n
meas tran chb_edge when v(xdut.chb)=half cross=1 from=1770n
let chop_found = found and ch_edge gt 0 and chb_edge gt 0

let order1 = (p1d_fall - p1_fall)*1e9
let order2 = (p2d_fall - p2_fall)*1e9
let gap12 = (p2_rise - p1d_off)*1e9
let gap21 = (p1_rise - p2d_off)*1e9
let order = order1
if order2 lt order
  let order = order2
end
let gap = gap12
if gap21 lt gap
  let gap = gap21
end

let chop_first = ch_edge
let chop_last = chb_edge
if chb_edge lt ch_edge
  let chop_first = chb_edge
  let chop_last = ch_edge
end
let chop_after = (chop_first - p2_fall)*1e9
let chop_before = (p1d_fall - chop_last)*1e9

if found
  echo "order_ns = $&order"
  echo "nonoverlap_ns = $&gap"
else
  echo "clockgen: an edge was not found, no figure"
end
if chop_found
  echo "chop_after_p2_ns = $&chop_after"
  echo "chop_before_p1d_ns = $&chop_before"
else
  echo "clockgen: a chop edge was not found, no chop figure"
end
.endc
.end
