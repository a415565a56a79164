* Series-combining balun for the benches

* Three 1:0.6 transformers (2.5 nH primaries, k = 0.8) with their secondaries in
* series into the load. The primary capacitors cancel 35% of each primary's
* reactance and the secondary capacitors 40% of each secondary's, so each primary
* sees about 19 + j9 ohm at 2.0 GHz with all ways driving and 38 ohm at 6 GHz.
* An active way's current lags its drive at every level, so its edges are helped,
* and a parked way's current stays near 35 mA. That current leads the carrier by
* about 60 deg, so a way un-parks against about 16 mA. Tuning closer to resonance
* turns the parked current around but bows the level transfer; see the Output stage
* section of doc/failures.md. Inductor loss is Q = 10 at 2.0 GHz, capacitor loss
* Q = 50. benches/balun_design.py gives the values and the edge currents.

.subckt balun p0 n0 p1 n1 p2 n2 lp ln
xt0 p0 n0 lp s01 balun_way
xt1 p1 n1 s01 s12 balun_way
xt2 p2 n2 s12 ln balun_way
.ends balun

* one way: split primary series capacitor, transformer, secondary series capacitor
.subckt balun_way p n sa sb
cp1 p p1 14.47p
rp1 p1 p2 0.110
cp2 n n1 14.47p
rn1 n1 n2 0.110
lpri p2 pr 2.5n
rpri pr n2 3.142
lsec sa sr 0.9n
rsec sr s1 1.131
cs s1 s2 17.59p
rcs s2 sb 0.0905
kx lpri lsec 0.8

* bleed resistors give the primary and secondary loops a DC path
rbleed_p p p1 100k
rbleed_n n n1 100k
rbleed_s s1 s2 100k
.ends balun_way
