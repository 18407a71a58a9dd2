* Wenlo feedback divider

.subckt wenlo_div VOUT FB VSS

* three equal units, 600 kohm and 406 um2 each
* separate instances, so each unit draws its own mismatch
XRTOP VOUT FB VSS rhigh w=1u l=406u b=0
XRMID FB MID VSS rhigh w=1u l=406u b=0
XRBOT MID VSS VSS rhigh w=1u l=406u b=0

* feedback filter
* 2 pF on FB puts a pole near 200 kHz, so the amplifier sees less of a fast load dip and of the inner loop
XCF FB VSS cap_cmim w=37u l=37u

* end dummies
XRDA VSS VSS VSS rhigh w=1u l=406u b=0
XRDB VSS VSS VSS rhigh w=1u l=406u b=0

* wire load estimates
CWFB FB VSS 5f
CWMID MID VSS 5f

.ends wenlo_div
