* Wenlo bias block
.subckt wenlo_bias VIN VSS IB_EA IB_CORE PDH PDL

* beta multiplier core
XMN1 NG NG VSS VSS sg13_lv_nmos w=2u l=4u ng=1 $ unit diode, gm/ID 26 at 0.1 uA
XMN2 PG NG NS VSS sg13_lv_nmos w=16u l=4u ng=8 $ eight units, NS rises about 72 mV
XRB1 NS RB1 VSS rhigh w=0.5u l=13.66u b=0 $ 713 kohm in sixteen straight segments, as drawn
XRB2 RB1 RB2 VSS rhigh w=0.5u l=13.66u b=0
XRB3 RB2 RB3 VSS rhigh w=0.5u l=13.66u b=0
XRB4 RB3 RB4 VSS rhigh w=0.5u l=13.66u b=0
XRB5 RB4 RB5 VSS rhigh w=0.5u l=13.66u b=0
XRB6 RB5 RB6 VSS rhigh w=0.5u l=13.66u b=0
XRB7 RB6 RB7 VSS rhigh w=0.5u l=13.66u b=0
XRB8 RB7 RB8 VSS rhigh w=0.5u l=13.66u b=0
XRB9 RB8 RB9 VSS rhigh w=0.5u l=13.66u b=0
XRB10 RB9 RB10 VSS rhigh w=0.5u l=13.66u b=0
XRB11 RB10 RB11 VSS rhigh w=0.5u l=13.66u b=0
XRB12 RB11 RB12 VSS rhigh w=0.5u l=13.66u b=0
XRB13 RB12 RB13 VSS rhigh w=0.5u l=13.66u b=0
XRB14 RB13 RB14 VSS rhigh w=0.5u l=13.66u b=0
XRB15 RB14 RB15 VSS rhigh w=0.5u l=13.66u b=0
XRB16 RB15 VSS VSS rhigh w=0.5u l=13.66u b=0
XMP1 PG PG VIN VIN sg13_lv_pmos w=1.5u l=8u ng=1 $ diode, moderate inversion for matching
XMP2 NG PG VIN VIN sg13_lv_pmos w=1.5u l=8u ng=1 $ returns the branch current to MN1

* current outputs
XMEA IB_EA PG VIN VIN sg13_lv_pmos w=1.5u l=8u ng=1 $ one unit, long for output resistance
XMCORE1 IB_CORE PG VIN VIN sg13_lv_pmos w=1.5u l=8u ng=1 $ three units
XMCORE2 IB_CORE PG VIN VIN sg13_lv_pmos w=1.5u l=8u ng=1
XMCORE3 IB_CORE PG VIN VIN sg13_lv_pmos w=1.5u l=8u ng=1

* start-up
* With the core dead, MSL leaks what MN2 leaks, four times the stack's share of it, so SU rests near VSS and MSI injects.
* Once the core runs, NS lifts MSL's source by I x RB, which cuts its leakage about eightfold, and the stack holds SU at VIN.
XMSP1 SP1 PG VIN VIN sg13_lv_pmos w=1.5u l=8u ng=1 $ four mirror units in series, a quarter of a branch
XMSP2 SP2 PG SP1 VIN sg13_lv_pmos w=1.5u l=8u ng=1
XMSP3 SP3 PG SP2 VIN sg13_lv_pmos w=1.5u l=8u ng=1
XMSP4 SU PG SP3 VIN sg13_lv_pmos w=1.5u l=8u ng=1
XMSL SU VSS NS VSS sg13_lv_nmos w=16u l=4u ng=8 $ copy of MN2 with its gate at VSS, about 3 nA at fast once running
XMSI NG SU SI VIN sg13_lv_pmos w=0.15u l=4u ng=1 $ about 1 uA into NG while SU is low
XMSW SI PDH VIN VIN sg13_lv_pmos w=1u l=0.5u ng=1 $ cuts the injector in power-down
XCSU SU VSS cap_cmim w=4u l=4u $ 24 fF keeps SU under a third of a supply edge

* power-down switches
* Every switch is long, because its off leakage at fast and hot lands on a node that carries nanoamps.
* SU must sit at VSS through power-down, because PG at VIN pumps it above the supply through the
* stack, and the leaker alone then takes over 100 us to bring it down after a short pulse.
XMDN NG PDH VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 $ NMOS gate line to VSS
XMDP PG PDL VIN VIN sg13_lv_pmos w=0.5u l=4u ng=1 $ PMOS gate line to VIN, so every output is off
XMDS SU PDH VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 $ start-up sense node to VSS, so the injector fires at the release
.ends wenlo_bias
