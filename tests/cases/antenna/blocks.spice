* Antenna case blocks

.subckt wenlo_buffer VIN VSS IN OUT
XN1 OUT IN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 $ 2 um2
XP1 OUT IN VIN VIN sg13_lv_pmos w=0.5u l=4u ng=2 $ 2 um2 over two fingers
XC1 IN VSS cap_cmim w=10u l=10u
XN2 VSS OUT VSS VSS sg13_lv_nmos w=1u l=1u ng=1
.ends wenlo_buffer

.subckt wenlo_amp VIN VSS INP OUT
XM1 OUT INP VSS VSS sg13_lv_nmos w=800n l=30u ng=2 $ 24 um2
.ends wenlo_amp
