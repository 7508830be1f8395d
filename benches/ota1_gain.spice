* OTA1 differential DC gain against its output swing, common mode held at vcmo

.include ../circuits/ota1.spice
.include ../circuits/gainboost.spice

* supply and bias
vsup vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u

* inputs at the summing-node level, driven differentially by the servo
binp inp 0 v=0.25+v(vid)/2
binn inn 0 v=0.25-v(vid)/2

* The servo sets the input that puts the differential output at the target. Its loop stays closed
* in the transfer analysis, so the open-loop gain is read back from vid/vtarget = 1/(A + 1/100).
* Both servos saturate smoothly, because unbounded ones let .op settle on railed outputs.
vtarget target 0 dc 0
bservo vid 0 v=0.05*tanh(2e3*(v(target)-v(outp,outn)))

* common-mode servo around cmc, a gain of 100 from the output common mode
bcm cmc 0 v=v(cmref)+0.3*tanh(333*((v(outp)+v(outn))/2-{vdd/2}))

* chop state held straight
vch ch 0 0
vchb chb 0 {vdd}
* powered up
vpd pd 0 0
vpdb pdb vdd 0

xota inp inn outp outn cmc cmref ibias ch chb pd pdb vdd vss ota1

.control
* Each analysis starts a new plot, so the constants are kept in a plot of their own.
setplot new
set fixed = $curplot
let vcmo = 0
let target = 0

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

  * a point counts only where both servos hold the outputs within 1 mV
  op
  let {$fixed}.vcmo = v(vdd)/2
  let output_error = abs(v(outp) - v(outn) - {$fixed}.target)
  let cm_error = abs((v(outp) + v(outn))/2 - {$fixed}.vcmo)
  if $side eq 0
    let cmref_error_mv = 1e3*(v(cmc) - v(cmref))
    let supply_ua = -1e6*i(vsup)
    echo "cmref_error_mv = $&cmref_error_mv"
    echo "supply_ua = $&supply_ua"
  end
  if output_error lt 1e-3 and cm_error lt 1e-3
    tf v(vid) vtarget
    let gain = 1/transfer_function - 0.01
    if gain gt 0
      let gain_db = db(gain)
      set gain_$tag = "$&gain_db"
    else
      echo "ota1_gain: gain at $tag is not positive, no figure"
    end
  else
    echo "ota1_gain: outputs not held at $tag, no figure"
  end
end

if $?gain_center
  echo "gain_center_db = $gain_center"
end
if $?gain_pos
  echo "gain_pos_db = $gain_pos"
end
if $?gain_neg
  echo "gain_neg_db = $gain_neg"
end
if $?gain_pos and $?gain_neg
  let gain_swing_db = min($gain_pos, $gain_neg)
  echo "gain_swing_db = $&gain_swing_db"
end
.endc

.end
