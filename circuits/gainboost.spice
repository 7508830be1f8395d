* Gain-boosting amplifiers of the OTA1 cascodes
* Each subcircuit holds two cascode sources at the level of the cmref replica. The sensed nodes
* sit near a rail, so they are shifted by source followers ahead of the pairs, and the reference
* by a third follower of the same size and current. The gate capacitors set the booster loops
* near 10 to 20 MHz, well below the mirror and follower poles.

* NMOS cascodes: senses near 0.25 V, gates near 0.5 to 0.7 V
.subckt gainboost_n sensep sensen ref gatep gaten nbias pbias pd vdd vss

* level shift
XMfr shiftr ref vss shiftr sg13_lv_pmos w=6u l=0.5u $ reference follower, own well; small load on fn
XMfp shiftp sensep vss shiftp sg13_lv_pmos w=6u l=0.5u $ same as the reference follower
XMfn shiftn sensen vss shiftn sg13_lv_pmos w=6u l=0.5u $ same as the reference follower
XMcr shiftr pbias vdd vdd sg13_lv_pmos w=0.8u l=0.5u $ 1.25 uA, half of the vbp diode
XMcp shiftp pbias vdd vdd sg13_lv_pmos w=0.8u l=0.5u $ 1.25 uA, as the reference
XMcn shiftn pbias vdd vdd sg13_lv_pmos w=0.8u l=0.5u $ 1.25 uA, as the reference

* booster of the p side
XMtp tailp nbias vss vss sg13_lv_nmos w=1.3u l=2u $ 2.5 uA, a quarter of the ibias diode
XMap gatep shiftp tailp vss sg13_lv_nmos w=4u l=2u $ weak inversion for gm at 1.25 uA
XMbp loadp shiftr tailp vss sg13_lv_nmos w=4u l=2u $ same as the sense device
XMlp loadp loadp vdd vdd sg13_lv_pmos w=1u l=2u $ mirror load, small for a fast mirror pole
XMop gatep loadp vdd vdd sg13_lv_pmos w=1u l=2u $ as the mirror load

* booster of the n side
XMtn tailn nbias vss vss sg13_lv_nmos w=1.3u l=2u $ 2.5 uA, as the p side
XMan gaten shiftn tailn vss sg13_lv_nmos w=4u l=2u $ as the p side
XMbn loadn shiftr tailn vss sg13_lv_nmos w=4u l=2u $ as the p side
XMln loadn loadn vdd vdd sg13_lv_pmos w=1u l=2u $ as the p side
XMon gaten loadn vdd vdd sg13_lv_pmos w=1u l=2u $ as the p side

* power-down: pairs off
* With its output parked and its tail off, a pair still passes current backwards from the
* output through its tail node to the mirror load, 0.4 uA at ss_hot. Its gates go to vss.
XMpr shiftr pd vss vss sg13_lv_nmos w=0.5u l=0.13u $ smallest device, only leakage to hold
XMpp shiftp pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpn shiftn pd vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends gainboost_n

* PMOS cascodes: senses near vdd - 0.25 V, gates near 0.25 to 0.6 V
.subckt gainboost_p sensep sensen ref gatep gaten nbias pbias pdb vdd vss

* level shift
XMfr vdd ref shiftr vss sg13_lv_nmos w=1u l=1u $ reference follower, moderate inversion for the shift
XMfp vdd sensep shiftp vss sg13_lv_nmos w=1u l=1u $ same as the reference follower
XMfn vdd sensen shiftn vss sg13_lv_nmos w=1u l=1u $ same as the reference follower
XMcr shiftr nbias vss vss sg13_lv_nmos w=0.65u l=2u $ 1.25 uA, an eighth of the ibias diode
XMcp shiftp nbias vss vss sg13_lv_nmos w=0.65u l=2u $ 1.25 uA, as the reference
XMcn shiftn nbias vss vss sg13_lv_nmos w=0.65u l=2u $ 1.25 uA, as the reference

* booster of the p side
XMtp tailp pbias vdd vdd sg13_lv_pmos w=1.6u l=0.5u $ 2.5 uA, as the vbp diode
XMap gatep shiftp tailp vdd sg13_lv_pmos w=4u l=1u $ weak inversion for gm at 1.25 uA
XMbp loadp shiftr tailp vdd sg13_lv_pmos w=4u l=1u $ same as the sense device
XMlp loadp loadp vss vss sg13_lv_nmos w=0.5u l=2u $ mirror load, small for a fast mirror pole
XMop gatep loadp vss vss sg13_lv_nmos w=0.5u l=2u $ as the mirror load

* booster of the n side
XMtn tailn pbias vdd vdd sg13_lv_pmos w=1.6u l=0.5u $ 2.5 uA, as the p side
XMan gaten shiftn tailn vdd sg13_lv_pmos w=4u l=1u $ as the p side
XMbn loadn shiftr tailn vdd sg13_lv_pmos w=4u l=1u $ as the p side
XMln loadn loadn vss vss sg13_lv_nmos w=0.5u l=2u $ as the p side
XMon gaten loadn vss vss sg13_lv_nmos w=0.5u l=2u $ as the p side

* power-down: pairs off, gates to vdd, as in the NMOS booster
XMpr shiftr pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ smallest device, only leakage to hold
XMpp shiftp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMpn shiftn pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends gainboost_p
