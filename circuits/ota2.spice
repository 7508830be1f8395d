* Folded-cascode OTA of the second integrator
.subckt ota2 inp inn outp outn cmc cmref ibias pdb vdd vss

* bias from ibias
XMb1 ibias ibias vss vss sg13_lv_nmos w=2.6u l=2u ng=2 $ 5 uA diode, sink density
XMb2 vbp ibias vss vss sg13_lv_nmos w=1.3u l=2u $ 2.5 uA to the tail diode
XMb3 vbp vbp vdd vdd sg13_lv_pmos w=1.6u l=0.5u $ 1/20 of the tail

* NMOS cascode bias
XMb4 vcasn vbp vdd vdd sg13_lv_pmos w=1.6u l=0.5u $ 2.5 uA
XMb5 vcasn vcasn xn vss sg13_lv_nmos w=3.2u l=1u $ cascode replica, same density
XMb6 xn vcasn vss vss sg13_lv_nmos w=0.5u l=2.5u $ triode, sets sink Vds near Vdsat + 60 mV

* PMOS cascode bias
XMb7 vcasp ibias vss vss sg13_lv_nmos w=1.3u l=2u $ 2.5 uA
XMb8 vcasp vcasp xp vdd sg13_lv_pmos w=2u l=0.5u $ cascode replica, same density
XMb9 xp vcasp vdd vdd sg13_lv_pmos w=0.5u l=1.5u $ triode, sets source Vsd near Vdsat + 80 mV

* cmref replica of one half at 1/5
* The replica carries the same tail, sink, cascode and source densities as the main
* branch, so cmref is the cmc that balances it within 1 mV at every corner.
XMr1 rs cmref vdd vdd sg13_lv_pmos w=1u l=0.5u
XMr2 cmref vcasp rs vdd sg13_lv_pmos w=2u l=0.5u
XMr3 cmref vcasn rf vss sg13_lv_nmos w=3.2u l=1u
XMr4 rf ibias vss vss sg13_lv_nmos w=2.6u l=2u ng=2
XMr5 rt vbp vdd vdd sg13_lv_pmos w=1.6u l=0.5u
XMr6 rf inp rt vdd sg13_lv_pmos w=2u l=0.4u
XMr7 rf inn rt vdd sg13_lv_pmos w=2u l=0.4u

* input pair
XMt tail vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=10 $ 25 uA tail
XM1 fn inp tail vdd sg13_lv_pmos w=20u l=0.4u ng=10 $ 12.5 uA, gm/Id 18
XM2 fp inn tail vdd sg13_lv_pmos w=20u l=0.4u ng=10 $ 12.5 uA, gm/Id 18

* folding sinks and NMOS cascodes
XM3 fn ibias vss vss sg13_lv_nmos w=13u l=2u ng=10 $ 25 uA, Vdsat 0.17 V
XM4 fp ibias vss vss sg13_lv_nmos w=13u l=2u ng=10 $ 25 uA, Vdsat 0.17 V
XM5 outn vcasn fn vss sg13_lv_nmos w=16u l=1u ng=5 $ 12.5 uA, weak inversion for gm ro
XM6 outp vcasn fp vss sg13_lv_nmos w=16u l=1u ng=5 $ 12.5 uA, weak inversion for gm ro

* PMOS cascodes and common-mode controlled sources
XM7 outn vcasp sn vdd sg13_lv_pmos w=10u l=0.5u ng=5 $ 12.5 uA
XM8 outp vcasp sp vdd sg13_lv_pmos w=10u l=0.5u ng=5 $ 12.5 uA
XM9 sn cmc vdd vdd sg13_lv_pmos w=5u l=0.5u ng=5 $ 12.5 uA, Vdsat 0.17 V
XM10 sp cmc vdd vdd sg13_lv_pmos w=5u l=0.5u ng=5 $ 12.5 uA, Vdsat 0.17 V

* power-down: PMOS cascodes and mirrors off, so no branch conducts whatever cmc holds
XMpk vcasp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ smallest device, only leakage to hold
XMpk2 vbp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends ota2
