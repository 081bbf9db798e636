res_r1c1 and cap_r1c1 at one corner
.include corner.spice
.include res_r1c1.spice
.include cap_r1c1.spice

* RESISTOR, 0.1 V across the unit
xres a 0 0 res_r1c1
vres a 0 dc 0.1

* CAPACITOR, plate to plate, with the bottom plate's current read
xcap top bot 0 cap_r1c1
vtop top 0 dc 0 ac 1
vbot bot 0 dc 0

.control
set num_threads=1
op
let r_kohm = 0.1 / abs(i(vres)) / 1e3
echo "res_kohm = $&r_kohm" > figures.txt
ac lin 1 100k 100k
let c_ff = abs(imag(i(vbot))) / (2 * pi * 100e3) * 1e15
echo "cap_ff = $&c_ff" >> figures.txt
.endc
.end
