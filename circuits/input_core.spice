* First integrator with its bootstrapped input sampler
.subckt input_core inp inn refp refn vcmi vcmo ibias1 pd d db ch chb p1 p1b p1d p1db p2 p2b p2d p2db o1p o1n oa1p oa1n vdd vss

* input switches, boosted
xswp inp lp p1d p1db vdd vss bootstrap
xswn inn ln p1d p1db vdd vss bootstrap

* feedback DAC on the driven plates
xdacp lp refp refn d db p2d vdd vss dacsw
xdacn ln refp refn db d p2d vdd vss dacsw

* Cs1, bottom plate on the driven side, 1 pF a side for the kT/C budget in 4 units of 250 fF
* A 12.855 um unit holds 249.9 fF once the model's perimeter term is counted.
XCs1p_1 rp lp cap_cmim w=12.855u l=12.855u
XCs1p_2 rp lp cap_cmim w=12.855u l=12.855u
XCs1p_3 rp lp cap_cmim w=12.855u l=12.855u
XCs1p_4 rp lp cap_cmim w=12.855u l=12.855u
XCs1n_1 rn ln cap_cmim w=12.855u l=12.855u
XCs1n_2 rn ln cap_cmim w=12.855u l=12.855u
XCs1n_3 rn ln cap_cmim w=12.855u l=12.855u
XCs1n_4 rn ln cap_cmim w=12.855u l=12.855u

* right plates, sampled to vcmi on p1 and dumped on p2
XMr1p rp p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
XMr1n rn p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
XMr2p rp p2 sn vss sg13_lv_nmos w=1u l=0.13u
XMr2n rn p2 sp vss sg13_lv_nmos w=1u l=0.13u

* Ci1, bottom plate on the OTA output, 4 pF a side for a1 = 1/4 in 16 units of 250 fF
XCi1p_1 sn o1p cap_cmim w=12.855u l=12.855u
XCi1p_2 sn o1p cap_cmim w=12.855u l=12.855u
XCi1p_3 sn o1p cap_cmim w=12.855u l=12.855u
XCi1p_4 sn o1p cap_cmim w=12.855u l=12.855u
XCi1p_5 sn o1p cap_cmim w=12.855u l=12.855u
XCi1p_6 sn o1p cap_cmim w=12.855u l=12.855u
XCi1p_7 sn o1p cap_cmim w=12.855u l=12.855u
XCi1p_8 sn o1p cap_cmim w=12.855u l=12.855u
XCi1p_9 sn o1p cap_cmim w=12.855u l=12.855u
XCi1p_10 sn o1p cap_cmim w=12.855u l=12.855u
XCi1p_11 sn o1p cap_cmim w=12.855u l=12.855u
XCi1p_12 sn o1p cap_cmim w=12.855u l=12.855u
XCi1p_13 sn o1p cap_cmim w=12.855u l=12.855u
XCi1p_14 sn o1p cap_cmim w=12.855u l=12.855u
XCi1p_15 sn o1p cap_cmim w=12.855u l=12.855u
XCi1p_16 sn o1p cap_cmim w=12.855u l=12.855u
XCi1n_1 sp o1n cap_cmim w=12.855u l=12.855u
XCi1n_2 sp o1n cap_cmim w=12.855u l=12.855u
XCi1n_3 sp o1n cap_cmim w=12.855u l=12.855u
XCi1n_4 sp o1n cap_cmim w=12.855u l=12.855u
XCi1n_5 sp o1n cap_cmim w=12.855u l=12.855u
XCi1n_6 sp o1n cap_cmim w=12.855u l=12.855u
XCi1n_7 sp o1n cap_cmim w=12.855u l=12.855u
XCi1n_8 sp o1n cap_cmim w=12.855u l=12.855u
XCi1n_9 sp o1n cap_cmim w=12.855u l=12.855u
XCi1n_10 sp o1n cap_cmim w=12.855u l=12.855u
XCi1n_11 sp o1n cap_cmim w=12.855u l=12.855u
XCi1n_12 sp o1n cap_cmim w=12.855u l=12.855u
XCi1n_13 sp o1n cap_cmim w=12.855u l=12.855u
XCi1n_14 sp o1n cap_cmim w=12.855u l=12.855u
XCi1n_15 sp o1n cap_cmim w=12.855u l=12.855u
XCi1n_16 sp o1n cap_cmim w=12.855u l=12.855u

* OTA1 and its common-mode loop
* The OTA drives oa1p/oa1n, which the top joins to o1p/o1n, so the loop benches can open it there.
xota sp sn oa1p oa1n cmc1 cmref1 ibias1 ch chb pd pdb vdd vss ota1
xcm o1p o1n cmc1 cmref1 vcmo p1 p1b p2 p2b pd pdb vdd vss cmfb

* power-down: bias off, outputs and summing nodes parked
xpd o1p o1n sp sn ibias1 vcmi vcmo pd pdb vdd vss powerdown

.ends input_core
