* Series-combining balun for the benches

* Three 1:0.55 transformers (3.0 nH primaries, k = 0.8) with their secondaries in
* series into the load. Each primary sees 32 + j4 ohm at 2.0 GHz with all ways
* driving, bridges included, and 46 ohm at 6 GHz. The tuning capacitors cancel
* 60% of each winding's reactance, which keeps the level transfer insensitive to
* a difference between a way's active and parked resistance. The primary
* capacitors also cancel the 1.0 nH of the two package pins in each primary loop
* (benches/package.spice), so the bridge sees the same loop as without a package.
* A parked primary carries about 44 mA leading the carrier by about 90 deg, so a
* way un-parks against about half of its peak current. The gate enables the trim
* segments a slot ahead of an un-park, so their NMOS helps hold the output at that
* edge. A lower-impedance network (2.5 nH, n = 0.6, 35% and 40% cancelled) cut the
* un-park current but left the first half-cycle after an un-park short of full
* swing at the slow corners (doc/failures.md). Inductor loss is Q = 10 at 2.0 GHz,
* capacitor loss Q = 50. benches/balun_design.py gives the values and edge currents.

.subckt balun p0 n0 p1 n1 p2 n2 lp ln
xt0 p0 n0 lp s01 balun_way
xt1 p1 n1 s01 s12 balun_way
xt2 p2 n2 s12 ln balun_way
.ends balun

* one way: split primary series capacitor, transformer, secondary series capacitor
.subckt balun_way p n sa sb
cp1 p p1 4.523p
rp1 p1 p2 0.352
cp2 n n1 4.523p
rn1 n1 n2 0.352
lpri p2 pr 3.0n
rpri pr n2 3.77
lsec sa sr 0.9075n
rsec sr s1 1.140
cs s1 s2 11.63p
rcs s2 sb 0.137
kx lpri lsec 0.8

* bleed resistors give the primary and secondary loops a DC path
rbleed_p p p1 100k
rbleed_n n n1 100k
rbleed_s s1 s2 100k
.ends balun_way
