* Folded-cascode OTA of the first integrator, with boosted cascodes
.subckt ota1 inp inn outp outn cmc cmref ibias ch chb pd pdb vdd vss
xcore inp inn outp outn cmc cmref ibias ch chb vdd vss vbp rfa rta fa fb ta tb gcn gcp gpn gpp ota1_core

* Each booster holds a chopped node, the folding node fa or fb or the source drain ta or tb,
* and drives the cascode that node feeds in the present chop state. A booster's offset then
* moves a chopped current and leaves the band; held on the cascode sources, 5 mV of it read
* as 0.46 mV at the input.
xbn fb fa rfa gxb gxa ibias vbp pd vdd vss gainboost_n
xgn gxa gxb gcn gcp ch chb vss vdd vss ota1_gatechop
xbp tb ta rta gyb gya ibias vbp pdb vdd vss gainboost_p
xgp gya gyb gpn gpp ch chb vdd vdd vss ota1_gatechop

* power-down: cascodes off, so no branch conducts whatever cmc holds
* The booster outputs reach these gates through the gate choppers, which stay on in a static
* chop state, so the boosters' outputs and compensation capacitors are parked too. Each NMOS
* cascode stacks with its sink, both off, against the output parked at vcmo.
XMpk1 gcn pd vss vss sg13_lv_nmos w=0.5u l=0.13u $ smallest device, only leakage to hold
XMpk2 gcp pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpk3 gpn pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMpk4 gpp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* power-down: PMOS mirrors off
* With no current, the vbp diode settles a little below vdd and the 32 um tail above it carried
* 0.4 uA at ff, 105 C and 1.32 V.
XMpk5 vbp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends ota1

* booster outputs to the cascode gates, straight while ch is low
* The compensation capacitors are on the gates, so a switch's resistance sits between the
* booster's high output resistance and the capacitor and adds no pole near the booster loop.
.subckt ota1_gatechop a b gate_a gate_b ch chb rail vdd vss
XMn1 gate_a chb a vss sg13_lv_nmos w=1u l=0.13u $ gates sit 0.25 to 0.7 V, so a transmission gate
XMp1 gate_a ch a vdd sg13_lv_pmos w=2u l=0.13u $ twice the NMOS
XMn2 gate_b chb b vss sg13_lv_nmos w=1u l=0.13u $ as XMn1
XMp2 gate_b ch b vdd sg13_lv_pmos w=2u l=0.13u $ as XMp1
XMn3 gate_b ch a vss sg13_lv_nmos w=1u l=0.13u $ as XMn1
XMp3 gate_b chb a vdd sg13_lv_pmos w=2u l=0.13u $ as XMp1
XMn4 gate_a ch b vss sg13_lv_nmos w=1u l=0.13u $ as XMn1
XMp4 gate_a chb b vdd sg13_lv_pmos w=2u l=0.13u $ as XMp1
XCa gate_a rail cap_cmim w=10u l=10u $ 150 fF, booster loop near 13 to 15 MHz at tt
XCb gate_b rail cap_cmim w=10u l=10u $ 150 fF
.ends ota1_gatechop

* The core has the cascode gates on ports, so the booster loops can be opened in a testbench.
.subckt ota1_core inp inn outp outn cmc cmref ibias ch chb vdd vss vbp rfa rta fa fb ta tb gcn gcp gpn gpp

* bias from ibias
XMb1 ibias ibias vss vss sg13_lv_nmos w=5.2u l=2u ng=4 $ 10 uA diode, sink density
XMb2 vbp ibias vss vss sg13_lv_nmos w=1.3u l=2u $ 2.5 uA to the tail diode
XMb3 vbp vbp vdd vdd sg13_lv_pmos w=1.6u l=0.5u $ 1/20 of the tail

* NMOS cascode bias of the replica
XMb4 vcasn vbp vdd vdd sg13_lv_pmos w=1.6u l=0.5u $ 2.5 uA
XMb5 vcasn vcasn xn vss sg13_lv_nmos w=3.2u l=1u $ cascode replica, same density
XMb6 xn vcasn vss vss sg13_lv_nmos w=0.5u l=2.5u $ triode, sets sink Vds near Vdsat + 60 mV

* PMOS cascode bias of the replica
XMb7 vcasp ibias vss vss sg13_lv_nmos w=1.3u l=2u $ 2.5 uA
XMb8 vcasp vcasp xp vdd sg13_lv_pmos w=2u l=0.5u $ cascode replica, same density
XMb9 xp vcasp vdd vdd sg13_lv_pmos w=0.5u l=1.5u $ triode, sets source Vsd near Vdsat + 80 mV

