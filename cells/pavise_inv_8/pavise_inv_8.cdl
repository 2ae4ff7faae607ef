.subckt pavise_inv_8 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
Xpull_down_1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xpull_down_2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xpull_down_3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xpull_down_4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xpull_down_5 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xpull_down_6 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xpull_down_7 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xpull_down_8 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xpull_up_1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
Xpull_up_2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
Xpull_up_3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
Xpull_up_4 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
Xpull_up_5 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
Xpull_up_6 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
Xpull_up_7 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
Xpull_up_8 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
