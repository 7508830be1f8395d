* DAC switch pair for one capacitor plate
.subckt dacsw plate refp refn d db ph vdd vss

* gating, NAND of decision and phase, then an inverter
XMna1 enpb d  na1 vss sg13_lv_nmos w=0.5u l=0.13u $ stacked NAND pull-down, 0.5u: loads of a few fF only
XMna2 na1  ph vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpa1 enpb d  vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ parallel pull-ups, not stacked, so 0.5u matches the stacked pull-down
XMpa2 enpb ph vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMni1 enp enpb vss vss sg13_lv_nmos w=0.5u l=0.13u $ inverter, drives the switch gates (about 5 fF)
XMpi1 enp enpb vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the NMOS for the hole mobility, equal edges

XMnb1 ennb db nb1 vss sg13_lv_nmos w=0.5u l=0.13u
XMnb2 nb1  ph vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpb1 ennb db vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMpb2 ennb ph vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMni2 enn ennb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpi2 enn ennb vdd vdd sg13_lv_pmos w=1u l=0.13u

* to refp, the PMOS carries the 0.8 V level (Vsg 0.8 V, the NMOS only 0.4 V of drive). Square-law
* estimate: about 3 kOhm, a time constant of about 3 ns with the 1 pF Cs1, far inside the
* 150 ns settling limit, and small enough that the switch adds little to the OTA's load.
XMsp1 plate enp  refp vss sg13_lv_nmos w=1u l=0.13u $ half the PMOS: cancels part of its charge injection
XMsp2 plate enpb refp vdd sg13_lv_pmos w=2u l=0.13u $ main device at 0.8 V, see above

* to refn, the NMOS carries the 0.4 V level (Vgs 0.8 V); the mirror image of the refp pair
XMsn1 plate enn  refn vss sg13_lv_nmos w=2u l=0.13u $ main device at 0.4 V, as wide as the refp PMOS so both plates see alike loads
XMsn2 plate ennb refn vdd sg13_lv_pmos w=1u l=0.13u $ half the NMOS: cancels part of its charge injection
.ends dacsw
