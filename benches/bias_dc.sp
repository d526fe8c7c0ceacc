bias dc over supply

* SUPPLY AND REFERENCE
Vsupply vdd 0 {vdd}
Vground vss 0 0
Iref vdd iref 20u
Rref vdd iref 100k

Xbias iref vbn6 vbn5 vbn4 vbn3 vbn2 vbn1 vbn0 vdd vss bias

* REPLICA TAILS
* Each replica is a 10-fin tail held at 0.2 V, the quiescent tail Vds of the CTLE at ss.
Vreplica0 drain0 0 0.2
Nreplica0 drain0 vbn0 vss vss nmos_lvt nfin=10
Vreplica1 drain1 0 0.2
Nreplica1 drain1 vbn1 vss vss nmos_lvt nfin=10
Vreplica2 drain2 0 0.2
Nreplica2 drain2 vbn2 vss vss nmos_lvt nfin=10
Vreplica3 drain3 0 0.2
Nreplica3 drain3 vbn3 vss vss nmos_lvt nfin=10
Vreplica4 drain4 0 0.2
Nreplica4 drain4 vbn4 vss vss nmos_lvt nfin=10
Vreplica5 drain5 0 0.2
Nreplica5 drain5 vbn5 vss vss nmos_lvt nfin=10
Vreplica6 drain6 0 0.2
Nreplica6 drain6 vbn6 vss vss nmos_lvt nfin=10

.control
dc vsupply 0.665 0.7351 0.035
let supply = -1e6*i(vsupply)
let supply_ua = supply[1]
echo "supply_ua = $&supply_ua"
let tail = -1e5*i(vreplica0)
let tail0_ua_per_fin = tail[1]
let tail0_spread_pct = 100*(vecmax(tail) - vecmin(tail))/(2*tail[1])
echo "tail0_ua_per_fin = $&tail0_ua_per_fin"
echo "tail0_spread_pct = $&tail0_spread_pct"
let tail = -1e5*i(vreplica1)
let tail1_ua_per_fin = tail[1]
let tail1_spread_pct = 100*(vecmax(tail) - vecmin(tail))/(2*tail[1])
echo "tail1_ua_per_fin = $&tail1_ua_per_fin"
echo "tail1_spread_pct = $&tail1_spread_pct"
let tail = -1e5*i(vreplica2)
let tail2_ua_per_fin = tail[1]
let tail2_spread_pct = 100*(vecmax(tail) - vecmin(tail))/(2*tail[1])
echo "tail2_ua_per_fin = $&tail2_ua_per_fin"
echo "tail2_spread_pct = $&tail2_spread_pct"
let tail = -1e5*i(vreplica3)
let tail3_ua_per_fin = tail[1]
let tail3_spread_pct = 100*(vecmax(tail) - vecmin(tail))/(2*tail[1])
echo "tail3_ua_per_fin = $&tail3_ua_per_fin"
echo "tail3_spread_pct = $&tail3_spread_pct"
let tail = -1e5*i(vreplica4)
let tail4_ua_per_fin = tail[1]
let tail4_spread_pct = 100*(vecmax(tail) - vecmin(tail))/(2*tail[1])
echo "tail4_ua_per_fin = $&tail4_ua_per_fin"
echo "tail4_spread_pct = $&tail4_spread_pct"
let tail = -1e5*i(vreplica5)
let tail5_ua_per_fin = tail[1]
let tail5_spread_pct = 100*(vecmax(tail) - vecmin(tail))/(2*tail[1])
echo "tail5_ua_per_fin = $&tail5_ua_per_fin"
echo "tail5_spread_pct = $&tail5_spread_pct"
let tail = -1e5*i(vreplica6)
let tail6_ua_per_fin = tail[1]
let tail6_spread_pct = 100*(vecmax(tail) - vecmin(tail))/(2*tail[1])
echo "tail6_ua_per_fin = $&tail6_ua_per_fin"
echo "tail6_spread_pct = $&tail6_spread_pct"
let low = tail[0]
let high = tail[2]
echo "tail6_ua_per_fin_at_0v665 = $&low"
echo "tail6_ua_per_fin_at_0v735 = $&high"
let supply_low = supply[0]
let supply_high = supply[2]
echo "supply_ua_at_0v665 = $&supply_low"
echo "supply_ua_at_0v735 = $&supply_high"
.endc
.end
