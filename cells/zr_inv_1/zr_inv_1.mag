magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 500 314 1126
<< pwell >>
rect 0 0 276 500
<< ndiff >>
rect 63 80 213 210
<< pdiff >>
rect 63 808 213 1008
<< poly >>
rect 65 324 119 462
rect 65 324 153 462
rect 123 50 153 1038
<< scnmos >>
rect 123 80 153 210
<< scpmos >>
rect 123 808 153 1008
<< ndiffc >>
rect 75 92 109 126
rect 75 164 109 198
rect 167 92 201 126
rect 167 164 201 198
<< pdiffc >>
rect 75 854 109 888
rect 75 926 109 960
rect 167 854 201 888
rect 167 926 201 960
<< polycont >>
rect 75 340 109 374
rect 75 412 109 446
<< locali >>
rect 0 -34 276 34
rect 0 1054 276 1122
rect 75 0 109 214
rect 75 76 109 214
rect 75 324 109 462
rect 75 838 109 976
rect 75 838 109 1088
rect 167 76 201 214
rect 167 76 201 976
rect 167 838 201 976
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
rect 121 -17 155 17
rect 121 1071 155 1105
rect 213 -17 247 17
rect 213 1071 247 1105
<< metal1 >>
rect 0 -48 276 48
rect 0 1040 276 1136
<< metal2 >>
rect 0 352 276 408
rect 0 448 276 504
rect 0 544 276 600
rect 0 640 276 736
<< labels >>
flabel metal1 s 0 -48 276 48 0 FreeSans 100 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 1040 276 1136 0 FreeSans 100 0 0 0 VPWR
port 2 nsew power bidirectional abutment
flabel nwell s 0 500 276 1126 0 FreeSans 100 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell s 0 0 276 500 0 FreeSans 100 0 0 0 VNB
port 4 nsew ground bidirectional
flabel metal2 s 0 352 276 408 0 FreeSans 100 0 0 0 DIS
port 5 nsew ground bidirectional abutment
flabel metal2 s 0 448 276 504 0 FreeSans 100 0 0 0 PRE
port 6 nsew ground bidirectional abutment
flabel metal2 s 0 544 276 600 0 FreeSans 100 0 0 0 BR
port 7 nsew ground bidirectional abutment
flabel metal2 s 0 640 276 736 0 FreeSans 100 0 0 0 VPC
port 8 nsew power bidirectional abutment
flabel locali s 75 324 109 462 0 FreeSans 100 0 0 0 A
port 9 nsew signal input
flabel locali s 167 76 201 1012 0 FreeSans 100 0 0 0 Y
port 10 nsew signal output
<< properties >>
string LEFclass CORE
string FIXED_BBOX 0 0 276 1088
string LEFsite zr_site
string LEFsymmetry X Y
<< end >>
