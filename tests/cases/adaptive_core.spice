* Known transadmittances for the sense-loop bench
* The follower path returns -gf and the sense path +gs per volt of VG into the joined gate node.
.param vdd=1.2 iload=0 gf={gf} gs={gs}

.subckt wenlo_core VIN VSS VOUT VCTRL IB VGD VG SENSE PDH PDL SUP
GFOL VGD VSS VG VSS {gf}
GSEN VSS SENSE VG VSS {gs}
IPULL VSS VGD {0.5*(gf-gs)}
RVOUT VIN VOUT 1k
RIB IB VSS 1meg
.ends wenlo_core
