* ntap_corner: n-well guard-ring corner, no devices
.subckt ntap_corner NW
.ends ntap_corner
