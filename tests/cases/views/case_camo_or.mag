magic
tech sky130A
magscale 1 2
timestamp 1
<< nwell >>
rect -38 510 406 1058
<< pwell >>
rect 29 -17 63 17
<< ndiff >>
rect 55 89 123 173
rect 153 89 221 173
<< pdiff >>
rect 55 746 123 946
rect 153 746 221 946
<< poly >>
rect 123 63 153 89
rect 123 399 153 746
rect 71 359 153 399
rect 21 349 71 399
rect 123 173 153 359
rect 123 946 153 972
<< nfetlvt >>
rect 123 89 153 173
<< pfethvt >>
rect 123 746 153 946
<< ndiffc >>
rect 67 114 101 148
rect 175 114 209 148
<< pdiffc >>
rect 67 829 101 863
rect 175 829 209 863
<< polycont >>
rect 29 357 63 391
<< locali >>
rect 0 -17 368 17
rect 67 17 101 156
rect 67 821 101 1003
rect 0 1003 368 1037
rect 175 106 209 871
rect 209 493 247 527
rect 21 349 71 399
rect 305 450 339 750
<< viali >>
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 29 1003 63 1037
rect 121 1003 155 1037
rect 213 1003 247 1037
rect 305 -17 339 17
rect 305 583 339 617
rect 305 1003 339 1037
<< metal1 >>
rect 0 -48 368 48
rect 299 553 345 647
rect 0 972 368 1068
<< labels >>
flabel locali s 29 357 63 391 0 FreeSans 100 0 0 0 A
port 1 nsew signal input
flabel metal1 s 121 -17 155 17 0 FreeSans 100 0 0 0 VGND
port 2 nsew ground bidirectional
flabel pwell s 29 -17 63 17 0 FreeSans 100 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell s 29 1003 63 1037 0 FreeSans 100 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 s 121 1003 155 1037 0 FreeSans 100 0 0 0 VPWR
port 5 nsew power bidirectional
flabel locali s 213 493 247 527 0 FreeSans 100 0 0 0 Y
port 6 nsew signal output
<< properties >>
string LEFclass CORE
string LEFsite pavise_site
string LEFsymmetry X Y
string FIXED_BBOX 0 0 368 1020
string MASKHINTS_NSDM 0 38 368 442
string MASKHINTS_PSDM 0 544 368 982
string MASKHINTS_HVTP 38 674 330 982
string MASKHINTS_LVTN 38 38 330 355
<< end >>
