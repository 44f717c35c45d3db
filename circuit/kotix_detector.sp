* kotix_detector: square-law power detector on RFOUT with a matched replica

.subckt kotix_detector rfout vdd vss ibdet vdet vdref

* sense and replica
* 300 um2 of gate each for matching; L = 5u keeps them in strong inversion near 0.25 V of overdrive
xmsense dsense gsense vss vss sg13_lv_nmos w=60u l=5u ng=6
xmreplica dreplica greplica vss vss sg13_lv_nmos w=60u l=5u ng=6

* cascodes
* gates on vdd hold the thin-oxide drains near 1 V at 1.95 V, so only the hv devices see the supply
xmcsense vdet vdd dsense vss sg13_hv_nmos w=40u l=0.6u ng=4
xmcreplica vdref vdd dreplica vss sg13_hv_nmos w=40u l=0.6u ng=4
* 1 pF returns the f0 drain current locally; without it the node between the pair swings over the rails
xcdsense dsense vss cap_cmim w=26u l=26u
xcdreplica dreplica vss cap_cmim w=26u l=26u

* gate bias from IBDET
* 1/7.5 of the sense width, so 20 uA of IBDET sets about 170 uA a branch
xmdiode ibdet ibdet vss vss sg13_lv_nmos w=8u l=5u ng=1
* 1 pF keeps the RF leaking back through the sense gate's resistor off the diode
xcdiode ibdet vss cap_cmim w=26u l=26u
* 1 kohm, 60 times the gate node's reactance at 1.95 GHz
xrgsense ibdet gsense vss rsil w=1u l=143u
xrgreplica ibdet greplica vss rsil w=1u l=143u

* tap divider
* 0.54 pF into about 3.3 pF of gate and shunt: 0.22 to 0.25 V at the gate for 14 dBm at RFOUT
xctap rfout gsense cap_cmim w=19u l=19u
* 1 pF shunt holds the ratio steady against the gate capacitance
xcshunt gsense vss cap_cmim w=26u l=26u
* replica gate network is the same, its tap returned to vss
xctapreplica vss greplica cap_cmim w=19u l=19u
xcshuntreplica greplica vss cap_cmim w=26u l=26u

* loads
* 3.3 kohm drops about 0.55 V; at 1.65 V, 105 C and 14 dBm the sense drain nears triode on the RF peaks
xrlsense vdd vdet vss rsil w=1u l=471u
xrlreplica vdd vdref vss rsil w=1u l=471u

* output filter
* 1 pF: about 80 ohm at f0, tau near 3.5 ns with the load resistor
xcfsense vdet vss cap_cmim w=26u l=26u
xcfreplica vdref vss cap_cmim w=26u l=26u

.ends kotix_detector
