npair_unit finger A: threshold, gm/Id and on-resistance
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
meas dc vth find v(g) when id = 400n
meas dc gm_id find gm_over_id when id = 6u
echo "vth_v = $&vth" > figures.txt
echo "gm_id_per_v = $&gm_id" >> figures.txt

* TRIODE, VDS 10 MV
alter vds dc = 0.01
dc vgs 0 1.2 1m
let id = -i(vds)
let gm = deriv(id)
meas dc id_078 find id at = 0.78
meas dc id_054 find id at = 0.54
let ron_078 = 0.01 / id_078
let ron_054 = 0.01 / id_054
echo "ron_078_ohm = $&ron_078" >> figures.txt
echo "ron_054_ohm = $&ron_054" >> figures.txt

* Threshold by linear extrapolation from the point of greatest gm, less half of VDS.
let peak = gm ge vecmax(gm)
let vth_lin = vecmax(peak * (v(g) - id / gm - 0.005))
echo "vth_lin_v = $&vth_lin" >> figures.txt
.endc
.end
