* guard_ring_n_2p03x2p48: ntap guard ring around one probe transistor, the ring ties its NWell
.subckt guard_ring_n_2p03x2p48 D G S VDD
XM1 D G S VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
