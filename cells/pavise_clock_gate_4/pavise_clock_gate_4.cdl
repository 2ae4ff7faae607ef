.subckt pavise_clock_gate_4 CLK GATE VGND VNB VPB VPWR GCLK
*.PININFO CLK:I GATE:I VGND:I VNB:I VPB:I VPWR:I GCLK:O
* clock and input inverters
Xclock_inverter_n clock_bar CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xclock_inverter_p clock_bar CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xinput_n gate_bar GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinput_p gate_bar GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* latch: pass gate on while CLK is low, feedback on while CLK is high
Xpass_n store clock_bar gate_bar VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xpass_p store CLK gate_bar VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xforward_n enable store VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xforward_p enable store VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xfeedback_clock_n store CLK feedback_low VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xfeedback_loop_n feedback_low enable VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xfeedback_clock_p store clock_bar feedback_high VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xfeedback_loop_p feedback_high enable VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* nand of CLK and enable
Xnand_enable_n nand_out enable nand_stack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xnand_clock_n nand_stack CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xnand_enable_p nand_out enable VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
Xnand_clock_p nand_out CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
* output inverter, four fingers
Xoutput_n_1 GCLK nand_out VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xoutput_n_2 GCLK nand_out VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xoutput_n_3 GCLK nand_out VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xoutput_n_4 GCLK nand_out VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xoutput_p_1 GCLK nand_out VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
Xoutput_p_2 GCLK nand_out VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
Xoutput_p_3 GCLK nand_out VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
Xoutput_p_4 GCLK nand_out VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
