* StrongARM comparator with SR latch and output buffer
.subckt comparator o2p o2n p1 p1b pd d db dout vdd vss

* input pair and tail
* NMOS pair, since a 0.6 V common mode leaves a PMOS pair only 0.48 V of Vsg at 1.08 V and -40 C.
* p1b is not used, because the reset devices are PMOS and take p1 directly.
XMtail tail p1 vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* l = 0.26 um against offset, 1.5 ns decision at 1 mV in ss_cold
XMinp xp o2p tail vss sg13_lv_nmos w=2u l=0.26u ng=2
XMinn xn o2n tail vss sg13_lv_nmos w=2u l=0.26u ng=2

* regeneration
XMlnp sn sp xp vss sg13_lv_nmos w=1u l=0.13u
XMlnn sp sn xn vss sg13_lv_nmos w=1u l=0.13u
XMlpp sn sp vdd vdd sg13_lv_pmos w=1u l=0.13u
XMlpn sp sn vdd vdd sg13_lv_pmos w=1u l=0.13u

* reset while p1 is low
XMrsn sn p1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMrsp sp p1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMrxp xp p1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMrxn xn p1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* output inverters
* Inverters load sn and sp equally whatever d holds, since latch gates there shift the threshold
* toward the last decision by over 1 mV.
XMsn s sn vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsp s sn vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMrn r sp vss vss sg13_lv_nmos w=0.5u l=0.13u
XMrp r sp vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* SR latch, 20 fF of DAC gating on d and db
XMdn1 d r vss vss sg13_lv_nmos w=0.5u l=0.13u
XMdn2 d db vss vss sg13_lv_nmos w=0.5u l=0.13u
XMdp1 dm r vdd vdd sg13_lv_pmos w=2u l=0.13u
XMdp2 d db dm vdd sg13_lv_pmos w=2u l=0.13u
XMbn1 db s vss vss sg13_lv_nmos w=0.5u l=0.13u
XMbn2 db d vss vss sg13_lv_nmos w=0.5u l=0.13u
XMbp1 bm s vdd vdd sg13_lv_pmos w=2u l=0.13u
XMbp2 db d bm vdd sg13_lv_pmos w=2u l=0.13u

* power-down: d low, so db is high and dout low
* The phases are low in power-down, so the StrongARM sits in reset with r and s low and the latch
* flips without a fight once d is pulled under the NOR threshold. 2u overpowers the 2u PMOS stack.
XMpd d pd vss vss sg13_lv_nmos w=2u l=0.13u

* output buffer, 20 fF pad load
XMon dout db vss vss sg13_lv_nmos w=1u l=0.13u
XMop dout db vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends comparator
