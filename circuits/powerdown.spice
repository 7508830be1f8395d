* Power-down switches of an integrator
.subckt powerdown outp outn sump sumn ibias vcmi vcmo pd pdb vdd vss

* pd inverted for the PMOS switches of the cell
XMin pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMip pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u

* bias diode to vss, so the mirrors are off even if the generator outside still feeds ibias
XMb ibias pd vss vss sg13_lv_nmos w=2u l=0.13u $ 10 uA at under 20 mV by hand estimate, below the mirrors' threshold

* outputs parked at vcmo and summing nodes at vcmi, so Ci holds its quiescent charge
* A transmission gate for the outputs, since vcmo at 0.54 V leaves an NMOS only 0.54 V of drive
* at 1.08 V; an NMOS alone at the summing nodes, which sit at 0.25 V. At ss_cold both halves of
* the gate sit near threshold at mid-supply, and the power-down bench still reads 0.15 uA moving
* from vcmo to vcmi 2 us after the supply ramp (fresh-clone CI at 0a316bf).
XMon outp pd vcmo vss sg13_lv_nmos w=0.5u l=0.13u $ 0.5u, the width of the other switches; the references carry under 0.04 uA at tt, ss_hot and ff_cold (same run)
XMop outp pdb vcmo vdd sg13_lv_pmos w=1u l=0.13u
XMon2 outn pd vcmo vss sg13_lv_nmos w=0.5u l=0.13u
XMop2 outn pdb vcmo vdd sg13_lv_pmos w=1u l=0.13u
XMsp sump pd vcmi vss sg13_lv_nmos w=0.5u l=0.13u $ smallest load on the summing node
XMsn sumn pd vcmi vss sg13_lv_nmos w=0.5u l=0.13u
.ends powerdown
