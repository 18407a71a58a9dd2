* Wenlo power-down buffer

.subckt wenlo_pd VIN VSS PD PDH PDL

* input inverter, trip point near half of VIN
* Both devices are long, so a PD high level a little below VIN leaves XP1 with a few nanoamps.
XN1 PDN PD VSS VSS sg13_lv_nmos w=0.15u l=6u ng=1
XP1 PDN PD VIN VIN sg13_lv_pmos w=0.5u l=4u ng=1

* entry filter, charged through the resistor and reset at once on release
XPR RT PDN VIN VIN sg13_lv_pmos w=0.5u l=1u ng=1
XNR PDF PDN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ short, since a long sg13_lv NMOS leaks more at fast and 70 C
XRF1 RT RF1 VSS rhigh w=0.5u l=16u b=0 $ about 0.76 Mohm, drawn as eight 32 um bars that LVS merges in series to the same length
XRF2 RF1 RF2 VSS rhigh w=0.5u l=16u b=0
XRF3 RF2 RF3 VSS rhigh w=0.5u l=16u b=0
XRF4 RF3 RF4 VSS rhigh w=0.5u l=16u b=0
XRF5 RF4 RF5 VSS rhigh w=0.5u l=16u b=0
XRF6 RF5 RF6 VSS rhigh w=0.5u l=16u b=0
XRF7 RF6 RF7 VSS rhigh w=0.5u l=16u b=0
XRF8 RF7 RF8 VSS rhigh w=0.5u l=16u b=0
XRF9 RF8 RF9 VSS rhigh w=0.5u l=16u b=0
XRF10 RF9 RF10 VSS rhigh w=0.5u l=16u b=0
XRF11 RF10 RF11 VSS rhigh w=0.5u l=16u b=0
XRF12 RF11 RF12 VSS rhigh w=0.5u l=16u b=0
XRF13 RF12 RF13 VSS rhigh w=0.5u l=16u b=0
XRF14 RF13 RF14 VSS rhigh w=0.5u l=16u b=0
XRF15 RF14 RF15 VSS rhigh w=0.5u l=16u b=0
XRF16 RF15 PDF VSS rhigh w=0.5u l=16u b=0
XCF VIN PDF VIN VIN sg13_lv_pmos w=10u l=4u ng=2 $ gate capacitor, about 0.55 pF, its spread follows the oxide and not the MIM corner

* detector, long devices for a trip point that holds over corners, and XN3 small for its gate leakage
XN3 PDL PDF VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
XP3 PDL PDF VIN VIN sg13_lv_pmos w=1.2u l=1u ng=1

* output inverter
XN2 PDH PDL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP2 PDH PDL VIN VIN sg13_lv_pmos w=1u l=0.5u ng=1

.ends wenlo_pd
