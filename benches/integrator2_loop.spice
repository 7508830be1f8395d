* Second integrator, differential and common-mode loop gain in the p1 and p2 states

* supply, references and bias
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

* static phases, p1 state first
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp1d p1d 0 {vdd}
vp1db p1db 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}
vp2d p2d 0 0
vp2db p2db 0 {vdd}

* decision held at 1
vd d 0 {vdd}
vdb db 0 0

* OTA1 output stand-in
* 2.2 kohm is about 1/gm of OTA1 in its own loop, and 40 fF is its output capacitance at tt.
vo1p o1p_s 0 {vdd/2}
vo1n o1n_s 0 {vdd/2}
ro1p o1p_s o1p 2.2k
ro1n o1n_s o1n 2.2k
co1p o1p vss 40f
co1n o1n vss 40f

* powered up
vpd pd 0 0

* second integrator, its OTA outputs joined to o2p/o2n through the probes
xint2 o1p o1n refp refn vcmi vcmo ibias2 pd d db p1 p1b p1d p1db p2 p2b p2d p2db o2p o2n oa2p oa2n vdd vss integrator2

* loop probes, OTA side first
vprobep oa2p o2p dc 0 ac 0
vproben oa2n o2n dc 0 ac 0
iprobep 0 oa2p dc 0 ac 0
iproben 0 oa2n dc 0 ac 0

* comparator, its decision held at 1 like d
* With equal inputs, .op would leave the StrongARM and the SR latch balanced at their metastable
* points, where the latch gain loads o2 through the input pair. Pulls of 1 kohm at the decided
* levels (sn low in p1, reset high in p2, db low) pick the decided state and carry no current there.
xcmp o2p o2n p1 p1b pd dcmp dbcmp dout vdd vss comparator
cdout dout vss 20f
vdecide decide 0 0
rdecide xcmp.sn decide 1k
rhold dbcmp vss 1k

* DC ties for the operating point
* With the phases held, the summing nodes and the sense node see only capacitors (Design review
* of the plan, DR1). Leakage through 1 Gohm lifts the summing nodes by up to 70 mV at ff_cold.
rsump xint2.sp vcmi 1g
rsumn xint2.sn vcmi 1g
rsense xint2.cmc sense 1g

* sense tie held by a servo inside .op, as in integrator1_loop
* The tie follows the stage's cmref by a smooth-clamped gain of 30 on the output common-mode
* error. Behind 1 Gohm its path ends below 1 kHz, under the sweep.
bsense sense 0 v=v(xint2.cmref)+0.3*tanh(100*((v(o2p)+v(o2n))/2-v(vcmo)))

* Plates between open switches see only capacitors, so .op needs rshunt.
.options rshunt=1e12

.control
* Each analysis starts a new plot, so the supply is kept in a plot of its own.
setplot new
set fixed = $curplot
let supply = @vsup[dc]

foreach state 1 2
  set tag = p$state

  * p2 state
  if $state = 2
    alter vdecide dc = {$fixed}.supply
    alter vp1 dc = 0
    alter vp1b dc = {$fixed}.supply
    alter vp1d dc = 0
    alter vp1db dc = {$fixed}.supply
    alter vp2 dc = {$fixed}.supply
    alter vp2b dc = 0
    alter vp2d dc = {$fixed}.supply
    alter vp2db dc = 0
  end

  op
  let out_cm = (v(o2p) + v(o2n))/2
  let error_mv = 1000*(out_cm - v(vcmo))
  echo "out_cm_{$tag}_v = $&out_cm"
  echo "out_cm_{$tag}_error_mv = $&error_mv"

  * no margin past 20 mV of common-mode error
  if abs(error_mv) lt 20
    * differential loop (sign -1), then common-mode loop (sign 1)
    foreach sign -1 1
      if $sign lt 0
        set prefix = ""
        set phase_n = 180
      else
        set prefix = cm_
        set phase_n = 0
      end

      * Tian probe, voltage then current injection, 0.5 a side
      alter @vprobep[acmag] = 0.5
      alter @vproben[acmag] = 0.5
      alter @vproben[acphase] = $phase_n
      ac dec 40 1k 1g
      set voltage_run = $curplot
      let voltage = v(oa2p) + $sign*v(oa2n)
      let current = i(vprobep) + $sign*i(vproben)
      alter @vprobep[acmag] = 0
      alter @vproben[acmag] = 0
      alter @iprobep[acmag] = 0.5
      alter @iproben[acmag] = 0.5
      alter @iproben[acphase] = $phase_n
      ac dec 40 1k 1g
      let voltage = v(oa2p) + $sign*v(oa2n)
      let current = i(vprobep) + $sign*i(vproben)
      alter @iprobep[acmag] = 0
      alter @iproben[acmag] = 0
      let loop = -1/(1 - 1/(2*({$voltage_run}.current*voltage - {$voltage_run}.voltage*current) + {$voltage_run}.voltage + current))

      * unity crossings
      let gain_db = db(loop)
      let phase = 180/pi*cph(loop)
      let above = gain_db gt 0
      let crossings = 0
      let point = 0
      let last = length(gain_db) - 1
      let at = 0
      while point lt last
        if above[point] ne above[point+1]
          let crossings = crossings + 1
          let at = point
        end
        let point = point + 1
      end

      * a single falling crossing, negative feedback at the low end
      if crossings eq 1 and above[0] eq 1 and abs(phase[0]) lt 90
        let share = gain_db[at]/(gain_db[at] - gain_db[at+1])
        let f_low = real(frequency[at])
        let f_high = real(frequency[at+1])
        let ugf_mhz = exp(ln(f_low) + share*ln(f_high/f_low))/1e6
        let margin = 180 + phase[at] + share*(phase[at+1] - phase[at])
        echo "{$prefix}ugf_{$tag}_mhz = $&ugf_mhz"
        echo "{$prefix}pm_{$tag}_deg = $&margin"
        set {$prefix}pm_$tag = "$&margin"
      else
        echo "no {$prefix}margin in $tag: $&crossings unity crossings"
      end
    end
  else
    echo "no margins in $tag: output common mode off by more than 20 mV"
  end
end

* worse of the two states
if $?pm_p1 and $?pm_p2
  let pm_deg = min($pm_p1, $pm_p2)
  echo "pm_deg = $&pm_deg"
end
if $?cm_pm_p1 and $?cm_pm_p2
  let cm_pm_deg = min($cm_pm_p1, $cm_pm_p2)
  echo "cm_pm_deg = $&cm_pm_deg"
end
.endc

.end
