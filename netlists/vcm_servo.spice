* vcm_servo: holds the follower chain of vcm_buffer where VCM equals the ladder midpoint VCMT
* The ladder runs from VDD through MPT, its twelve units and MPB to VSS. MPT and MPB are equal PMOS
* diodes with their bodies on their sources, so VCMT stays at VDD/2. MPT is the bias reference of
* the chain source MPS and the amplifier tail MAT, and VCMT takes one gate only.

.subckt vcm_servo GN GP VCM VCMT LT LB VDD VSS
* ladder end diodes
XMPT LT LT VDD VDD sg13_lv_pmos w=16u l=8u ng=1 m=1
XMPB VSS VSS LB LB sg13_lv_pmos w=16u l=8u ng=1 m=1
* chain source and servo-driven sink
XMPS GN LT VDD VDD sg13_lv_pmos w=8u l=4u ng=1 m=1
XMNS GP NS VSS VSS sg13_lv_nmos w=8u l=4u ng=1 m=1
* servo amplifier
* The pair's bodies sit on VDD, not on the tail T: a well on T follows the sampling kick on VCM and
* carries it through MA2 onto VCMT, the front end's reference.
XMAT T LT VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=1
XMA1 DA VCM T VDD sg13_lv_pmos w=4u l=4u ng=1 m=1
XMA2 NS VCMT T VDD sg13_lv_pmos w=4u l=4u ng=1 m=1
XMA3 DA DA VSS VSS sg13_lv_nmos w=0.5u l=5u ng=1 m=1
XMA4 NS DA VSS VSS sg13_lv_nmos w=0.5u l=5u ng=1 m=1
* Miller capacitor around MNS and the chain, and the hold capacitors of the follower gates. The chain
* floats between two current sources, so without XCN and XCP the follower gates would follow the
* sampling kick through the followers' gate capacitance.
XCC NS GP cap_cmim w=31.4u l=33.3u m=1
XCP GP VSS cap_cmim w=17.3u l=19.6u m=1
XCN GN VSS cap_cmim w=11.3u l=19.6u m=1
.ends vcm_servo
