magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 500 406 1126
<< pwell >>
rect 0 0 368 500
<< ndiff >>
rect 63 80 213 210
<< pdiff >>
rect 63 808 213 1008
<< poly >>
rect 111 324 165 462
rect 123 50 153 210
rect 123 210 153 324
rect 123 534 153 1038
rect 123 534 276 584
rect 249 534 303 672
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
rect 121 340 155 374
rect 121 412 155 446
rect 259 550 293 584
rect 259 622 293 656
<< locali >>
rect 0 -34 368 34
rect 0 1054 368 1122
rect 75 0 109 214
rect 75 76 109 214
rect 75 838 109 976
rect 75 838 109 1088
rect 121 324 155 462
rect 121 324 155 737
rect 121 703 201 737
rect 167 76 201 214
rect 167 76 201 277
rect 167 243 293 277
rect 167 703 201 976
rect 167 838 201 976
rect 259 243 293 672
rect 259 534 293 672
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
flabel locali s 121 324 155 737 0 FreeSans 100 0 0 0 HI
port 9 nsew signal output
<< properties >>
string LEFclass CORE
string FIXED_BBOX 0 0 368 1088
string LEFsite zr_site
string LEFsymmetry X Y
<< end >>
