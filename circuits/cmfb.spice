* Switched-capacitor common-mode feedback
.subckt cmfb outp outn cmc cmref vcmo ph1 ph1b ph2 ph2b pd pdb vdd vss

* sense capacitors, top plates on cmc
XCsp cmc outp cap_cmim w=10u l=10u $ 150 fF, 3:1 over the cmc gate load
XCsn cmc outn cap_cmim w=10u l=10u $ 150 fF

* refresh capacitors
XCrp rtp rbp cap_cmim w=5.8u l=5.8u $ 50 fF, a quarter of the error each cycle
XCrn rtn rbn cap_cmim w=5.8u l=5.8u $ 50 fF

* Every switch is a transmission gate, NMOS 1u and PMOS 2u (twice for the hole mobility), as in
* the integrators: the 50 fF and 150 fF capacitors settle in well under 1 ns by hand estimate.

* charge between vcmo and cmref on ph2
XMc1n rbp ph2 vcmo vss sg13_lv_nmos w=1u l=0.13u
XMc1p rbp ph2b vcmo vdd sg13_lv_pmos w=2u l=0.13u
XMc2n rtp ph2 cmref vss sg13_lv_nmos w=1u l=0.13u
XMc2p rtp ph2b cmref vdd sg13_lv_pmos w=2u l=0.13u
XMc3n rbn ph2 vcmo vss sg13_lv_nmos w=1u l=0.13u
XMc3p rbn ph2b vcmo vdd sg13_lv_pmos w=2u l=0.13u
XMc4n rtn ph2 cmref vss sg13_lv_nmos w=1u l=0.13u
XMc4p rtn ph2b cmref vdd sg13_lv_pmos w=2u l=0.13u

* across the sense capacitors on ph1
XMs1n rbp ph1 outp vss sg13_lv_nmos w=1u l=0.13u
XMs1p rbp ph1b outp vdd sg13_lv_pmos w=2u l=0.13u
XMs2n rtp ph1 cmc vss sg13_lv_nmos w=1u l=0.13u
XMs2p rtp ph1b cmc vdd sg13_lv_pmos w=2u l=0.13u
XMs3n rbn ph1 outn vss sg13_lv_nmos w=1u l=0.13u
XMs3p rbn ph1b outn vdd sg13_lv_pmos w=2u l=0.13u
XMs4n rtn ph1 cmc vss sg13_lv_nmos w=1u l=0.13u
XMs4p rtn ph1b cmc vdd sg13_lv_pmos w=2u l=0.13u

* power-down: cmc at vcmo and the refresh capacitors shorted
* Every capacitor then holds no charge, close to its charge in operation, since cmc settles near
* vcmo. The OTA's sources stay off through their cascodes, which the power-down also turns off.
XMpn cmc pd vcmo vss sg13_lv_nmos w=0.5u l=0.13u $ a transmission gate, as vcmo sits mid-supply
XMpp cmc pdb vcmo vdd sg13_lv_pmos w=1u l=0.13u
XMqn rtp pd rbp vss sg13_lv_nmos w=0.5u l=0.13u
XMqp rtp pdb rbp vdd sg13_lv_pmos w=1u l=0.13u
XMqn2 rtn pd rbn vss sg13_lv_nmos w=0.5u l=0.13u
XMqp2 rtn pdb rbn vdd sg13_lv_pmos w=1u l=0.13u
.ends cmfb