* cmref replica of one half at 1/10
* The replica carries the same tail, sink, cascode and source densities as the main branch,
* and an always-on copy of each chopper switch that the branch current crosses. Its sink and
* source drains rfa and rta are the references of the boosters, so the main sinks and sources
* sit at the replica's voltages and cmref is the cmc that balances the main branch within 1 mV.
XMr1 rta cmref vdd vdd sg13_lv_pmos w=1u l=0.5u $ 1/10 of a source
XMrs rs vss rta vdd sg13_lv_pmos w=0.8u l=0.13u $ 1/10 of an on source-chopper switch
XMr2 cmref vcasp rs vdd sg13_lv_pmos w=2u l=0.5u $ 1/10 of a PMOS cascode
XMr3 cmref vcasn rf vss sg13_lv_nmos w=3.2u l=1u $ 1/10 of an NMOS cascode
XMrf rf vdd rfa vss sg13_lv_nmos w=0.4u l=0.13u $ 1/10 of an on folding-chopper switch
XMr4 rfa ibias vss vss sg13_lv_nmos w=2.6u l=2u ng=2 $ 1/10 of a sink
XMr5 rt vbp vdd vdd sg13_lv_pmos w=1.6u l=0.5u $ 1/20 of the tail
XMr6 rfa inp rt vdd sg13_lv_pmos w=2u l=0.4u $ 1/20 of an input device
XMr7 rfa inn rt vdd sg13_lv_pmos w=2u l=0.4u $ 1/20 of an input device

* input chopper, straight while ch is low
* Each on switch sits in series with a gate of the pair. At 10 um it is 190 ohm at ss_hot and
* adds 0.1 dB to OTA1's thermal floor. Its pole with the pair's 80 fF is what the first
* integrator's loop feels: on the schematic at ss_cold the loop keeps 61.8 deg with 10 um
* switches, 59.7 deg with 5 um and 62.7 deg with no chopper. At a toggle each summing node
* hands the channel charge of one switch (2 to 6 fC) to another of the same size, so only
* their mismatch is left on Ci1.
XMci1 ia chb inp vss sg13_lv_nmos w=10u l=0.13u ng=4 $ 110 ohm at tt, no DC current
XMci2 ib chb inn vss sg13_lv_nmos w=10u l=0.13u ng=4 $ as XMci1
XMci3 ib ch inp vss sg13_lv_nmos w=10u l=0.13u ng=4 $ as XMci1
XMci4 ia ch inn vss sg13_lv_nmos w=10u l=0.13u ng=4 $ as XMci1

* input pair
XMt tail vbp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=20 $ 50 uA tail
XM1 fa ia tail vdd sg13_lv_pmos w=40u l=0.4u ng=20 $ 25 uA, gm/Id 18, gm 450 uS
XM2 fb ib tail vdd sg13_lv_pmos w=40u l=0.4u ng=20 $ 25 uA, gm/Id 18, gm 450 uS

* folding sinks
XM3 fa ibias vss vss sg13_lv_nmos w=26u l=2u ng=20 $ 50 uA, Vdsat 0.17 V
XM4 fb ibias vss vss sg13_lv_nmos w=26u l=2u ng=20 $ 50 uA, Vdsat 0.17 V

* folding chopper, so the pair and the sinks are chopped and the cascodes are not
* The cascode current drops 12 mV across an on switch at ss_hot, a fifth of the sink's 57 mV
* of saturation margin. The switches add about 5 fF to each folding node, where the cascode
* source alone holds 80 fF.
XMcf1 fn chb fa vss sg13_lv_nmos w=4u l=0.13u ng=2 $ 20 uA through 270 ohm at tt, 5 mV
XMcf2 fp chb fb vss sg13_lv_nmos w=4u l=0.13u ng=2 $ as XMcf1
XMcf3 fp ch fa vss sg13_lv_nmos w=4u l=0.13u ng=2 $ as XMcf1
XMcf4 fn ch fb vss sg13_lv_nmos w=4u l=0.13u ng=2 $ as XMcf1

* NMOS cascodes
XM5 outn gcn fn vss sg13_lv_nmos w=32u l=1u ng=10 $ 25 uA, weak inversion for gm ro
XM6 outp gcp fp vss sg13_lv_nmos w=32u l=1u ng=10 $ 25 uA, weak inversion for gm ro

* PMOS cascodes and common-mode controlled sources
XM7 outn gpn sn vdd sg13_lv_pmos w=20u l=0.5u ng=10 $ 25 uA
XM8 outp gpp sp vdd sg13_lv_pmos w=20u l=0.5u ng=10 $ 25 uA
XM9 ta cmc vdd vdd sg13_lv_pmos w=10u l=0.5u ng=10 $ 25 uA, Vdsat 0.17 V
XM10 tb cmc vdd vdd sg13_lv_pmos w=10u l=0.5u ng=10 $ 25 uA, Vdsat 0.17 V

* source chopper, straight while ch is low
* Twice the NMOS width for the PMOS mobility: 16 mV at ss_hot of the source's 81 mV margin.
XMcs1 sn ch ta vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ 20 uA through 390 ohm at tt, 8 mV
XMcs2 sp ch tb vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ as XMcs1
XMcs3 sp chb ta vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ as XMcs1
XMcs4 sn chb tb vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ as XMcs1
.ends ota1_core
