* Wenlo top level

.subckt wenlo VIN VOUT VREF VSS
XBIAS VIN VSS IBEA IBCORE wenlo_bias
XEA VIN VSS VREF FB VCTRL IBEA wenlo_ea
XCORE VIN VSS VOUT VCTRL IBCORE wenlo_core
XDIV VOUT FB VSS wenlo_div

* wire load estimates
CWVCTRL VCTRL VSS 10f
CWFB FB VSS 5f
.ends wenlo
