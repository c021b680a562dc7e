* guard_ring_p_30x2p5: ptap guard ring around one probe transistor, the ring is its body tie
.subckt guard_ring_p_30x2p5 D G S VSS
XM1 D G S VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
