magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 500 1418 1126
<< pwell >>
rect 0 0 1380 500
<< ndiff >>
rect 63 80 397 210
rect 523 80 1317 210
<< pdiff >>
rect 63 808 397 1008
rect 523 808 1317 1008
<< poly >>
rect 65 324 119 462
rect 65 324 337 462
rect 123 50 153 1038
rect 215 50 245 1038
rect 307 50 337 1038
rect 525 324 579 462
rect 525 324 1257 462
rect 583 50 613 1038
rect 675 50 705 1038
rect 767 50 797 1038
rect 859 50 889 1038
rect 951 50 981 1038
rect 1043 50 1073 1038
rect 1135 50 1165 1038
rect 1227 50 1257 1038
<< scnmos >>
rect 123 80 153 210
rect 215 80 245 210
rect 307 80 337 210
rect 583 80 613 210
rect 675 80 705 210
rect 767 80 797 210
rect 859 80 889 210
rect 951 80 981 210
rect 1043 80 1073 210
rect 1135 80 1165 210
rect 1227 80 1257 210
<< scpmos >>
rect 123 808 153 1008
rect 215 808 245 1008
rect 307 808 337 1008
rect 583 808 613 1008
rect 675 808 705 1008
rect 767 808 797 1008
rect 859 808 889 1008
rect 951 808 981 1008
rect 1043 808 1073 1008
rect 1135 808 1165 1008
rect 1227 808 1257 1008
<< ndiffc >>
rect 75 92 109 126
rect 75 164 109 198
rect 167 92 201 126
rect 167 164 201 198
rect 259 92 293 126
rect 259 164 293 198
rect 351 92 385 126
rect 351 164 385 198
rect 535 92 569 126
rect 535 164 569 198
rect 627 92 661 126
rect 627 164 661 198
rect 719 92 753 126
rect 719 164 753 198
rect 811 92 845 126
rect 811 164 845 198
rect 903 92 937 126
rect 903 164 937 198
rect 995 92 1029 126
rect 995 164 1029 198
rect 1087 92 1121 126
rect 1087 164 1121 198
rect 1179 92 1213 126
rect 1179 164 1213 198
rect 1271 92 1305 126
rect 1271 164 1305 198
<< pdiffc >>
rect 75 854 109 888
rect 75 926 109 960
rect 167 854 201 888
rect 167 926 201 960
rect 259 854 293 888
rect 259 926 293 960
rect 351 854 385 888
rect 351 926 385 960
rect 535 854 569 888
rect 535 926 569 960
rect 627 854 661 888
rect 627 926 661 960
rect 719 854 753 888
rect 719 926 753 960
rect 811 854 845 888
rect 811 926 845 960
rect 903 854 937 888
rect 903 926 937 960
rect 995 854 1029 888
rect 995 926 1029 960
rect 1087 854 1121 888
rect 1087 926 1121 960
rect 1179 854 1213 888
rect 1179 926 1213 960
rect 1271 854 1305 888
rect 1271 926 1305 960
<< polycont >>
rect 75 340 109 374
rect 75 412 109 446
rect 535 340 569 374
rect 535 412 569 446
<< locali >>
rect 0 -34 1380 34
rect 0 1054 1380 1122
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
rect 351 376 569 410
rect 351 838 385 976
rect 535 0 569 214
rect 535 76 569 214
rect 535 324 569 462
rect 535 838 569 976
rect 535 838 569 1088
rect 627 76 661 214
rect 627 76 661 976
rect 627 583 1213 617
rect 627 838 661 976
rect 719 0 753 214
rect 719 76 753 214
rect 719 838 753 976
rect 719 838 753 1088
rect 811 76 845 214
rect 811 76 845 976
rect 811 838 845 976
rect 903 0 937 214
rect 903 76 937 214
rect 903 838 937 976
rect 903 838 937 1088
rect 995 76 1029 214
rect 995 76 1029 976
rect 995 838 1029 976
rect 1087 0 1121 214
rect 1087 76 1121 214
rect 1087 838 1121 976
rect 1087 838 1121 1088
rect 1179 76 1213 214
rect 1179 76 1213 976
rect 1179 838 1213 976
rect 1271 0 1305 214
rect 1271 76 1305 214
rect 1271 838 1305 976
rect 1271 838 1305 1088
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
rect 581 -17 615 17
rect 581 1071 615 1105
rect 673 -17 707 17
rect 673 1071 707 1105
rect 765 -17 799 17
rect 765 1071 799 1105
rect 857 -17 891 17
rect 857 1071 891 1105
rect 949 -17 983 17
rect 949 1071 983 1105
rect 1041 -17 1075 17
rect 1041 1071 1075 1105
rect 1133 -17 1167 17
rect 1133 1071 1167 1105
rect 1225 -17 1259 17
rect 1225 1071 1259 1105
rect 1317 -17 1351 17
rect 1317 1071 1351 1105
<< metal1 >>
rect 0 -48 1380 48
rect 0 1040 1380 1136
<< metal2 >>
rect 0 352 1380 408
rect 0 448 1380 504
rect 0 544 1380 600
rect 0 640 1380 736
<< labels >>
flabel metal1 s 0 -48 1380 48 0 FreeSans 100 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 1040 1380 1136 0 FreeSans 100 0 0 0 VPWR
port 2 nsew power bidirectional abutment
flabel nwell s 0 500 1380 1126 0 FreeSans 100 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell s 0 0 1380 500 0 FreeSans 100 0 0 0 VNB
port 4 nsew ground bidirectional
flabel metal2 s 0 352 1380 408 0 FreeSans 100 0 0 0 DIS
port 5 nsew ground bidirectional abutment
flabel metal2 s 0 448 1380 504 0 FreeSans 100 0 0 0 PRE
port 6 nsew ground bidirectional abutment
flabel metal2 s 0 544 1380 600 0 FreeSans 100 0 0 0 BR
port 7 nsew ground bidirectional abutment
flabel metal2 s 0 640 1380 736 0 FreeSans 100 0 0 0 VPC
port 8 nsew power bidirectional abutment
flabel locali s 75 324 109 462 0 FreeSans 100 0 0 0 A
port 9 nsew signal input
flabel locali s 627 76 661 1012 0 FreeSans 100 0 0 0 X
port 10 nsew signal output
<< properties >>
string LEFclass CORE
string FIXED_BBOX 0 0 1380 1088
string LEFsite zr_site
string LEFsymmetry X Y
<< end >>
