* Two-pole model of an OTA for the trim benches: a0 of gain, unity gain at
* ugf and a second pole at p2, single-ended about the virtual ground's
* reference. The real OTA's figures replace these three parameters.
.param ota_a0_db = 50
.param ota_ugf = 10e6
.param ota_p2 = 40e6

.subckt ota_model vg ref out ocm
.param a0 = {10 ** (ota_a0_db / 20)}
.param p1 = {ota_ugf / a0}
egain n1 0 vg ref {-a0}
rpole1 n1 n2 1k
cpole1 n2 0 {1 / (2 * 3.141592653589793 * p1 * 1k)}
ebuffer n3 0 n2 0 1
rpole2 n3 n4 1k
cpole2 n4 0 {1 / (2 * 3.141592653589793 * ota_p2 * 1k)}
eout out ocm n4 0 1
.ends ota_model
