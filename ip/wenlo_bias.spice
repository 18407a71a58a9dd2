* Wenlo bias block
.subckt wenlo_bias VIN VSS IB_EA IB_CORE

* beta multiplier core
XMN1 NG NG VSS VSS sg13_lv_nmos w=2u l=4u ng=1 $ unit diode, gm/ID 26 at 0.1 uA
XMN2 PG NG NS VSS sg13_lv_nmos w=16u l=4u ng=8 $ eight units, NS rises about 72 mV
XRB NS VSS VSS rhigh w=0.5u l=54.5u b=3 $ 713 kohm, four segments
XMP1 PG PG VIN VIN sg13_lv_pmos w=1.5u l=8u ng=1 $ diode, moderate inversion for matching
XMP2 NG PG VIN VIN sg13_lv_pmos w=1.5u l=8u ng=1 $ returns the branch current to MN1

* current outputs
XMEA IB_EA PG VIN VIN sg13_lv_pmos w=1.5u l=8u ng=1 $ one unit, long for output resistance
XMCORE1 IB_CORE PG VIN VIN sg13_lv_pmos w=1.5u l=8u ng=1 $ three units
XMCORE2 IB_CORE PG VIN VIN sg13_lv_pmos w=1.5u l=8u ng=1
XMCORE3 IB_CORE PG VIN VIN sg13_lv_pmos w=1.5u l=8u ng=1

* start-up
* At zero current MSN leaks more than MSP, so SU rests well below VIN and MSI injects into NG.
* Once the core runs, MSP lifts SU to VIN, and MSN, sharing MN2's source, draws only about 1% of a branch.
XMSP SU PG VIN VIN sg13_lv_pmos w=1.5u l=8u ng=1 $ one mirror unit
XMSN SU NG NS VSS sg13_lv_nmos w=0.15u l=4u ng=1 $ minimum width, density of one MN2 finger
XMSI NG SU VIN VIN sg13_lv_pmos w=0.15u l=4u ng=1 $ about 0.7 uA into NG while SU is low
XCSU SU VSS cap_cmim w=6u l=6u $ 54 fF keeps a supply edge from lifting SU through MSI's gate

* estimated wire loads
CWPG PG VSS 4f
CWNG NG VSS 5f
.ends wenlo_bias
