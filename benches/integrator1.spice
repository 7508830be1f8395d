* First integrator, settling and offset, loaded by the second integrator

.param tclk=390.625n
.param tramp=1u
.param tclk0=1.1u
.param npulse=10
.param tstep={tclk0+(npulse-2)*tclk+0.75*tclk}

* supply and references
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

* zero input, then a full-scale step in the p2 before the last p1
vinp inp_s 0 pwl(0 0 {tramp} 0.6 {tstep} 0.6 {tstep+1n} 0.8)
vinn inn_s 0 pwl(0 0 {tramp} 0.6 {tstep} 0.6 {tstep+1n} 0.4)
rinp inp_s inp 50
rinn inn_s inn 50

* chop mode, on
vchop chop_s 0 pwl(0 0 {tramp} {vdd})
rchop chop_s chop 50

* clk stops low after npulse cycles, so the last p2 lasts to the end of the run
vclk clk_s 0 pulse(0 {vdd} {tclk0} 0.2n 0.2n {tclk/2-0.2n} {tclk} {npulse})
rclk clk_s clk 50

* decisions alternate 1, 0 from the first cycle; the last cycle, even, has d = 0
* db is taken from the supply so that it starts at 0 V with everything else.
vd d_s 0 pulse(0 {vdd} {tclk0+15n} 0.2n 0.2n {tclk-0.2n} {2*tclk} {npulse/2})
vdb db_s vdd pulse(0 {-vdd} {tclk0+15n} 0.2n 0.2n {tclk-0.2n} {2*tclk} {npulse/2})
rd d_s d 50
rdb db_s db 50

* powered up
vpd pd 0 0

xclk clk chop pd p1 p1b p1d p1db p2 p2b p2d p2db ch chb vdd vss clockgen
xin inp inn refp refn vcmi vcmo ibias1 pd d db ch chb p1 p1b p1d p1db p2 p2b p2d p2db o1p o1n o1p o1n vdd vss input_core
xint2 o1p o1n refp refn vcmi vcmo ibias2 pd d db p1 p1b p1d p1db p2 p2b p2d p2db o2p o2n o2p o2n vdd vss integrator2
xcmp o2p o2n p1 p1b pd dcmp dbcmp dout vdd vss comparator
cdout dout 0 20f

* Trapezoidal integration: against gear at ss_cold the settling read 86.82 against 86.67 ns and
* the offset the same to 0.1 uV, in 18 % less time.
.options method=trap reltol=1e-4
.save v(vdd) v(p1) v(p2) v(o1p) v(o1n)

.control
let tclk = 390.625e-9
let tclk0 = 1.1e-6
let npulse = 10
let tend = tclk0 + (npulse - 1)*tclk + 0.5*tclk + 1e-6
tran 0.2n $&tend 0 1n
meas tran vdd_v find v(vdd) at=$&tclk0
let half = vdd_v/2
let o1d = v(o1p) - v(o1n)

* offset, drift of o1 over 8 cycles of alternating d, read mid-p1
let ta = tclk0 + 1.25*tclk
let tb = ta + 8*tclk
meas tran o1d_a find o1d at=$&ta
meas tran o1d_b find o1d at=$&tb
let offset_mv = (o1d_b - o1d_a)/8*4*1e3
echo "offset_mv = $&offset_mv"

* settling of the full-scale step in the stretched p2
* A measure that fails keeps the value it had, so a missing edge or crossing leaves no figure.
let tp2 = -1
meas tran tp2 when v(p2)=$&half rise=last
if tp2 gt 0
  meas tran o1d_start find o1d at=$&tp2
  let tfinal = tend - 2e-9
  meas tran o1d_final find o1d at=$&tfinal
  let step_v = abs(o1d_final - o1d_start)
  let band = 1e-3*step_v
  let o1d_error = abs(o1d - o1d_final)
  let tsettle = -1
  meas tran tsettle when o1d_error=$&band cross=last from=$&tp2
  echo "step_v = $&step_v"
  if tsettle gt 0
    let settle_ns = (tsettle - tp2)*1e9
    echo "settle_ns = $&settle_ns"
  else
    echo "integrator1: the settling band was not crossed, no figure"
  end
else
  echo "integrator1: no rise of p2 found, no figure"
end
.endc

.end
