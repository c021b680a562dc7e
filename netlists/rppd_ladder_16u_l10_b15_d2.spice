* rppd_ladder_16u_l10_b15_d2: sixteen rppd units in series from N0 to N16, tapped at N4, N8 and N12, two shorted dummies at each end
.subckt rppd_ladder_16u_l10_b15_d2 N0 N4 N8 N12 N16 VSS
XR1 N0 N1 VSS rppd w=0.5u l=10u b=15 ps=0.18u
XR2 N1 N2 VSS rppd w=0.5u l=10u b=15 ps=0.18u
XR3 N2 N3 VSS rppd w=0.5u l=10u b=15 ps=0.18u
XR4 N3 N4 VSS rppd w=0.5u l=10u b=15 ps=0.18u
XR5 N4 N5 VSS rppd w=0.5u l=10u b=15 ps=0.18u
XR6 N5 N6 VSS rppd w=0.5u l=10u b=15 ps=0.18u
XR7 N6 N7 VSS rppd w=0.5u l=10u b=15 ps=0.18u
XR8 N7 N8 VSS rppd w=0.5u l=10u b=15 ps=0.18u
XR9 N8 N9 VSS rppd w=0.5u l=10u b=15 ps=0.18u
XR10 N9 N10 VSS rppd w=0.5u l=10u b=15 ps=0.18u
XR11 N10 N11 VSS rppd w=0.5u l=10u b=15 ps=0.18u
XR12 N11 N12 VSS rppd w=0.5u l=10u b=15 ps=0.18u
XR13 N12 N13 VSS rppd w=0.5u l=10u b=15 ps=0.18u
XR14 N13 N14 VSS rppd w=0.5u l=10u b=15 ps=0.18u
XR15 N14 N15 VSS rppd w=0.5u l=10u b=15 ps=0.18u
XR16 N15 N16 VSS rppd w=0.5u l=10u b=15 ps=0.18u
XD1 VSS VSS VSS rppd w=0.5u l=10u b=15 ps=0.18u
XD2 VSS VSS VSS rppd w=0.5u l=10u b=15 ps=0.18u
XD3 VSS VSS VSS rppd w=0.5u l=10u b=15 ps=0.18u
XD4 VSS VSS VSS rppd w=0.5u l=10u b=15 ps=0.18u
.ends
