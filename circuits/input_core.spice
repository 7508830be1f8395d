* First integrator with its bootstrapped input sampler
.subckt input_core inp inn refp refn vcmi vcmo ibias1 d db p1 p1b p1d p1db p2 p2b p2d p2db o1p o1n vdd vss

* input switches, boosted
xswp inp lp p1d p1db vdd vss bootstrap
xswn inn ln p1d p1db vdd vss bootstrap

* feedback DAC on the driven plates
xdacp lp refp refn d db p2d vdd vss dacsw
xdacn ln refp refn db d p2d vdd vss dacsw

* Cs1, 4 x 250 fF a side, bottom plate on the driven side
XCs1p1 rp lp cap_cmim w=12.91u l=12.91u
XCs1p2 rp lp cap_cmim w=12.91u l=12.91u
XCs1p3 rp lp cap_cmim w=12.91u l=12.91u
XCs1p4 rp lp cap_cmim w=12.91u l=12.91u
XCs1n1 rn ln cap_cmim w=12.91u l=12.91u
XCs1n2 rn ln cap_cmim w=12.91u l=12.91u
XCs1n3 rn ln cap_cmim w=12.91u l=12.91u
XCs1n4 rn ln cap_cmim w=12.91u l=12.91u

* right plates, sampled to vcmi on p1 and dumped on p2
XMr1p rp p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
XMr1n rn p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
XMr2p rp p2 sn vss sg13_lv_nmos w=1u l=0.13u
XMr2n rn p2 sp vss sg13_lv_nmos w=1u l=0.13u

* Ci1, 16 x 250 fF a side, bottom plate on the OTA output
XCi1p1  sn o1p cap_cmim w=12.91u l=12.91u
XCi1p2  sn o1p cap_cmim w=12.91u l=12.91u
XCi1p3  sn o1p cap_cmim w=12.91u l=12.91u
XCi1p4  sn o1p cap_cmim w=12.91u l=12.91u
XCi1p5  sn o1p cap_cmim w=12.91u l=12.91u
XCi1p6  sn o1p cap_cmim w=12.91u l=12.91u
XCi1p7  sn o1p cap_cmim w=12.91u l=12.91u
XCi1p8  sn o1p cap_cmim w=12.91u l=12.91u
XCi1p9  sn o1p cap_cmim w=12.91u l=12.91u
XCi1p10 sn o1p cap_cmim w=12.91u l=12.91u
XCi1p11 sn o1p cap_cmim w=12.91u l=12.91u
XCi1p12 sn o1p cap_cmim w=12.91u l=12.91u
XCi1p13 sn o1p cap_cmim w=12.91u l=12.91u
XCi1p14 sn o1p cap_cmim w=12.91u l=12.91u
XCi1p15 sn o1p cap_cmim w=12.91u l=12.91u
XCi1p16 sn o1p cap_cmim w=12.91u l=12.91u
XCi1n1  sp o1n cap_cmim w=12.91u l=12.91u
XCi1n2  sp o1n cap_cmim w=12.91u l=12.91u
XCi1n3  sp o1n cap_cmim w=12.91u l=12.91u
XCi1n4  sp o1n cap_cmim w=12.91u l=12.91u
XCi1n5  sp o1n cap_cmim w=12.91u l=12.91u
XCi1n6  sp o1n cap_cmim w=12.91u l=12.91u
XCi1n7  sp o1n cap_cmim w=12.91u l=12.91u
XCi1n8  sp o1n cap_cmim w=12.91u l=12.91u
XCi1n9  sp o1n cap_cmim w=12.91u l=12.91u
XCi1n10 sp o1n cap_cmim w=12.91u l=12.91u
XCi1n11 sp o1n cap_cmim w=12.91u l=12.91u
XCi1n12 sp o1n cap_cmim w=12.91u l=12.91u
XCi1n13 sp o1n cap_cmim w=12.91u l=12.91u
XCi1n14 sp o1n cap_cmim w=12.91u l=12.91u
XCi1n15 sp o1n cap_cmim w=12.91u l=12.91u
XCi1n16 sp o1n cap_cmim w=12.91u l=12.91u

* OTA1 and its common-mode loop
xota sp sn o1p o1n cmc1 cmref1 ibias1 vdd vss ota1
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
