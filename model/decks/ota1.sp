* OTA1 alone: summing-node error against output, gain-bandwidth, input capacitance and noise
.include @header@
.include @root@/circuits/ota1.spice
.include @root@/circuits/gainboost.spice
.options reltol=1e-5 vntol=1e-9

vsup vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u

* inputs at vcmi, held by a servo on the differential output
* The hold reaches the inputs through 1 kohm into 1 F, so .dc and .op see it while .ac and
* .noise see the OTA open. The resistor is noiseless, since a tie's own noise would swamp the
* OTA's (Design review, R3-8); the behavioural sources make no noise.
* The servo's gain is 1 near its target and bounded at 50 mV: at a gain of 100 the loop gain
* reached 1e6 and .op found no solution from zero at ff_cold, with the gate choppers in place.
vtarget target 0 dc 0
bservo hold 0 v=0.05*tanh(20*(v(target)-v(outp,outn)))
rhold hold vid 1k noisy=0
chold vid 0 1
binp inph 0 v=0.25+v(vid)/2
binn inn 0 v=0.25-v(vid)/2
vsig inp inph dc 0 ac 1

* output common mode held at vcmo through cmc
bcm cmc 0 v=v(cmref)+0.3*tanh(333*((v(outp)+v(outn))/2-{vdd/2}))

* chop state held straight
vch ch 0 0
vchb chb 0 {vdd}
* powered up
vpd pd 0 0
vpdb pdb vdd 0

xota inp inn outp outn cmc cmref ibias ch chb pd pdb vdd vss ota1

* p2 load: Ci1 in series with Cs1, and a CMFB sense capacitor
cloadp outp 0 0.95p
cloadn outn 0 0.95p

* unit capacitors of Ci1 (16 of them) and of Ci2, for their values at the corner
vunit1 unit1 0 dc 0 ac 1
xunit1 unit1 0 cap_cmim w=12.855u l=12.855u
vunit2 unit2 0 dc 0 ac 1
xunit2 unit2 0 cap_cmim w=20u l=20u

.control
dc vtarget @sweep@
wrdata sweep.txt v(outp,outn) v(vid) (v(outp)+v(outn))/2
@small_signal@
.endc
.end
