magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 500 222 1126
<< pwell >>
rect 0 0 184 500
<< locali >>
rect 0 -34 184 34
rect 0 1054 184 1122
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
rect 121 -17 155 17
rect 121 1071 155 1105
<< metal1 >>
rect 0 -48 184 48
rect 0 1040 184 1136
<< metal2 >>
rect 0 352 184 408
rect 0 448 184 504
rect 0 544 184 600
rect 0 640 184 736
<< labels >>
flabel metal1 s 0 -48 184 48 0 FreeSans 100 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 1040 184 1136 0 FreeSans 100 0 0 0 VPWR
port 2 nsew power bidirectional abutment
flabel nwell s 0 500 184 1126 0 FreeSans 100 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell s 0 0 184 500 0 FreeSans 100 0 0 0 VNB
port 4 nsew ground bidirectional
flabel metal2 s 0 352 184 408 0 FreeSans 100 0 0 0 DIS
port 5 nsew ground bidirectional abutment
flabel metal2 s 0 448 184 504 0 FreeSans 100 0 0 0 PRE
port 6 nsew ground bidirectional abutment
flabel metal2 s 0 544 184 600 0 FreeSans 100 0 0 0 BR
port 7 nsew ground bidirectional abutment
flabel metal2 s 0 640 184 736 0 FreeSans 100 0 0 0 VPC
port 8 nsew power bidirectional abutment
<< properties >>
string LEFclass CORE SPACER
string FIXED_BBOX 0 0 184 1088
string LEFsite zr_site
string LEFsymmetry X Y
<< end >>
