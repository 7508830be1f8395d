* Second integrator
.subckt integrator2 o1p o1n refp refn vcmi vcmo ibias2 pd d db p1 p1b p1d p1db p2 p2b p2d p2db o2p o2n oa2p oa2n vdd vss

* Cs2 left plates, o1 on p1d and vcmo on p2d
* Transmission gates, NMOS 1u and PMOS 2u (twice for the hole mobility): about 1 to 2 kohm by
* hand estimate, under 1 ns with the 0.3 pF Cs2 against about 190 ns a phase; minimum length
* for the least charge injection and junction load on o1.
XMa1n lp p1d o1p vss sg13_lv_nmos w=1u l=0.13u
XMa1p lp p1db o1p vdd sg13_lv_pmos w=2u l=0.13u
XMa2n ln p1d o1n vss sg13_lv_nmos w=1u l=0.13u
XMa2p ln p1db o1n vdd sg13_lv_pmos w=2u l=0.13u
XMa3n lp p2d vcmo vss sg13_lv_nmos w=1u l=0.13u
XMa3p lp p2db vcmo vdd sg13_lv_pmos w=2u l=0.13u
XMa4n ln p2d vcmo vss sg13_lv_nmos w=1u l=0.13u
XMa4p ln p2db vcmo vdd sg13_lv_pmos w=2u l=0.13u

* Cs2, bottom plates on the driven side
XCsp rp lp cap_cmim w=14.14u l=14.14u $ 0.3 pF, a2 = 1/2
XCsn rn ln cap_cmim w=14.14u l=14.14u $ 0.3 pF

* Cd2 left plates, shorted on p1d, references on p2d; the same transmission gate as above
XMd1n dp p1d dn vss sg13_lv_nmos w=1u l=0.13u
XMd1p dp p1db dn vdd sg13_lv_pmos w=2u l=0.13u
xdacp dp refp refn d db p2d vdd vss dacsw
xdacn dn refp refn db d p2d vdd vss dacsw

* Cd2, bottom plates on the driven side
XCdp rdp dp cap_cmim w=10u l=10u $ 0.15 pF, b2 = 1/4
XCdn rdn dn cap_cmim w=10u l=10u $ 0.15 pF

* right plates, vcmi on p1 and the summing nodes on p2
* NMOS alone: vcmi (0.25 V) and the summing nodes sit low, where an NMOS at 1u has Vgs near
* 0.9 V; 1u keeps the junction load on the summing nodes small.
XMv1 rp p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
XMv2 rn p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
XMv3 rdp p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
XMv4 rdn p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
XMg1 rp p2 sn vss sg13_lv_nmos w=1u l=0.13u
XMg2 rn p2 sp vss sg13_lv_nmos w=1u l=0.13u
XMg3 rdp p2 sn vss sg13_lv_nmos w=1u l=0.13u
XMg4 rdn p2 sp vss sg13_lv_nmos w=1u l=0.13u

* feedback capacitors, top plates on the summing nodes
XCip sn o2p cap_cmim w=20u l=20u $ 0.6 pF
XCin sp o2n cap_cmim w=20u l=20u $ 0.6 pF

Cwsp sp vss 20f $ wire load, estimated
Cwsn sn vss 20f $ wire load, estimated
Cwop o2p vss 10f $ wire load, estimated
Cwon o2n vss 10f $ wire load, estimated

* amplifier and common-mode feedback
* The OTA drives oa2p/oa2n, which the top joins to o2p/o2n, so the loop bench can open it there.
xota sp sn oa2p oa2n cmc cmref ibias2 pdb vdd vss ota2
xcm o2p o2n cmc cmref vcmo p1 p1b p2 p2b pd pdb vdd vss cmfb

* power-down: bias off, outputs and summing nodes parked
xpd o2p o2n sp sn ibias2 vcmi vcmo pd pdb vdd vss powerdown
.ends integrator2
