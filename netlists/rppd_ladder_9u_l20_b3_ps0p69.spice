* rppd_ladder_9u_l20_b3_ps0p69: nine rppd units in series from N0 to N9, tapped at N1, N3, N5 and N7, one shorted dummy at each end
.subckt rppd_ladder_9u_l20_b3_ps0p69 N0 N1 N3 N5 N7 N9 VSS
XR1 N0 N1 VSS rppd w=0.5u l=20u b=3 ps=0.69u
XR2 N1 N2 VSS rppd w=0.5u l=20u b=3 ps=0.69u
XR3 N2 N3 VSS rppd w=0.5u l=20u b=3 ps=0.69u
XR4 N3 N4 VSS rppd w=0.5u l=20u b=3 ps=0.69u
XR5 N4 N5 VSS rppd w=0.5u l=20u b=3 ps=0.69u
XR6 N5 N6 VSS rppd w=0.5u l=20u b=3 ps=0.69u
XR7 N6 N7 VSS rppd w=0.5u l=20u b=3 ps=0.69u
XR8 N7 N8 VSS rppd w=0.5u l=20u b=3 ps=0.69u
XR9 N8 N9 VSS rppd w=0.5u l=20u b=3 ps=0.69u
XD1 VSS VSS VSS rppd w=0.5u l=20u b=3 ps=0.69u
XD2 VSS VSS VSS rppd w=0.5u l=20u b=3 ps=0.69u
.ends
