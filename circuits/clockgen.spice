* two-phase nonoverlapping clock generator with delayed phases
.subckt clockgen clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss

* input buffer
XMi1n ckb clk vss vss sg13_lv_nmos w=1u l=0.13u
XMi1p ckb clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XMi2n ck ckb vss vss sg13_lv_nmos w=1u l=0.13u
XMi2p ck ckb vdd vdd sg13_lv_pmos w=2u l=0.13u

* group 1 gate, clk high
XMg1n1 n1 ck g1s vss sg13_lv_nmos w=1u l=0.13u
XMg1n2 g1s enable1 vss vss sg13_lv_nmos w=1u l=0.13u
XMg1p1 n1 ck vdd vdd sg13_lv_pmos w=1u l=0.13u
XMg1p2 n1 enable1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMa1n a1 n1 vss vss sg13_lv_nmos w=1u l=0.13u
XMa1p a1 n1 vdd vdd sg13_lv_pmos w=2u l=0.13u

* advanced phase and complement
XMs1n a1n a1 vss vss sg13_lv_nmos w=1u l=0.13u
XMs1p a1n a1 vdd vdd sg13_lv_pmos w=2u l=0.13u
* 270 fF with wire, 0.23 ns fall
XMo1n p1 a1n vss vss sg13_lv_nmos w=4u l=0.13u ng=4
XMo1p p1 a1n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
* pass gate stands in for the extra inverter of the p1 path
XMt1n a1 vdd a1t vss sg13_lv_nmos w=0.5u l=0.13u
XMt1p a1 vss a1t vdd sg13_lv_pmos w=1u l=0.13u
* 80 fF
XMob1n p1b a1t vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2
XMob1p p1b a1t vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2

* later tap, 0.4 um stages for 0.3 ns of order
XMl11n l11 a1 vss vss sg13_lv_nmos w=0.3u l=0.4u
XMl11p l11 a1 vdd vdd sg13_lv_pmos w=0.6u l=0.4u
XMl12n l12 l11 vss vss sg13_lv_nmos w=0.3u l=0.4u
XMl12p l12 l11 vdd vdd sg13_lv_pmos w=0.6u l=0.4u
XMl13n l13 l12 vss vss sg13_lv_nmos w=0.3u l=0.4u
XMl13p l13 l12 vdd vdd sg13_lv_pmos w=0.6u l=0.4u
XMl14n late1 l13 vss vss sg13_lv_nmos w=0.3u l=0.4u
XMl14p late1 l13 vdd vdd sg13_lv_pmos w=0.6u l=0.4u

* or guard from the far end of p1
* The guard lets go when p1 crosses the NOR threshold, before p1 is off, so the later tap
* sets the order and the guard only covers a tap that comes too early.
XMr1p1 r1s p1 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMr1p2 r1 late1 r1s vdd sg13_lv_pmos w=2u l=0.13u
XMr1n1 r1 p1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMr1n2 r1 late1 vss vss sg13_lv_nmos w=0.5u l=0.13u

* delayed phase and complement
XMu1n r1 vdd r1t vss sg13_lv_nmos w=0.5u l=0.13u
XMu1p r1 vss r1t vdd sg13_lv_pmos w=1u l=0.13u
* 170 fF with wire
XMod1n p1d r1t vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XMod1p p1d r1t vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
XMv1n r1n r1 vss vss sg13_lv_nmos w=1u l=0.13u
XMv1p r1n r1 vdd vdd sg13_lv_pmos w=2u l=0.13u
* 150 fF
XModb1n p1db r1n vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XModb1p p1db r1n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2

* nonoverlap delay from the far end of p1d
* 1.1 um stages, 2.1 ns at tt and 1.45 ns at ff_cold
XMq10n q10 p1d vss vss sg13_lv_nmos w=0.5u l=0.13u
XMq10p q10 p1d vdd vdd sg13_lv_pmos w=1u l=0.13u
XMq11n q11 q10 vss vss sg13_lv_nmos w=0.3u l=1.1u
XMq11p q11 q10 vdd vdd sg13_lv_pmos w=0.6u l=1.1u
XMq12n q12 q11 vss vss sg13_lv_nmos w=0.3u l=1.1u
XMq12p q12 q11 vdd vdd sg13_lv_pmos w=0.6u l=1.1u
XMq13n q13 q12 vss vss sg13_lv_nmos w=0.3u l=1.1u
XMq13p q13 q12 vdd vdd sg13_lv_pmos w=0.6u l=1.1u
XMq14n q14 q13 vss vss sg13_lv_nmos w=0.3u l=1.1u
XMq14p q14 q13 vdd vdd sg13_lv_pmos w=0.6u l=1.1u
XMq15n q15 q14 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMq15p q15 q14 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMq16n enable2 q15 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMq16p enable2 q15 vdd vdd sg13_lv_pmos w=1u l=0.13u

