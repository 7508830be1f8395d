* OTA1 cascode boosters, loop gain and phase margin of each booster loop

.include ../circuits/ota1.spice
.include ../circuits/gainboost.spice

* supply and bias
vsup vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u

* OTA1 opened at the four cascode gates
* chop state held straight
vch ch 0 0
vchb chb 0 {vdd}
* powered up
vpd pd 0 0
vpdb pdb vdd 0
xcore inp inn outp outn cmc cmref ibias ch chb vdd vss vbp rfa rta fa fb ta tb gcn_c gcp_c gpn_c gpp_c ota1_core
xbn fb fa rfa gxb gxa ibias vbp pd vdd vss gainboost_n
xgn gxa gxb gcn gcp ch chb vss vdd vss ota1_gatechop
xbp tb ta rta gyb gya ibias vbp pdb vdd vss gainboost_p
xgp gya gyb gpn gpp ch chb vdd vdd vss ota1_gatechop

* loop probes, booster side first; one loop is opened at a time
vgcn gcn gcn_c dc 0 ac 0
vgcp gcp gcp_c dc 0 ac 0
vgpn gpn gpn_c dc 0 ac 0
vgpp gpp gpp_c dc 0 ac 0
igcn 0 gcn dc 0 ac 0
igcp 0 gcp dc 0 ac 0
igpn 0 gpn dc 0 ac 0
igpp 0 gpp dc 0 ac 0

* integrator feedback as in the p2 state: Ci 4 pF, Cs1 1 pF on each summing node, 0.5 pF load
cip outp inn 4p
cin outn inp 4p
csp inp 0 1p
csn inn 0 1p
clp outp 0 0.5p
cln outn 0 0.5p

* The servos set the operating point through 1 MH chokes, which are shorts in .op and open the
* servo loops above a few hertz. With the input chopper in place, plain Newton from zero
* failed at ss_cold or ff_cold and ngspice fell back to a transient operating point with the
* outputs railed, so .op goes to gmin stepping directly.
.options noopiter
vtarget target 0 dc 0
bservo vid 0 v=0.05*tanh(2e3*(v(target)-v(outp,outn)))
binp inp_dc 0 v=0.25+v(vid)/2
binn inn_dc 0 v=0.25-v(vid)/2
linp inp_dc inp 1meg
linn inn_dc inn 1meg

* common-mode control, sense capacitors as in the CMFB
bcm cm_dc 0 v=v(cmref)+0.3*tanh(333*((v(outp)+v(outn))/2-{vdd/2}))
lcmc cm_dc cmc 1meg
csensep outp cmc 150f
csensen outn cmc 150f

.control
* Each analysis starts a new plot, so the running results are kept in a plot of their own.
setplot new
set fixed = $curplot
let target = 0
let vcmo = 0
let pm_n = 360
let pm_p = 360
let count_n = 0
let count_p = 0

foreach side 0 1 -1
  if $side eq 0
    set tag = center
  end
  if $side gt 0
    set tag = pos
  end
  if $side lt 0
    set tag = neg
  end
  let {$fixed}.target = 0.32*$side
  alter vtarget dc = {$fixed}.target

  * the loops are read only where the servos hold the outputs within 1 mV
  op
  let {$fixed}.vcmo = v(vdd)/2
  let output_error = abs(v(outp) - v(outn) - {$fixed}.target)
  let cm_error = abs((v(outp) + v(outn))/2 - {$fixed}.vcmo)
  if output_error lt 1e-3 and cm_error lt 1e-3
    foreach loop gcn gcp gpn gpp

      * Tian probe, voltage then current injection
      alter @v{$loop}[acmag] = 1
      ac dec 40 10k 10g
      set voltage_run = $curplot
      let voltage = v({$loop})
      let current = i(v{$loop})
      alter @v{$loop}[acmag] = 0
      alter @i{$loop}[acmag] = 1
      ac dec 40 10k 10g
      alter @i{$loop}[acmag] = 0
      let voltage = v({$loop})
      let current = i(v{$loop})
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
        echo "ugf_{$loop}_{$tag}_mhz = $&ugf_mhz"
        echo "pm_{$loop}_{$tag}_deg = $&margin"
        if $loop = gcn or $loop = gcp
          let {$fixed}.count_n = {$fixed}.count_n + 1
          let worst = {$fixed}.pm_n
          if margin lt worst
            let {$fixed}.pm_n = margin
          end
        else
          let {$fixed}.count_p = {$fixed}.count_p + 1
          let worst = {$fixed}.pm_p
          if margin lt worst
            let {$fixed}.pm_p = margin
          end
        end
      else
        echo "no margin of $loop at $tag: $&crossings unity crossings"
      end
    end
  else
    echo "no margins at $tag: outputs not held"
  end
end

* worst of the six loops of each kind
setplot $fixed
if count_n eq 6
  echo "pm_n_deg = $&pm_n"
end
if count_p eq 6
  echo "pm_p_deg = $&pm_p"
end
if count_n eq 6 and count_p eq 6
  let pm_deg = min(pm_n, pm_p)
  echo "pm_deg = $&pm_deg"
end
.endc

.end
