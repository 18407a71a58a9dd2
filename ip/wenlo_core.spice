* Wenlo regulator core

.subckt wenlo_core VIN VSS VOUT VCTRL IB

* pass device
* 1.39 mA at VSG 0.83 V and VSD 0.18 V at slow, 65 nA of leakage at fast with VG at VIN
XMP VOUT VG VIN VIN sg13_lv_pmos w=56u l=0.13u ng=14

* control transistor, own n-well at VOUT
* VSG 0.43 V at 2.4 uA at slow keeps VCTRL above the amplifier's floor
XMC NC VCTRL VOUT VOUT sg13_lv_pmos w=16u l=1u ng=4

* level shift, NMOS mirror at 1:4
* long devices for matching, VGS under 0.40 V at 2.4 uA at slow
XMN1 NC NC VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XMN2 NL NC VSS VSS sg13_lv_nmos w=1u l=4u ng=1

* level shift, PMOS mirror at 4:1 into VG
* the quarter-current middle branch saves quiescent current, and XMP2 stays wide to beat the sense path at any VG
XMP1 NL NL VIN VIN sg13_lv_pmos w=2u l=2u ng=1
XMP2 VG NL VIN VIN sg13_lv_pmos w=8u l=2u ng=2

* VG sink, summing diode
* IB, the sensed pass current and the dynamic current add in XMNS, and XMSK sinks 2.5 times that
XMNS IB IB VSS VSS sg13_lv_nmos w=2u l=4u ng=1
XMSK VG IB VSS VSS sg13_lv_nmos w=5u l=4u ng=2

* pass current sense
* XMSC holds the sense drain near VOUT, so XMS sees the pass device's VSD at every corner
XMS XS VG VIN VIN sg13_lv_pmos w=0.15u l=8u ng=1
XMSC IB VCTRL XS XS sg13_lv_pmos w=8u l=1u ng=2

* dynamic sink
* XMD runs at twice the diode XMDB, 0.09 uA, and adds current while VOUT falls
* XMDB has its own line because biasing ND from VREP closed a positive loop through the VG conductance
XMDB NDB NDB VIN VIN sg13_lv_pmos w=1u l=0.5u ng=1
XMDBS NDB IB VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1
XMD IB ND VIN VIN sg13_lv_pmos w=2u l=0.5u ng=1
XC1 VOUT ND cap_cmim w=37u l=37u
XRB NDB ND VSS rhigh w=0.5u l=1600u b=0

* VG conductance
* XMG sits between VG and a replica of MP's gate at its zero-load current, so it carries almost no current at zero load
* Its gate is one weak-inversion VSG below VREP, so its current saturates near 0.1 uA as VG falls with load
XMR VREP VREP VIN VIN sg13_lv_pmos w=4u l=0.13u ng=1
XMRS VREP IB VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XMR2 VRB VRB VREP VIN sg13_lv_pmos w=0.3u l=2u ng=1
XMRBS VRB IB VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1
XMG VG VRB VREP VIN sg13_lv_pmos w=0.6u l=2u ng=1

* pole splitting
XCM VG VOUT cap_cmim w=34u l=34u
XCZ VG VZ cap_cmim w=73u l=73u
XRZ VZ VOUT VSS rhigh w=0.5u l=18u b=0

* wire load estimates
CWVG VG VSS 5f
CWVOUT VOUT VSS 20f
CWNC NC VSS 2f
CWNL NL VSS 2f
CWNS IB VSS 2f
CWND ND VSS 2f
CWNDB NDB VSS 2f
CWXS XS VSS 1f
CWVRB VRB VSS 1f
CWVREP VREP VSS 2f

.ends wenlo_core
