* Wenlo top level

.subckt wenlo VIN VOUT VREF VSS PD
XPD VIN VSS PD PDH PDL wenlo_pd
XBIAS VIN VSS IBEA IBCORE PDH PDL wenlo_bias
XEA VIN VSS VOUT VREF FB VCTRL IBEA PDH SUP wenlo_ea
* the level shift's output, the pass gate and the sensed current meet here, so probes can sit between them
XCORE VIN VSS VOUT VCTRL IBCORE VG VG VG PDH PDL SUP wenlo_core
XDIV VOUT FB VSS wenlo_div

.ends wenlo
