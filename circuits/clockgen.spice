* two-phase nonoverlapping clock generator with delayed phases
.subckt clockgen clk chop pd p1 p1b p1d p1db p2 p2b p2d p2db ch chb vdd vss

* input buffer
XMi1n ckb clk vss vss sg13_lv_nmos w=1u l=0.13u
XMi1p ckb clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XMi2n ck ckb vss vss sg13_lv_nmos w=1u l=0.13u
XMi2p ck ckb vdd vdd sg13_lv_pmos w=2u l=0.13u

* power-down
* pd stops both groups at once. Its fall is taken by a latch open while clk is low, so group 1
* wakes in its idle half, and then by a latch open while clk is high, so group 2 wakes only
* after a whole p1. Cs1 and Cs2 float in power-down, and that p1 sets both their plates first.
XMw1n w1 ckb pd vss sg13_lv_nmos w=0.5u l=0.13u $ latch 1, open while clk is low
XMw1p w1 ck pd vdd sg13_lv_pmos w=1u l=0.13u
XMw2n w1b w1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMw2p w1b w1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMw3n pd1 w1b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMw3p pd1 w1b vdd vdd sg13_lv_pmos w=1u l=0.13u
XMw4n w1 ck pd1 vss sg13_lv_nmos w=0.5u l=0.13u
XMw4p w1 ckb pd1 vdd sg13_lv_pmos w=1u l=0.13u
XMx1n x1 ck pd1 vss sg13_lv_nmos w=0.5u l=0.13u $ latch 2, open while clk is high
XMx1p x1 ckb pd1 vdd sg13_lv_pmos w=1u l=0.13u
XMx2n x1b x1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMx2p x1b x1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMx3n pd2 x1b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMx3p pd2 x1b vdd vdd sg13_lv_pmos w=1u l=0.13u
XMx4n x1 ckb pd2 vss sg13_lv_nmos w=0.5u l=0.13u
XMx4p x1 ck pd2 vdd sg13_lv_pmos w=1u l=0.13u
XMy1n run1 pd vss vss sg13_lv_nmos w=0.5u l=0.13u $ run1 = NOR(pd, pd1)
XMy2n run1 pd1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMy1p run1 pd y1 vdd sg13_lv_pmos w=1u l=0.13u
XMy2p y1 pd1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMz1n run2 pd vss vss sg13_lv_nmos w=0.5u l=0.13u $ run2 = NOR(pd, pd2)
XMz2n run2 pd2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMz1p run2 pd z1 vdd sg13_lv_pmos w=1u l=0.13u
XMz2p z1 pd2 vdd vdd sg13_lv_pmos w=1u l=0.13u

* group 1 gate, clk high
XMg1n1 n1 ck g1s vss sg13_lv_nmos w=1u l=0.13u
XMg1n2 g1s enable1 g1r vss sg13_lv_nmos w=1u l=0.13u
XMg1n3 g1r run1 vss vss sg13_lv_nmos w=1u l=0.13u
XMg1p1 n1 ck vdd vdd sg13_lv_pmos w=1u l=0.13u
XMg1p2 n1 enable1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMg1p3 n1 run1 vdd vdd sg13_lv_pmos w=1u l=0.13u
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

* later tap, two stages of L = 0.8 um for 0.43 ns (ff_cold) to 0.97 ns (ss_hot) of order
XMl11n l11 a1 vss vss sg13_lv_nmos w=0.3u l=0.8u
XMl11p l11 a1 vdd vdd sg13_lv_pmos w=0.6u l=0.8u
XMl12n late1 l11 vss vss sg13_lv_nmos w=0.3u l=0.8u
XMl12p late1 l11 vdd vdd sg13_lv_pmos w=0.6u l=0.8u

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

* nonoverlap delay from the far end of p1d: a small inverter, one slow stage, a restoring
* inverter. The L = 4 um stage sets 1.03 ns (ff_cold) to 2.44 ns (ss_hot) of nonoverlap
* with one slow edge, which also keeps the simulator's event count low.
XMq10n q10 p1d vss vss sg13_lv_nmos w=0.5u l=0.13u
XMq10p q10 p1d vdd vdd sg13_lv_pmos w=1u l=0.13u
XMq11n q11 q10 vss vss sg13_lv_nmos w=0.3u l=4u $ slow stage, minimum width
XMq11p q11 q10 vdd vdd sg13_lv_pmos w=0.6u l=4u $ twice the NMOS for equal edges
XMq12n enable2 q11 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMq12p enable2 q11 vdd vdd sg13_lv_pmos w=1u l=0.13u

* wire load, estimated
Cw1 p1 vss 20f
Cw1d p1d vss 20f

* group 2 gate, clk low
XMg2n1 n2 ckb g2s vss sg13_lv_nmos w=1u l=0.13u
XMg2n2 g2s enable2 g2r vss sg13_lv_nmos w=1u l=0.13u
XMg2n3 g2r run2 vss vss sg13_lv_nmos w=1u l=0.13u
XMg2p1 n2 ckb vdd vdd sg13_lv_pmos w=1u l=0.13u
XMg2p2 n2 enable2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMg2p3 n2 run2 vdd vdd sg13_lv_pmos w=1u l=0.13u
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

