* =============================================================================
* ring_jitter_ring.spice    Three-stage ring for the device search
* =============================================================================
.subckt ring vreg vss b0 osc
NP1 n2 n1 vreg vreg pmos_lvt nfin=1000 l=20n
NN1 n2 n1 vss vss nmos_lvt nfin=1000 l=20n
C11 n2 n2_c0 { 105f * cscale }
NS10 n2_c0 b0 vss vss nmos_lvt nfin=210 l=20n
NP2 n3 n2 vreg vreg pmos_lvt nfin=1000 l=20n
NN2 n3 n2 vss vss nmos_lvt nfin=1000 l=20n
NP3 n1 n3 vreg vreg pmos_lvt nfin=1000 l=20n
NN3 n1 n3 vss vss nmos_lvt nfin=1000 l=20n
NPO osc n1 vreg vreg pmos_lvt nfin=16 l=20n
NNO osc n1 vss vss nmos_lvt nfin=16 l=20n
.ends
