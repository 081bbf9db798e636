* ptap_edge: substrate guard-ring edge, no devices
.subckt ptap_edge VSS
.ends ptap_edge
