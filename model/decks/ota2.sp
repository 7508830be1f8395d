* OTA2 alone: summing-node error against output, gain-bandwidth and noise
.include @header@
.include @netlist@
.options reltol=1e-5 vntol=1e-9

vsup vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 5u

* inputs at vcmi, held by a servo on the differential output, open to .ac and .noise as for OTA1
vtarget target 0 dc 0
bservo hold 0 v=0.05*tanh(2e3*(v(target)-v(outp,outn)))
rhold hold vid 1k noisy=0
chold vid 0 1
binp inph 0 v=0.25+v(vid)/2
binn inn 0 v=0.25-v(vid)/2
vsig inp inph dc 0 ac 1

* output common mode held at vcmo through cmc
bcm cmc 0 v=v(cmref)+0.3*tanh(333*((v(outp)+v(outn))/2-{vdd/2}))

* powered up
vpdb pdb vdd 0

xota inp inn outp outn cmc cmref ibias pdb vdd vss ota2

* p2 load, each side
cloadp outp 0 @load@
cloadn outn 0 @load@

.control
dc vtarget @sweep@
wrdata sweep.txt v(outp,outn) v(vid) (v(outp)+v(outn))/2
@small_signal@
.endc
.end
