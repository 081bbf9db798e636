res_string_r8c8 extracted against the emitted netlist at one corner
.include corner.spice
.include extracted.spice
.include emitted.spice

* STRINGS, 0.1 V from A to B with the body on VSS
xextracted a_extracted 0 0 res_string_r8c8
vextracted a_extracted 0 dc 0.1
xemitted a_emitted 0 0 emitted_res_string_r8c8
vemitted a_emitted 0 dc 0.1

.control
set num_threads=1
op
let extracted_kohm = 0.1 / abs(i(vextracted)) / 1e3
let emitted_kohm = 0.1 / abs(i(vemitted)) / 1e3
echo "extracted_kohm = $&extracted_kohm" > figures.txt
echo "emitted_kohm = $&emitted_kohm" >> figures.txt
.endc
.end
