* ota2: two-stage Miller OTA, fully differential, pfet input pair. Written by
* design/schematics.tcl from design/ota.tcl; do not edit.
.subckt ota2 INP INN OUTP OUTN VCM IBIAS VDD VSS
XM_input_a_A XA INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=16
XM_input_a_B XB INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=16
XM_input_b_A XA INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=16
XM_input_b_B XB INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=16
XM_icm_p_A QS INP ITA ITA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=2
XM_icm_p_B QR VCM ITA ITA sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=2
XM_icm_n_A QS INN ITB ITB sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=2
XM_icm_n_B QR VCM ITB ITB sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=2
XM_output_A OUTP XA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=48
XM_output_B OUTN XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 m=48
XM_loads_a_LA XA BN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=8
XM_loads_a_LB XB BN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=8
XM_loads_b_LA XA BN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=6
XM_loads_b_LB XB BN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=6
XM_loads_b_CA XA CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1
XM_loads_b_CB XB CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1
XM_loads_b_BD BN BN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=2
XM_sinks_QS QS QS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=2
XM_sinks_QR QR QR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=4
XM_sinks_KA INP QR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1
XM_sinks_KB INN QR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=1
XM_sinks_CD CMG CMG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 m=2
XM_tail_PT PT PT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=5
XM_tail_TL TAIL PT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=20
XM_tail_BF BN PT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=1
XM_sources_PB PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2
XM_sources_PA OUTP PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=12
XM_sources_PN OUTN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=12
XM_sources_CC CMG PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2
XM_feeds_IA ITA PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2
XM_feeds_IB ITB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2
XM_feeds_TS SS PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=4
XM_sense_SA CMG OUTP SS SS sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=1
XM_sense_SB CMG OUTN SS SS sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=1
XM_sense_SR RF VCM SS SS sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2
XM_bias_NB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=2
XM_bias_NP PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=1
XM_bias_NT PT IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=1
XM_bias_RD RF RF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=2
XM_bias_RM CMG RF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=2
XC_miller_A XA OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=2
XC_miller_B XB OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=2
.ends ota2
