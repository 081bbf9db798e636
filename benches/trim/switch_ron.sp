Trim switch on-resistance, nfet_01v8_lvt at L 0.35 um, tt, 27 C, gate at VDD + 0.45 V
.include corner.spice
.temp 27

* SWITCHES AT THE DRAWN WIDTHS
* Each drain sits 1 mV above the shared source at VCM, the body on VSS.
XW4 dw4 gate src 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
XW8 dw8 gate src 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35
XW20 dw20 gate src 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35
VW4 dw4 src 0.001
VW8 dw8 src 0.001
VW20 dw20 src 0.001

* BIAS
VGATE gate 0 1.65
VSRC src 0 0.30

.control
set num_threads=1
op
let ron_ohm_um_w4 = 4 * 0.001 / (-i(vw4))
let ron_ohm_um_w8 = 8 * 0.001 / (-i(vw8))
let ron_ohm_um_w20 = 20 * 0.001 / (-i(vw20))
echo "ron_ohm_um_w4 = $&ron_ohm_um_w4"
echo "ron_ohm_um_w8 = $&ron_ohm_um_w8"
echo "ron_ohm_um_w20 = $&ron_ohm_um_w20"
.endc
.end
