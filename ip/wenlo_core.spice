* Wenlo regulator core

.subckt wenlo_core VIN VSS VOUT VCTRL IB VGD VG

* pass device
XMP VOUT VG VIN VIN sg13_lv_pmos w=56u l=0.13u ng=14 $ 1.39 mA at VSG 0.83 V, VSD 0.18 V, slow; 70 nA leakage at fast

* control transistor
* MC has its own n-well at VOUT, so its VSG carries no body effect
XMC NC VCTRL VOUT VOUT sg13_lv_pmos w=16u l=1u ng=4 $ VSG 0.43 V at 2.4 uA, slow

* level shift, NMOS mirror 1:4
XMN1 NC NC VSS VSS sg13_lv_nmos w=4u l=4u ng=1 $ VGS 0.38 V at 2.4 uA, slow
XMN2 NL NC VSS VSS sg13_lv_nmos w=1u l=4u ng=1

* level shift, PMOS mirror 4:1 into VG
* The middle branch runs at a quarter of the control current to save quiescent current.
* XMP2 is kept wide so that its pull-up beats the sense path's sink with VG near VSS.
XMP1 NL NL VIN VIN sg13_lv_pmos w=2u l=2u ng=1
XMP2 VGD NL VIN VIN sg13_lv_pmos w=8u l=2u ng=2

* VG sink
XMNS IB IB VSS VSS sg13_lv_nmos w=2u l=4u ng=1 $ sums IB, sense and dynamic currents
XMSK VGD IB VSS VSS sg13_lv_nmos w=5u l=4u ng=2 $ 2.5 times the sum

* adaptive sense
* XMSC, gated like MC, holds XS near VOUT so that XMS sees the pass device's VSD at every corner
XMS XS VG VIN VIN sg13_lv_pmos w=0.15u l=8u ng=1 $ control current within 1.5x from 0 to 1 mA
XMSC IB VCTRL XS XS sg13_lv_pmos w=8u l=1u ng=2

* dynamic sink
* ND has its own bias line, because biasing it from VREP closed a positive loop through XMG
XMDB NDB NDB VIN VIN sg13_lv_pmos w=1u l=0.5u ng=1
XMDBS NDB IB VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1
XMD IB ND VIN VIN sg13_lv_pmos w=2u l=0.5u ng=1 $ 0.09 uA static, adds current while VOUT falls
XC1 VOUT ND cap_cmim w=37u l=37u $ 2 pF
XRB NDB ND VSS rhigh w=0.5u l=1600u b=0 $ 4.4 Mohm, 9 us with XC1

* VG conductance
* XMG ends on VREP, a replica of MP's gate at its zero-load density, so it carries almost no current at zero load.
* Its gate sits one weak-inversion VSG below VREP, so its current saturates near 0.1 uA as VG falls with load.
XMR VREP VREP VIN VIN sg13_lv_pmos w=4u l=0.13u ng=1
XMRS VREP IB VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XMR2 VRB VRB VREP VIN sg13_lv_pmos w=0.3u l=2u ng=1
XMRBS VRB IB VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1
XMG VGD VRB VREP VIN sg13_lv_pmos w=0.6u l=2u ng=1 $ about 4 uS at zero load

* pole splitting
XCM VG VOUT cap_cmim w=34u l=34u $ 1.7 pF
XCZ VG VZ cap_cmim w=73u l=73u $ 8 pF
XRZ VZ VOUT VSS rhigh w=0.5u l=18u b=0 $ 50 kohm

* wire load estimates
CWVOUT VOUT VSS 20f
CWNC NC VSS 2f
CWNL NL VSS 2f
CWIB IB VSS 2f
CWND ND VSS 2f
CWNDB NDB VSS 2f
CWXS XS VSS 1f
CWVRB VRB VSS 1f
CWVREP VREP VSS 2f

.ends wenlo_core
