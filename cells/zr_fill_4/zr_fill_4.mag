magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 500 406 1126
<< pwell >>
rect 0 0 368 500
<< locali >>
rect 0 -34 368 34
rect 0 1054 368 1122
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
rect 121 -17 155 17
rect 121 1071 155 1105
rect 213 -17 247 17
rect 213 1071 247 1105
rect 305 -17 339 17
rect 305 1071 339 1105
<< metal1 >>
rect 0 -48 368 48
rect 0 1040 368 1136
<< metal2 >>
rect 0 352 368 408
rect 0 448 368 504
rect 0 544 368 600
rect 0 640 368 736
<< labels >>
flabel metal1 s 0 -48 368 48 0 FreeSans 100 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 1040 368 1136 0 FreeSans 100 0 0 0 VPWR
port 2 nsew power bidirectional abutment
flabel nwell s 0 500 368 1126 0 FreeSans 100 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell s 0 0 368 500 0 FreeSans 100 0 0 0 VNB
port 4 nsew ground bidirectional
flabel metal2 s 0 352 368 408 0 FreeSans 100 0 0 0 DIS
port 5 nsew ground bidirectional abutment
flabel metal2 s 0 448 368 504 0 FreeSans 100 0 0 0 PRE
port 6 nsew ground bidirectional abutment
flabel metal2 s 0 544 368 600 0 FreeSans 100 0 0 0 BR
port 7 nsew ground bidirectional abutment
flabel metal2 s 0 640 368 736 0 FreeSans 100 0 0 0 VPC
port 8 nsew power bidirectional abutment
<< properties >>
string LEFclass CORE SPACER
string FIXED_BBOX 0 0 368 1088
string LEFsite zr_site
string LEFsymmetry X Y
<< end >>
