.subckt wenlo VIN VSS PD
XN1 VSS PD VSS VSS sg13_lv_nmos w=1q l=1u ng=1
.ends wenlo
