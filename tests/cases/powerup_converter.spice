* cut-down cti_converter for the VDD-ramp bench copy
.subckt cti_converter IS IR PD OUT EOC VDD VSS
XMC1IA_0 D1A RAMPR C1TAIL C1TAIL sky130_fd_pr__nfet_01v8 w=6.74 l=2
XMC1IA_1 D1A RAMPR C1TAIL C1TAIL sky130_fd_pr__nfet_01v8 w=6.74 l=2
XMC2IA_0 D2A RAMP C2TAIL C2TAIL sky130_fd_pr__nfet_01v8 w=6.74 l=2
XXT1N1_0 T1 T1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XXT2N1_0 T2 T2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XXRSN1_0 RESET RESETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XMTMR_0 TM TONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
.ends cti_converter
