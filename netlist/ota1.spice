* ota1: two-stage Miller OTA, fully differential, pfet input pair. Written by
* design/schematics.tcl from design/ota.tcl; do not edit.
.subckt ota1 INP INN OUTP OUTN IBIAS VDD VSS
XM_input_a_A XA INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=24
XM_input_a_B XB INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=24
XM_input_b_A XA INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=24
XM_input_b_B XB INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=24
XM_output_A OUTP XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=64
XM_output_B OUTN XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=64
XM_loads_a_LA XA BN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=16
XM_loads_a_LB XB BN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=16
XM_loads_b_LA XA BN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=14
XM_loads_b_LB XB BN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=14
XM_loads_b_CA XA CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=2
XM_loads_b_CB XB CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=2
XM_sense_n_BD BN BN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=12
XM_sense_n_SA CMG OUTP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1
XM_sense_n_SB CMG OUTN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1
XM_sense_p_SA CMG OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=3
XM_sense_p_SB CMG OUTN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=3
XM_tail_PT PT PT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=4
XM_tail_TL TAIL PT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=24
XM_tail_BF BN PT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=4
XM_sources_PB PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2
XM_sources_PA OUTP PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=19
XM_sources_PN OUTN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=19
XM_sources_CC CMG PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=4
XM_bias_NB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=2
XM_bias_NP PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=1
XM_bias_NT PT IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=1
XM_bias_CD CMG CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=4
XC_miller_A XA OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=4
XC_miller_B XB OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=4
.ends ota1
