* Bootstrapped NMOS input switch (Abo-Gray), conducts from in to out while on is high
.subckt bootstrap in out on onb vdd vss
* Nodes: ct/cb boost capacitor top/bottom; g8 gate of XM8, which joins ct to gate;
* hold gate of the cb clamp XMcb; np between the protection XMpr and the discharge stack,
* nd inside that stack.
* Off (on low): Cb charged to vdd through XMch and XMcb, gate held at vss.
* On (on high), in two steps: gate rises to about vdd while XMcb still holds cb (0.3 ns),
* so XMs turns on with Vgd under vdd and out equalises to in; then hold falls (about
* 1 ns at ff_cold), XM9 lifts cb to in and gate to in + 0.94 vdd. Out has equalised to in
* before the boost, so Vgs and Vgd of XMs stay at the boost itself (1.25 V at ff_cold).
* Worst device stress (sampler bench, every device below counted): 1.377 V at ff_cold against
* the 1.45 V limit, on XMdis at the first clock edge, and 1.246 V at tt; np stays within 0.05 V
* of vdd.

* main switch: Ron 89 ohm at 0.8 V in at ss_hot 1.08 V, 77 ohm at 0.4 V (body effect, bulk
* at vss); 58 ohm at tt
XMs in gate out vss sg13_lv_nmos w=16u l=0.13u ng=8

* boost capacitor: MIM, linear, no oxide stress, no threshold to lose at 1.08 V, sits
* above the devices; 600 fF is about 8x the gate load, so gate - in is 0.94 vdd.
* Bottom plate (MINUS) on cb, which is always driven, top plate on the floating ct.
XCb ct cb cap_cmim w=20u l=20u

* charges ct to vdd while off (gate low); off while on, since gate = ct; well at ct.
* 2u: also feeds ct while gate first rises, so that cb dips less below vss
XMch vdd gate ct ct sg13_lv_pmos w=2u l=0.13u ng=2
* holds cb at vss while off, and on into the on phase until hold falls, so that gate
* is first charged to about vdd with cb tied (else the charge that gate takes from Cb
* pulls cb 0.5 V below vss); 4u: holds cb within 0.1 V of vss while gate takes that charge
XMcb cb hold vss vss sg13_lv_nmos w=4u l=0.13u ng=4
* hold: on inverted, fast rise (turn-off), slow fall (the delay before the boost)
XMhp hold on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMhn hold on vss vss sg13_lv_nmos w=0.15u l=1u ng=1
* about 25 fF on hold, so that weak XMhn lets hold fall over 1 to 2 ns. MIM, since a MOS
* capacitor is depleted near vss: there the falling edge of on pulled hold 0.06 V below vss.
XChc hold vss cap_cmim w=4u l=4u
* joins ct to gate while on; well at ct. 6u: gate follows ct within 0.1 V as cb falls at
* turn-off (3u: gate - cb reached 1.41 V at ff_cold)
XM8 gate g8 ct ct sg13_lv_pmos w=6u l=0.13u ng=4
* joins cb to in while on; weak: cb and gate rise over about 1 ns once hold falls, and
* it draws only a small current from in against XMcb before hold falls
XM9 in gate cb vss sg13_lv_nmos w=0.3u l=0.5u ng=1
* pulls g8 to cb while on, so |Vgs| of XM8 is vdd at most, never in + vdd; weak, so that
* XM8 turns on over about 1 ns and gate rises no faster than XMcb can hold cb at vss
XMg g8 on cb vss sg13_lv_nmos w=0.15u l=1u ng=1
* keeps g8 at cb while gate is high, also through turn-off, so that XM8 stays on and gate
* comes down with ct as cb falls (else XM8 lets go at ss_cold with gate 1.2 V over cb)
XMg2 g8 gate cb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* holds g8 at vdd while off, XM8 off. Driven by np, not on: np stays high until hold has
* risen, so XM12 never feeds g8, and through XMg2 cb, while only weak XM9 holds cb (driven
* from on, it lifted cb 0.08 V over in at turn-off). 0.3u/0.13u: lifts g8 against XMg2 as
* gate comes down, so XM8 lets go of ct early and the turn-off ends 0.13 ns sooner than
* with 0.15u/0.35u.
XM12 g8 np vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
* discharge of gate while off; XMpr (gate at vdd) keeps Vds of the stack below vdd.
* np is a NAND of onb and hold, so it never floats. At turn-off onb rises about 0.1 ns
* before hold; with XMnp alone np floated in that gap, and the channel charge of XMnp
* lifted it 0.11 V over vdd. The stack opens with hold, with XMcb, so that np falls only
* once cb (and with it ct and gate) comes down; from onb alone it fell first at ss_cold and
* Vds of XMpr reached 1.44 V. XMdis2 breaks the stack with onb at turn-on, so that np rises
* at once and gate loses no charge through XMpr while it first rises.
XMpr gate vdd np vss sg13_lv_nmos w=3u l=0.13u ng=2
* 2u each, about a 1u device: gate comes down within 0.55 ns of p1d at ff_cold, together
* with ct while XM8 is still on; XMpr 3x the stack, so that np falls no faster than gate
XMdis np hold nd vss sg13_lv_nmos w=2u l=0.13u ng=2
XMdis2 nd onb vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* hold np at vdd while on, so Vds of XMpr is gate - vdd (0.8 V at most), not gate - (vdd - Vth);
* XMnp2 holds it from the rise of onb until hold rises and the stack takes over
XMnp np onb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMnp2 np hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

.ends bootstrap
