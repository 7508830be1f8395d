* Bootstrapped NMOS input switch (Abo-Gray), closed while on is high
.subckt bootstrap in out on onb vdd vss

* main switch, bulk at vss
XMs in gate out vss sg13_lv_nmos w=16u l=0.13u ng=8

* boost capacitor
* MIM: linear, no oxide stress and no threshold to lose at 1.08 V. 600 fF is about 8x the gate
* load, so gate - in is about 0.94 vdd. Bottom plate (MINUS) on cb, which is always driven, top
* plate on the floating ct.
XCb ct cb cap_cmim w=20u l=20u

* charges ct to vdd while off (gate low), off while on since gate = ct; well at ct.
* 2u also feeds ct while gate first rises, so that cb dips less below vss.
XMch vdd gate ct ct sg13_lv_pmos w=2u l=0.13u ng=2
* Holds cb at vss while off and on into the on phase until hold falls, so that gate first
* charges to about vdd with cb tied. 4u keeps cb within 0.1 V of vss while gate takes that charge.
XMcb cb hold vss vss sg13_lv_nmos w=4u l=0.13u ng=4
* hold: on inverted, fast rise (turn-off), slow fall. The slow fall is the delay before the
* boost, in which XMs is on with gate at about vdd and out equalises to in, so that Vgs and Vgd
* of XMs then see only the boost.
XMhp hold on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMhn hold on vss vss sg13_lv_nmos w=0.15u l=1u ng=1
* about 25 fF, so that weak XMhn lets hold fall over 1 to 2 ns; MIM, since a MOS capacitor is
* depleted near vss
XChc hold vss cap_cmim w=4u l=4u
* joins ct to gate while on; well at ct. 6u: gate follows ct as cb falls at turn-off.
XM8 gate g8 ct ct sg13_lv_pmos w=6u l=0.13u ng=4
* joins cb to in while on; weak: cb and gate rise over about 1 ns once hold falls, and
* it draws only a small current from in against XMcb before hold falls
XM9 in gate cb vss sg13_lv_nmos w=0.3u l=0.5u ng=1
* pulls g8 to cb while on, so |Vgs| of XM8 is vdd at most, never in + vdd; weak, so that
* XM8 turns on over about 1 ns and gate rises no faster than XMcb can hold cb at vss
XMg g8 on cb vss sg13_lv_nmos w=0.15u l=1u ng=1
* keeps g8 at cb while gate is high, also through turn-off, so that XM8 stays on and gate
* comes down with ct as cb falls
XMg2 g8 gate cb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* Holds g8 at vdd while off, XM8 off. It is driven by np, which stays high until hold has
* risen, so that it never feeds cb through XMg2 while only weak XM9 holds cb. 0.3u/0.13u lifts
* g8 against XMg2 as gate comes down, so XM8 lets go of ct early.
XM12 g8 np vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* Discharge of gate while off. XMpr (gate at vdd) keeps Vds of the stack below vdd. np is a
* NAND of onb and hold, so it never floats. The stack opens with hold, together with XMcb, so
* that np falls only once cb, ct and gate come down. XMdis2 breaks the stack with onb at turn-on,
* so that gate loses no charge through XMpr while it first rises.
XMpr gate vdd np vss sg13_lv_nmos w=3u l=0.13u ng=2
* 2u each, about a 1u device: gate comes down together with ct while XM8 is still on. XMpr is
* 3x the stack, so that np falls no faster than gate.
XMdis np hold nd vss sg13_lv_nmos w=2u l=0.13u ng=2
XMdis2 nd onb vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* hold np at vdd while on, so Vds of XMpr is gate - vdd (0.8 V at most), not gate - (vdd - Vth);
* XMnp2 holds it from the rise of onb until hold rises and the stack takes over
XMnp np onb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMnp2 np hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

.ends bootstrap
