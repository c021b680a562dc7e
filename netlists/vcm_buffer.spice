* vcm_buffer: class-AB source follower that holds VCM, and the top-plate and hold switches to VCM
* GN and GP come from the divider taps. MN1 and MP1 set the quiescent current of MN2 and MP2 (1:5).
* The PMOS bodies sit on their sources, which brings VSG of the PMOS near VGS of the NMOS.

.subckt vcm_buffer TOP HOLD SMPT GN GP VCM VDD VSS
* bias diodes and followers
XMN1 GN GN M VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMP1 GP GP M M sg13_lv_pmos w=10u l=1u ng=2 m=1
XMN2 VDD GN VCM VSS sg13_lv_nmos w=5u l=1u ng=5 m=1
XMP2 VSS GP VCM VCM sg13_lv_pmos w=50u l=1u ng=10 m=1
* switch control buffers
XN1 STN SMPT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XP1 STN SMPT VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XN2 ST STN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XP2 ST STN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
* Top plate and hold capacitor to VCM. XPT is 0.5 um long because a 0.13 um PMOS leaks ten times more
* at ff and 85 degC, which drains the floating top plate during a conversion. The hold capacitor
* equals the top plate, so its switch equals the top-plate switch, and HOLD tracks a VCM disturbance
* as the top plate does.
XNT TOP ST VCM VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XPT TOP STN VCM VDD sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XNH HOLD ST VCM VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XPH HOLD STN VCM VDD sg13_lv_pmos w=8u l=0.5u ng=2 m=1
.ends vcm_buffer
