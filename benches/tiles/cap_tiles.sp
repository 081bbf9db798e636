cap_plate_r8c8 extracted against the emitted netlist at one corner
.include corner.spice
.include extracted.spice
.include emitted.spice

* PLATES, TOP driven at 100 kHz and the current read at BOT
xextracted top_extracted bot_extracted 0 cap_plate_r8c8
vtop_extracted top_extracted 0 dc 0 ac 1
vbot_extracted bot_extracted 0 dc 0
xemitted top_emitted bot_emitted 0 emitted_cap_plate_r8c8
vtop_emitted top_emitted 0 dc 0 ac 1
vbot_emitted bot_emitted 0 dc 0

.control
set num_threads=1
ac lin 1 100k 100k
let extracted_ff = abs(imag(i(vbot_extracted))) / (2 * pi * 100e3) * 1e15
let emitted_ff = abs(imag(i(vbot_emitted))) / (2 * pi * 100e3) * 1e15
echo "extracted_ff = $&extracted_ff" > figures.txt
echo "emitted_ff = $&emitted_ff" >> figures.txt
.endc
.end
