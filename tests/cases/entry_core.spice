* A small core in the extracted netlist's form, for the entry-path split: renumbered devices,
* inner nets in lower case, a device drawn with its drain and source swapped, a MIM, a rhigh bar
* and a wiring capacitance on VIN.
.subckt wenlo_core VIN VSS VOUT VCTRL IB VGD VG SENSE PDH PDL SUP
X0 VOUT VG VIN VIN sg13_lv_pmos w=1u l=0.13u
X1 VIN VG VOUT VIN sg13_lv_pmos w=1u l=0.13u
X2 xs VG VIN VIN sg13_lv_pmos w=1u l=0.13u
X3 IB nd VIN VIN sg13_lv_pmos w=1u l=0.5u
X4 nt ndt VIN VIN sg13_lv_pmos w=1u l=0.5u
X5 VGD nl VIN VIN sg13_lv_pmos w=1u l=1u
X6 VGD vrb vrep VIN sg13_lv_pmos w=0.5u l=2u
X7 VIN VIN VIN VIN sg13_lv_pmos w=1u l=0.13u
X8 sd sd VSS VSS sg13_lv_nmos w=1u l=4u
X9 nd VOUT cap_cmim w=37u l=37u
X10 sd sdo VSS rhigh w=0.5u l=100u
Cw0 VIN VG 1e-15
Cw1 VG VOUT 1e-15
.ends wenlo_core
