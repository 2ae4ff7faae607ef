.subckt pavise_camo_or2_1 A B CLK VGND VNB VPB VPWR Y
*.PININFO A:I B:I CLK:I VGND:I VNB:I VPB:I VPWR:I Y:O
* header
Xheader_1 header CLK VPWR VNB sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15
Xheader_2 header CLK VPWR VNB sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15
Xheader_3 header CLK VPWR VNB sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15
* full branch
Xpass_full_a full A header VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xpass_full_b X B full VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* cascades
Xpass_a1 cascade_a A header VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xpass_a2 X cascade_a header VNB sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15
Xpass_b1 cascade_b B header VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xpass_b2 X cascade_b header VNB sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15
* discharge
Xdischarge_x X clock_bar VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xdischarge_full full clock_bar VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xdischarge_a cascade_a clock_bar VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xdischarge_b cascade_b clock_bar VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* clock inverter
Xclock_n clock_bar CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xclock_p clock_bar CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* sense stage
Xprecharge D CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xsense_1 D X foot VNB sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.18
Xsense_2 D X foot VNB sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.18
Xfoot foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15
* keeper
Xkeeper_lower D Y keep VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xkeeper_middle keep Y keep2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
Xkeeper_upper keep2 Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output
Xoutput_n Y D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xoutput_p Y D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
