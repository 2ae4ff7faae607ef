.subckt pavise_latch_high_1 D GATE VGND VNB VPB VPWR Q
*.PININFO D:I GATE:I VGND:I VNB:I VPB:I VPWR:I Q:O
* gate and input inverters
Xgate_inverter_n gate_bar GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xgate_inverter_p gate_bar GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xinput_n d_bar D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xinput_p d_bar D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* pass gate, on while GATE is high
Xpass_n store GATE d_bar VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xpass_p store gate_bar d_bar VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* storage inverter and feedback, on while GATE is low
Xforward_n loop store VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xforward_p loop store VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xfeedback_gate_n store gate_bar feedback_low VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xfeedback_loop_n feedback_low loop VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xfeedback_gate_p store GATE feedback_high VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xfeedback_loop_p feedback_high loop VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
Xoutput_n Q store VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xoutput_p Q store VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
