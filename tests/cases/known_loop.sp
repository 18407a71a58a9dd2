* Known two-pole loop for the Tian probe
* T(s) = A0 / ((1 + s/w1)(1 + s/w2)), broken between vg (driver) and vgp (load)
.param a0={gain} f1={pole1} f2={pole2}

* forward path from vgp around to vg
EAMP n1 0 vgp 0 {-a0}
R1 n1 n2 1k
C1 n2 0 {1/(2*3.14159265359*1k*f1)}
EBUF n3 0 n2 0 1
R2 n3 vg 1k
C2 vg 0 {1/(2*3.14159265359*1k*f2)}

* probe, a short at DC
VINNER vgp vg dc 0 ac 0
IINNER 0 vgp dc 0 ac 0
RLEAK vgp 0 1e12

.control
{runs}
.endc
.end
