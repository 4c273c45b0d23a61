* a converter fragment with the FIRST latch of the release fix
.subckt cti_converter IS IR PD OUT EOC VDD VSS
XXFSTBN0_0 FIRSTB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XXFSTN0_0 FIRST FIRSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XCTMX_0 TMX VSS sky130_fd_pr__cap_mim_m3_1 w=7.16 l=7.16
.ends cti_converter
