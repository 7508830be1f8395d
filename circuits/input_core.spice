* First integrator with its bootstrapped input sampler
.subckt input_core inp inn refp refn vcmi vcmo ibias1 d db p1 p1b p1d p1db p2 p2b p2d p2db o1p o1n oa1p oa1n vdd vss

* input switches, boosted
xswp inp lp p1d p1db vdd vss bootstrap
xswn inn ln p1d p1db vdd vss bootstrap

* feedback DAC on the driven plates
xdacp lp refp refn d db p2d vdd vss dacsw
xdacn ln refp refn db d p2d vdd vss dacsw

* Cs1, bottom plate on the driven side; drawn as 4 units of 250 fF
XCs1p rp lp cap_cmim w=25.82u l=25.82u $ 1 pF, kT/C budget
XCs1n rn ln cap_cmim w=25.82u l=25.82u $ 1 pF

* right plates, sampled to vcmi on p1 and dumped on p2
XMr1p rp p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
XMr1n rn p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
XMr2p rp p2 sn vss sg13_lv_nmos w=1u l=0.13u
XMr2n rn p2 sp vss sg13_lv_nmos w=1u l=0.13u

* Ci1, bottom plate on the OTA output; drawn as 16 units of 250 fF
XCi1p sn o1p cap_cmim w=51.64u l=51.64u $ 4 pF, a1 = 1/4
XCi1n sp o1n cap_cmim w=51.64u l=51.64u $ 4 pF

* OTA1 and its common-mode loop
* The OTA drives oa1p/oa1n, which the top joins to o1p/o1n, so the loop benches can open it there.
xota sp sn oa1p oa1n cmc1 cmref1 ibias1 vdd vss ota1
xcm o1p o1n cmc1 cmref1 vcmo p1 p1b p2 p2b vdd vss cmfb

* wire loads, estimated
Cwlp lp vss 40f
Cwln ln vss 40f
Cwrp rp vss 15f
Cwrn rn vss 15f
Cwsp sp vss 20f
Cwsn sn vss 20f
Cwo1p o1p vss 30f
Cwo1n o1n vss 30f
.ends input_core
