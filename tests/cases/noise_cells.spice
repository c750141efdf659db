* =============================================================================
* noise_cells.spice    Small cells for the stage cut tests
* =============================================================================

* Two inverters, the second loaded by a wire
.subckt chain vdd vss a y
NP1 m a vdd vdd pmos_lvt nfin=2 l=20n
NN1 m a vss vss nmos_lvt nfin=1 l=20n
CW1 m 0 { cw }
NP2 y m vdd vdd pmos_lvt nfin=4 l=20n
NN2 y m vss vss nmos_lvt nfin=2 l=20n
.ends

* Precharged node discharged through a two-device stack
.subckt dyn vdd vss clk en out
NP1 out clk vdd vdd pmos_lvt nfin=2 l=20n
NN1 out en mid vss nmos_lvt nfin=3 l=20n
NN2 mid clk vss vss nmos_lvt nfin=3
+ l=20n
.ends
