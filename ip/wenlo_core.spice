* Wenlo regulator core

.subckt wenlo_core VIN VSS VOUT VCTRL IB

* pass device
* 1.39 mA at VSG 0.83 V and VSD 0.18 V at slow, 65 nA of leakage at fast with VG at VIN
XMP VOUT VG VIN VIN sg13_lv_pmos w=56u l=0.13u ng=14

* control transistor, own n-well at VOUT
* VSG 0.43 V at 2.4 uA at slow keeps VCTRL above the amplifier's floor
XMC NC VCTRL VOUT VOUT sg13_lv_pmos w=16u l=1u ng=4

* level shift, NMOS mirror
* long devices for matching, VGS under 0.40 V at 2.4 uA at slow
XMN1 NC NC VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XMN2 NL NC VSS VSS sg13_lv_nmos w=4u l=4u ng=1

* level shift, PMOS mirror into VG
XMP1 NL NL VIN VIN sg13_lv_pmos w=8u l=2u ng=2
XMP2 VG NL VIN VIN sg13_lv_pmos w=8u l=2u ng=2

* VG sink, summing diode
* IB, the sensed pass current and the dynamic current add in XMNS, and XMSK sinks twice that
XMNS IB IB VSS VSS sg13_lv_nmos w=2u l=4u ng=1
XMSK VG IB VSS VSS sg13_lv_nmos w=4u l=4u ng=2

* pass current sense
* about 1/1000 of the pass current, so the sink grows by about 3 uA at 1 mA
XMS IB VG VIN VIN sg13_lv_pmos w=0.22u l=0.72u ng=1

* dynamic sink
* XMD copies the diode XMDB at 0.05 uA and adds current while VOUT falls
* XMDB has its own line because biasing ND from VREP closed a positive loop through XRG
XMDB NDB NDB VIN VIN sg13_lv_pmos w=1.6u l=0.13u ng=1
XMDBS NDB IB VSS VSS sg13_lv_nmos w=0.25u l=4u ng=1
XMD IB ND VIN VIN sg13_lv_pmos w=1.6u l=0.13u ng=1
XC1 VOUT ND cap_cmim w=26u l=26u
XRB NDB ND VSS rhigh w=0.5u l=400u b=0

* VG conductance
* XRG ends on a replica of MP's gate at its zero-load current, so it carries almost no current at zero load at every corner
XMR VREP VREP VIN VIN sg13_lv_pmos w=4u l=0.13u ng=1
XMRS VREP IB VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XRG VG VREP VSS rhigh w=0.5u l=37u b=0

* pole splitting
XCM VG VOUT cap_cmim w=52u l=52u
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
CWVREP VREP VSS 2f

.ends wenlo_core
