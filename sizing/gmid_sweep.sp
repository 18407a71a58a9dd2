* gm/ID sweep of sg13_lv devices
.lib {MODELS}/cornerMOSlv.lib {PROCESS}
.temp {TEMP}
.param lch={LENGTH} vds=0.3

* devices under test, 1 um wide
XMN dn gn 0 0 sg13_lv_nmos w=1u l={lch}
XMP dp gp 0 0 sg13_lv_pmos w=1u l={lch}
VDN dn 0 {vds}
VGN gn 0 0
VDP dp 0 {-vds}
VGP gp 0 0

.control
set wr_singlescale
set wr_vecnames

* sweep at two drain voltages for gds
dc VGN 0 1.2 0.005
let idn = -i(VDN)
wrdata nmos_near.txt idn
dc VGP 0 -1.2 -0.005
let idp = i(VDP)
wrdata pmos_near.txt idp
alterparam vds = 0.35
reset
dc VGN 0 1.2 0.005
let idn = -i(VDN)
wrdata nmos_far.txt idn
dc VGP 0 -1.2 -0.005
let idp = i(VDP)
wrdata pmos_far.txt idp
.endc
.end
