* ptap_corner: substrate guard-ring corner, no devices
.subckt ptap_corner VSS
.ends ptap_corner
