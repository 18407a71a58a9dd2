* Antenna case top

.subckt wenlo VIN VOUT VREF VSS PD
XBUF VIN VSS PD PDH wenlo_buffer
XAMP VIN VSS VREF OUT wenlo_amp
XRIN PD PDR VSS rhigh w=0.5u l=10u b=0
XNR PDH PDR VSS VSS sg13_lv_nmos w=2u l=1u ng=1
.ends wenlo
