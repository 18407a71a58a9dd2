* Wenlo power-down buffer

.subckt wenlo_pd VIN VSS PD PDH PDL

* input inverter, trip point near half of VIN
XN1 PDL PD VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
XP1 PDL PD VIN VIN sg13_lv_pmos w=2u l=1u ng=1

* output inverter
XN2 PDH PDL VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XP2 PDH PDL VIN VIN sg13_lv_pmos w=1u l=0.5u ng=1

.ends wenlo_pd
