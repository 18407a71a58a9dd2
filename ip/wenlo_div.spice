* Wenlo feedback divider

.subckt wenlo_div VOUT FB VSS

* three equal units, 600 kohm and 406 um2 each, as four 101.5 um bars in series
* Each unit is drawn as ten 40.6 um bars, which LVS merges in series to the same length.
* separate instances, so each unit draws its own mismatch
XRTOP1 VOUT TOP1 VSS rhigh w=1u l=101.5u b=0
XRTOP2 TOP1 TOP2 VSS rhigh w=1u l=101.5u b=0
XRTOP3 TOP2 TOP3 VSS rhigh w=1u l=101.5u b=0
XRTOP4 TOP3 FB VSS rhigh w=1u l=101.5u b=0
XRMID1 FB MID1 VSS rhigh w=1u l=101.5u b=0
XRMID2 MID1 MID2 VSS rhigh w=1u l=101.5u b=0
XRMID3 MID2 MID3 VSS rhigh w=1u l=101.5u b=0
XRMID4 MID3 MID VSS rhigh w=1u l=101.5u b=0
XRBOT1 MID BOT1 VSS rhigh w=1u l=101.5u b=0
XRBOT2 BOT1 BOT2 VSS rhigh w=1u l=101.5u b=0
XRBOT3 BOT2 BOT3 VSS rhigh w=1u l=101.5u b=0
XRBOT4 BOT3 VSS VSS rhigh w=1u l=101.5u b=0

* feedback filter
* 2 pF on FB puts a pole near 200 kHz, so the amplifier sees less of a fast load dip and of the inner loop
XCF FB VSS cap_cmim w=54.76u l=25u

* end dummies, bar for bar as the units
XRDA1 VSS VSS VSS rhigh w=1u l=101.5u b=0
XRDA2 VSS VSS VSS rhigh w=1u l=101.5u b=0
XRDA3 VSS VSS VSS rhigh w=1u l=101.5u b=0
XRDA4 VSS VSS VSS rhigh w=1u l=101.5u b=0
XRDB1 VSS VSS VSS rhigh w=1u l=101.5u b=0
XRDB2 VSS VSS VSS rhigh w=1u l=101.5u b=0
XRDB3 VSS VSS VSS rhigh w=1u l=101.5u b=0
XRDB4 VSS VSS VSS rhigh w=1u l=101.5u b=0

.ends wenlo_div
