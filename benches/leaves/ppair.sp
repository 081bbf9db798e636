ppair_unit finger A at the supply: threshold and gm/Id
.include corner.spice
.include dut.spice

xdut d g s dut
vsup s 0 dc {vdd}
vsg s g dc 0
vsd s d dc 0.6

.control
set num_threads=1

* SATURATION, VSD 0.6 V
dc vsg 0 1.2 1m
let id = -i(vsd)
let vsg_sweep = v(s) - v(g)
let gm_over_id = deriv(id) / id
meas dc vth find vsg_sweep when id = 400n
meas dc gm_id find gm_over_id when id = 6u
echo "vth_v = $&vth" > figures.txt
echo "gm_id_per_v = $&gm_id" >> figures.txt
.endc
.end