* later tap, two stages of L = 0.8 um for 0.43 ns (ff_cold) to 0.97 ns (ss_hot) of order
XMl21n l21 a2 vss vss sg13_lv_nmos w=0.3u l=0.8u
XMl21p l21 a2 vdd vdd sg13_lv_pmos w=0.6u l=0.8u
XMl22n late2 l21 vss vss sg13_lv_nmos w=0.3u l=0.8u
XMl22p late2 l21 vdd vdd sg13_lv_pmos w=0.6u l=0.8u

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

* nonoverlap delay from the far end of p2d: a small inverter, one slow stage, a restoring
* inverter. The L = 4 um stage sets 1.03 ns (ff_cold) to 2.44 ns (ss_hot) of nonoverlap
* with one slow edge, which also keeps the simulator's event count low.
XMq20n q20 p2d vss vss sg13_lv_nmos w=0.5u l=0.13u
XMq20p q20 p2d vdd vdd sg13_lv_pmos w=1u l=0.13u
XMq21n q21 q20 vss vss sg13_lv_nmos w=0.3u l=4u $ slow stage, minimum width
XMq21p q21 q20 vdd vdd sg13_lv_pmos w=0.6u l=4u $ twice the NMOS for equal edges
XMq22n enable1 q21 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMq22p enable1 q21 vdd vdd sg13_lv_pmos w=1u l=0.13u

* wire load, estimated
Cw2 p2 vss 20f
Cw2d p2d vss 20f

* chop state, toggled by the fall of p2
* The clock is taken from the far end of p2 through a long-channel inverter, so the chopper
* switches move only once Cs1 is off the summing nodes, with 190 ns left for o1 to settle.
XMk1n ck2s p2 vss vss sg13_lv_nmos w=0.3u l=0.8u $ slow edge, later than p2 is off
XMk1p ck2s p2 vdd vdd sg13_lv_pmos w=0.6u l=0.8u $ twice the NMOS for equal edges
* The slow edge is restored before it reaches the transmission gates. Taken directly, its 0.3 ns
* ramp leaves both latches partly open at once, and a toggle can race through both of them.
XMk2n ck2b ck2s vss vss sg13_lv_nmos w=0.5u l=0.13u
XMk2p ck2b ck2s vdd vdd sg13_lv_pmos w=1u l=0.13u
XMk3n ck2 ck2b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMk3p ck2 ck2b vdd vdd sg13_lv_pmos w=1u l=0.13u

* chop mode, the divider's input is held low while chop is low
* Logic devices are 0.5u NMOS and 1u PMOS, the smallest with even edges. The NOR's series PMOS
* pull up slowly, which costs nothing here because its input moves half a period before it is sampled.
XMm1n chopb chop vss vss sg13_lv_nmos w=0.5u l=0.13u
XMm1p chopb chop vdd vdd sg13_lv_pmos w=1u l=0.13u
XMm2n dn q vss vss sg13_lv_nmos w=0.5u l=0.13u
XMm3n dn chopb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMm2p dn q dns vdd sg13_lv_pmos w=1u l=0.13u
XMm3p dns chopb vdd vdd sg13_lv_pmos w=1u l=0.13u

* master latch, open while p2 is high
XMd1n dn ck2b m1 vss sg13_lv_nmos w=0.5u l=0.13u
XMd1p dn ck2 m1 vdd sg13_lv_pmos w=1u l=0.13u
XMd2n m2 m1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMd2p m2 m1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMd3n m3 m2 vss vss sg13_lv_nmos w=0.3u l=0.13u $ weak keeper
XMd3p m3 m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ weak keeper
XMd4n m3 ck2 m1 vss sg13_lv_nmos w=0.5u l=0.13u
XMd4p m3 ck2b m1 vdd sg13_lv_pmos w=1u l=0.13u

* slave latch, open while p2 is low; s1 holds the complement of the state q
XMe1n m2 ck2 s1 vss sg13_lv_nmos w=0.5u l=0.13u
XMe1p m2 ck2b s1 vdd sg13_lv_pmos w=1u l=0.13u
XMe2n q s1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMe2p q s1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMe3n s3 q vss vss sg13_lv_nmos w=0.3u l=0.13u $ weak keeper
XMe3p s3 q vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ weak keeper
XMe4n s3 ck2b s1 vss sg13_lv_nmos w=0.5u l=0.13u
XMe4p s3 ck2 s1 vdd sg13_lv_pmos w=1u l=0.13u

* chopper drivers
* Each of ch and chb carries 32 fF of chopper gates in OTA1 and 20 fF of wire.
XMh1n h1 q vss vss sg13_lv_nmos w=0.5u l=0.13u $ fan-out of 3, a light load on q
XMh1p h1 q vdd vdd sg13_lv_pmos w=1u l=0.13u
XMh2n ch h1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 $ edges as p2b's into about 60 fF
XMh2p ch h1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
XMh3n h3 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMh3p h3 s1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMh4n chb h3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=2 $ as XMh2n
XMh4p chb h3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2

* wire load, estimated
Cwc ch vss 20f
Cwcb chb vss 20f
.ends clockgen
