magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 500 590 1126
<< pwell >>
rect 0 0 552 500
<< ndiff >>
rect 63 80 489 210
<< pdiff >>
rect 63 808 489 1008
<< poly >>
rect 65 324 119 462
rect 65 324 429 462
rect 123 50 153 1038
rect 215 50 245 1038
rect 307 50 337 1038
rect 399 50 429 1038
<< scnmos >>
rect 123 80 153 210
rect 215 80 245 210
rect 307 80 337 210
rect 399 80 429 210
<< scpmos >>
rect 123 808 153 1008
rect 215 808 245 1008
rect 307 808 337 1008
rect 399 808 429 1008
<< ndiffc >>
rect 75 92 109 126
rect 75 164 109 198
rect 167 92 201 126
rect 167 164 201 198
rect 259 92 293 126
rect 259 164 293 198
rect 351 92 385 126
rect 351 164 385 198
rect 443 92 477 126
rect 443 164 477 198
<< pdiffc >>
rect 75 854 109 888
rect 75 926 109 960
rect 167 854 201 888
rect 167 926 201 960
rect 259 854 293 888
rect 259 926 293 960
rect 351 854 385 888
rect 351 926 385 960
rect 443 854 477 888
rect 443 926 477 960
<< polycont >>
rect 75 340 109 374
rect 75 412 109 446
<< locali >>
rect 0 -34 552 34
rect 0 1054 552 1122
rect 75 0 109 214
rect 75 76 109 214
rect 75 324 109 462
rect 75 838 109 976
rect 75 838 109 1088
rect 167 76 201 214
rect 167 76 201 976
rect 167 583 385 617
rect 167 838 201 976
rect 259 0 293 214
rect 259 76 293 214
rect 259 838 293 976
rect 259 838 293 1088
rect 351 76 385 214
rect 351 76 385 976
rect 351 838 385 976
rect 443 0 477 214
rect 443 76 477 214
rect 443 838 477 976
rect 443 838 477 1088
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
rect 121 -17 155 17
rect 121 1071 155 1105
rect 213 -17 247 17
rect 213 1071 247 1105
rect 305 -17 339 17
rect 305 1071 339 1105
rect 397 -17 431 17
rect 397 1071 431 1105
rect 489 -17 523 17
rect 489 1071 523 1105
<< metal1 >>
rect 0 -48 552 48
rect 0 1040 552 1136
<< metal2 >>
rect 0 352 552 408
rect 0 448 552 504
rect 0 544 552 600
rect 0 640 552 736
<< labels >>
flabel metal1 s 0 -48 552 48 0 FreeSans 100 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 1040 552 1136 0 FreeSans 100 0 0 0 VPWR
port 2 nsew power bidirectional abutment
flabel nwell s 0 500 552 1126 0 FreeSans 100 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell s 0 0 552 500 0 FreeSans 100 0 0 0 VNB
port 4 nsew ground bidirectional
flabel metal2 s 0 352 552 408 0 FreeSans 100 0 0 0 DIS
port 5 nsew ground bidirectional abutment
flabel metal2 s 0 448 552 504 0 FreeSans 100 0 0 0 PRE
port 6 nsew ground bidirectional abutment
flabel metal2 s 0 544 552 600 0 FreeSans 100 0 0 0 BR
port 7 nsew ground bidirectional abutment
flabel metal2 s 0 640 552 736 0 FreeSans 100 0 0 0 VPC
port 8 nsew power bidirectional abutment
flabel locali s 75 324 109 462 0 FreeSans 100 0 0 0 A
port 9 nsew signal input
flabel locali s 167 76 201 1012 0 FreeSans 100 0 0 0 Y
port 10 nsew signal output
<< properties >>
string LEFclass CORE
string FIXED_BBOX 0 0 552 1088
string LEFsite zr_site
string LEFsymmetry X Y
<< end >>
