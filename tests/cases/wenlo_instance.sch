v {xschem version=3.4.7 file_version=1.2
* One Wenlo instance
}
G {}
K {}
V {}
S {}
E {}
C {wenlo.sym} 0 0 0 0 {name=x1}
C {iopin.sym} -40 -80 3 0 {name=p1 lab=vdd_in}
C {opin.sym} 100 0 0 0 {name=p2 lab=vdd_ret}
C {ipin.sym} -100 -20 0 0 {name=p3 lab=ref_060}
C {iopin.sym} -40 80 1 0 {name=p4 lab=gnd}
C {ipin.sym} -100 20 0 0 {name=p5 lab=ldo_off}
