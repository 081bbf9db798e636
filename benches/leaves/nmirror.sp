nmirror_finger: threshold and gm/Id
.include corner.spice
.include dut.spice

xdut d g 0 dut
vgs g 0 dc 0
vds d 0 dc 0.6

.control
set num_threads=1

* SATURATION, VDS 0.6 V
dc vgs 0 1.2 1m
let id = -i(vds)
let gm_over_id = deriv(id) / id
meas dc vth find v(g) when id = 200n
meas dc gm_id find gm_over_id when id = 3u
echo "vth_v = $&vth" > figures.txt
echo "gm_id_per_v = $&gm_id" >> figures.txt
.endc
.end
