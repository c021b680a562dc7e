* rppd_ladder_4u_w1_l20_b1: four rppd units of one bend in series from N0 to N4, tapped at N2, one shorted dummy at each end
.subckt rppd_ladder_4u_w1_l20_b1 N0 N2 N4 VSS
XR1 N0 N1 VSS rppd w=1u l=20u b=1 ps=0.18u
XR2 N1 N2 VSS rppd w=1u l=20u b=1 ps=0.18u
XR3 N2 N3 VSS rppd w=1u l=20u b=1 ps=0.18u
XR4 N3 N4 VSS rppd w=1u l=20u b=1 ps=0.18u
XD1 VSS VSS VSS rppd w=1u l=20u b=1 ps=0.18u
XD2 VSS VSS VSS rppd w=1u l=20u b=1 ps=0.18u
.ends
