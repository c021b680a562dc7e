* rppd_ladder: twelve rppd units in series from N0 to N12, tapped at N2, N6 and N10, one shorted dummy at each end
.subckt rppd_ladder N0 N2 N6 N10 N12 VSS
XR1 N0 N1 VSS rppd w=0.5u l=60u b=7 ps=0.18u
XR2 N1 N2 VSS rppd w=0.5u l=60u b=7 ps=0.18u
XR3 N2 N3 VSS rppd w=0.5u l=60u b=7 ps=0.18u
XR4 N3 N4 VSS rppd w=0.5u l=60u b=7 ps=0.18u
XR5 N4 N5 VSS rppd w=0.5u l=60u b=7 ps=0.18u
XR6 N5 N6 VSS rppd w=0.5u l=60u b=7 ps=0.18u
XR7 N6 N7 VSS rppd w=0.5u l=60u b=7 ps=0.18u
XR8 N7 N8 VSS rppd w=0.5u l=60u b=7 ps=0.18u
XR9 N8 N9 VSS rppd w=0.5u l=60u b=7 ps=0.18u
XR10 N9 N10 VSS rppd w=0.5u l=60u b=7 ps=0.18u
XR11 N10 N11 VSS rppd w=0.5u l=60u b=7 ps=0.18u
XR12 N11 N12 VSS rppd w=0.5u l=60u b=7 ps=0.18u
XD1 VSS VSS VSS rppd w=0.5u l=60u b=7 ps=0.18u
XD2 VSS VSS VSS rppd w=0.5u l=60u b=7 ps=0.18u
.ends
