* Bootstrapped NMOS input switch (Abo-Gray), conducts from in to out while on is high
.subckt bootstrap in out on onb vdd vss
* ct/cb: boost capacitor top/bottom, g8: gate of the PMOS that joins ct to gate,
* np: node between the protection and discharge devices.
* Off (on low): Cb charged to vdd through Mch and Mcb, gate held at vss.
* On (on high): Cb placed between gate and in, gate = in + vdd (less charge sharing).

* main switch: Ron about 60 ohm at tt and 0.6 V in, 100 ohm or less at ss_hot 1.08 V
XMs in gate out vss sg13_lv_nmos w=10u l=0.13u ng=4

* boost capacitor: MIM, linear, no oxide stress, no threshold to lose at 1.08 V, sits
* above the devices; 400 fF is 10x the gate load, so gate - in is 0.9 vdd.
* Bottom plate (MINUS) on cb, which is always driven, top plate on the floating ct.
XCb ct cb cap_cmim w=16.33u l=16.33u

* charges ct to vdd while off (gate low); off while on since gate = ct. Well at ct.
XMch vdd gate ct ct sg13_lv_pmos w=1u l=0.13u ng=1
* holds cb at vss while off; wide so that cb (and ct) fall before gate at turn-off
XMcb cb onb vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* joins ct to gate while on; well at ct
XM8 gate g8 ct ct sg13_lv_pmos w=2u l=0.13u ng=1
* joins cb to in while on; narrow and long: slows the boost so that out equalises to in
* before gate gets high (Vgd of XMs at the p1d edge with out still at a reference)
XM9 in gate cb vss sg13_lv_nmos w=0.3u l=0.5u ng=1
* pulls g8 to cb while on, so |Vgs| of XM8 is vdd at most, never in + vdd
XMg g8 on cb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* holds g8 at vdd while off, XM8 off
XM12 g8 on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* discharge of gate while off; XMpr (gate at vdd) keeps Vds of XMdis below vdd
XMpr gate vdd np vss sg13_lv_nmos w=1u l=0.13u ng=1
XMdis np onb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* wire load, estimated: 60 um of metal from the boost to XMs, XM9 and XMch
Cwgate gate vss 5f
.ends bootstrap
