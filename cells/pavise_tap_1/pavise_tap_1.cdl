.subckt pavise_tap_1 VGND VPWR
*.PININFO VGND:I VPWR:I
.ends
