model noise: the MDAC core held in its sampling phase, noise at the summing nodes
* the top plates' noise here is what P1E's fall freezes into the sampled charge

vvdd vdd 0 {vdd}
vvrp vrp_s 0 {vrp}
rvrp vrp_s vrp 5
vvrn vrn_s 0 {vrn}
rvrn vrn_s vrn 5
vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm 5
vvib vib 0 {vdd}
iib vib ibias {ibias}

* P1, P1E and RST high, P2 and every SEL low
vp1 p1 0 {vdd}
vp1e p1e 0 {vdd}
vrst rst 0 {vdd}
vp2 p2 0 0

* input at VCM through the driver's 100 ohm a side
vnin vin_s vcm_s dc 0 ac 1
rinp vin_s vinp 100
rinn vcm_s vinn 100

xdut vinp vinn voutp voutn vrp vrn vcm ibias p1 p1e rst p2 p2 p2 p2 p2 p2 p2 p2 p2 p2
+ vdd 0 mdac_core

* no klu: it breaks .noise
.control
op
noise v(xdut.xp, xdut.xn) vnin dec 20 1e3 1e11
print onoise_total
.endc
.end
