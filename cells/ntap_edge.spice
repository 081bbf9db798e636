* ntap_edge: n-well guard-ring edge, no devices
.subckt ntap_edge NW
.ends ntap_edge