* wire load, estimated
Cw1 p1 vss 20f
Cw1d p1d vss 20f

* group 2 gate, clk low
XMg2n1 n2 ckb g2s vss sg13_lv_nmos w=1u l=0.13u
XMg2n2 g2s enable2 vss vss sg13_lv_nmos w=1u l=0.13u
XMg2p1 n2 ckb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMg2p2 n2 enable2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMa2n a2 n2 vss vss sg13_lv_nmos w=1u l=0.13u
XMa2p a2 n2 vdd vdd sg13_lv_pmos w=2u l=0.13u

* advanced phase and complement
XMs2n a2n a2 vss vss sg13_lv_nmos w=1u l=0.13u
XMs2p a2n a2 vdd vdd sg13_lv_pmos w=2u l=0.13u
* 170 fF with wire, 0.23 ns fall
XMo2n p2 a2n vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2
XMo2p p2 a2n vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
* pass gate stands in for the extra inverter of the p2 path
XMt2n a2 vdd a2t vss sg13_lv_nmos w=0.5u l=0.13u
XMt2p a2 vss a2t vdd sg13_lv_pmos w=1u l=0.13u
* 80 fF
XMob2n p2b a2t vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2
XMob2p p2b a2t vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2

* later tap, 0.4 um stages for 0.3 ns of order
XMl21n l21 a2 vss vss sg13_lv_nmos w=0.3u l=0.4u
XMl21p l21 a2 vdd vdd sg13_lv_pmos w=0.6u l=0.4u
XMl22n l22 l21 vss vss sg13_lv_nmos w=0.3u l=0.4u
XMl22p l22 l21 vdd vdd sg13_lv_pmos w=0.6u l=0.4u
XMl23n l23 l22 vss vss sg13_lv_nmos w=0.3u l=0.4u
XMl23p l23 l22 vdd vdd sg13_lv_pmos w=0.6u l=0.4u
XMl24n late2 l23 vss vss sg13_lv_nmos w=0.3u l=0.4u
XMl24p late2 l23 vdd vdd sg13_lv_pmos w=0.6u l=0.4u

* or guard from the far end of p2
XMr2p1 r2s p2 vdd vdd sg13_lv_pmos w=2u l=0.13u
XMr2p2 r2 late2 r2s vdd sg13_lv_pmos w=2u l=0.13u
XMr2n1 r2 p2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMr2n2 r2 late2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* delayed phase and complement
XMu2n r2 vdd r2t vss sg13_lv_nmos w=0.5u l=0.13u
XMu2p r2 vss r2t vdd sg13_lv_pmos w=1u l=0.13u
* 140 fF with wire
XMod2n p2d r2t vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2
XMod2p p2d r2t vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
XMv2n r2n r2 vss vss sg13_lv_nmos w=1u l=0.13u
XMv2p r2n r2 vdd vdd sg13_lv_pmos w=2u l=0.13u
* 120 fF
XModb2n p2db r2n vss vss sg13_lv_nmos w=2.5u l=0.13u ng=2
XModb2p p2db r2n vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2

* nonoverlap delay from the far end of p2d
* 1.1 um stages, 2.1 ns at tt and 1.45 ns at ff_cold
XMq20n q20 p2d vss vss sg13_lv_nmos w=0.5u l=0.13u
XMq20p q20 p2d vdd vdd sg13_lv_pmos w=1u l=0.13u
XMq21n q21 q20 vss vss sg13_lv_nmos w=0.3u l=1.1u
XMq21p q21 q20 vdd vdd sg13_lv_pmos w=0.6u l=1.1u
XMq22n q22 q21 vss vss sg13_lv_nmos w=0.3u l=1.1u
XMq22p q22 q21 vdd vdd sg13_lv_pmos w=0.6u l=1.1u
XMq23n q23 q22 vss vss sg13_lv_nmos w=0.3u l=1.1u
XMq23p q23 q22 vdd vdd sg13_lv_pmos w=0.6u l=1.1u
XMq24n q24 q23 vss vss sg13_lv_nmos w=0.3u l=1.1u
XMq24p q24 q23 vdd vdd sg13_lv_pmos w=0.6u l=1.1u
XMq25n q25 q24 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMq25p q25 q24 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMq26n enable1 q25 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMq26p enable1 q25 vdd vdd sg13_lv_pmos w=1u l=0.13u

* wire load, estimated
Cw2 p2 vss 20f
Cw2d p2d vss 20f
.ends clockgen
