.subckt pavise_camo_and2_1 A B CLK VGND VNB VPB VPWR Y
*.PININFO A:I B:I CLK:I VGND:I VNB:I VPB:I VPWR:I Y:O
* clock inverter and header
Xclock_n clock_bar CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xclock_p clock_bar CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xheader header clock_bar VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.18
* hold: X, R_AND and R_OR stay discharged until an input rises
Xhold_clock hold CLK hold_low VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xhold_a hold_low A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xhold_b hold_low B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xhold_clock_p hold CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xhold_a_p hold_high A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xhold_b_p hold B hold_high VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* cascades into X
Xpass_a1 cascade_a A header VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xpass_a2 X cascade_a header VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xpass_b1 cascade_b B header VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xpass_b2 X cascade_b header VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* replicas
Xand_a1 and_a A header VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xand_a2 R_AND and_a header VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xand_b1 and_b B header VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xand_b2 R_AND and_b header VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xor_a1 or_a A header VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xor_a2 R_OR or_a header VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xor_b1 or_b B header VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
Xor_b2 R_OR or_b header VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
* discharge
Xdischarge_x X hold VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdischarge_cascade_a cascade_a clock_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdischarge_cascade_b cascade_b clock_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdischarge_r_and R_AND hold VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdischarge_and_a and_a clock_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdischarge_and_b and_b clock_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdischarge_r_or R_OR hold VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdischarge_or_a or_a clock_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xdischarge_or_b or_b clock_bar VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* comparator: X against R_AND and X against R_OR, summed crosswise
Xtail_and tail_and VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
Xtail_or tail_or VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
Xpair_and_x sum_x X tail_and VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.18
Xpair_and_replica sum_replica R_AND tail_and VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.18
Xpair_or_x sum_x X tail_or VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.18
Xpair_or_replica sum_replica R_OR tail_or VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.18
Xdiode_x sum_x sum_x foot VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.18
Xdiode_replica sum_replica sum_replica foot VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.18
Xmirror_x pull_up sum_x foot VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.18
Xpull_up_diode pull_up pull_up VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
Xpull_up D pull_up VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
Xmirror_replica D sum_replica enable VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.18
Xenable_a enable A foot VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xenable_b enable B foot VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xfoot foot CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* both-high path
Xboth_a D A both VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Xboth_b both B foot VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
* precharge and output
Xprecharge D CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xoutput_n Y D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xoutput_p Y D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
.ends
