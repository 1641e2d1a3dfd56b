magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 500 1234 1126
<< pwell >>
rect 0 0 1196 500
<< ndiff >>
rect 63 80 305 210
rect 431 80 765 210
rect 891 80 1133 210
<< pdiff >>
rect 63 808 305 1008
rect 431 808 765 1008
rect 891 808 1133 1008
<< poly >>
rect 65 284 119 422
rect 65 284 153 422
rect 123 50 153 1038
rect 215 50 245 1038
rect 215 490 303 628
rect 249 490 303 628
rect 341 284 395 422
rect 341 284 521 334
rect 491 50 521 1038
rect 571 490 625 628
rect 583 50 613 1038
rect 675 50 705 1038
rect 675 284 763 422
rect 709 284 763 422
rect 893 596 947 734
rect 893 596 1073 734
rect 951 50 981 1038
rect 1043 50 1073 1038
<< scnmos >>
rect 123 80 153 210
rect 215 80 245 210
rect 491 80 521 210
rect 583 80 613 210
rect 675 80 705 210
rect 951 80 981 210
rect 1043 80 1073 210
<< scpmos >>
rect 123 808 153 1008
rect 215 808 245 1008
rect 491 808 521 1008
rect 583 808 613 1008
rect 675 808 705 1008
rect 951 808 981 1008
rect 1043 808 1073 1008
<< ndiffc >>
rect 75 92 109 126
rect 75 164 109 198
rect 167 92 201 126
rect 167 164 201 198
rect 259 92 293 126
rect 259 164 293 198
rect 443 92 477 126
rect 443 164 477 198
rect 535 92 569 126
rect 535 164 569 198
rect 719 92 753 126
rect 719 164 753 198
rect 903 92 937 126
rect 903 164 937 198
rect 995 92 1029 126
rect 995 164 1029 198
rect 1087 92 1121 126
rect 1087 164 1121 198
<< pdiffc >>
rect 75 854 109 888
rect 75 926 109 960
rect 259 854 293 888
rect 259 926 293 960
rect 443 854 477 888
rect 443 926 477 960
rect 535 854 569 888
rect 535 926 569 960
rect 627 854 661 888
rect 627 926 661 960
rect 719 854 753 888
rect 719 926 753 960
rect 903 854 937 888
rect 903 926 937 960
rect 995 854 1029 888
rect 995 926 1029 960
rect 1087 854 1121 888
rect 1087 926 1121 960
<< polycont >>
rect 75 300 109 334
rect 75 372 109 406
rect 259 506 293 540
rect 259 578 293 612
rect 351 300 385 334
rect 351 372 385 406
rect 581 506 615 540
rect 581 578 615 612
rect 719 300 753 334
rect 719 372 753 406
rect 903 612 937 646
rect 903 684 937 718
<< locali >>
rect 0 -34 1196 34
rect 0 1054 1196 1122
rect 75 0 109 214
rect 75 76 109 214
rect 75 284 109 422
rect 75 838 109 976
rect 75 838 109 1088
rect 167 76 201 214
rect 167 76 201 737
rect 167 703 385 737
rect 259 0 293 214
rect 259 76 293 214
rect 259 490 293 628
rect 259 703 293 976
rect 259 838 293 976
rect 351 284 385 422
rect 351 284 385 737
rect 443 0 477 214
rect 443 76 477 214
rect 443 253 477 976
rect 443 253 569 287
rect 443 838 477 976
rect 535 76 569 214
rect 535 76 569 287
rect 535 733 569 976
rect 535 733 753 767
rect 535 838 569 976
rect 581 490 615 628
rect 627 838 661 976
rect 627 838 661 1088
rect 719 0 753 214
rect 719 76 753 214
rect 719 284 753 422
rect 719 733 753 976
rect 719 838 753 976
rect 903 0 937 214
rect 903 76 937 214
rect 903 596 937 734
rect 903 838 937 976
rect 903 838 937 1088
rect 995 76 1029 214
rect 995 76 1029 976
rect 995 838 1029 976
rect 1087 0 1121 214
rect 1087 76 1121 214
rect 1087 838 1121 976
rect 1087 838 1121 1088
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
rect 75 300 109 334
rect 75 372 109 406
rect 121 -17 155 17
rect 121 1071 155 1105
rect 213 -17 247 17
rect 213 1071 247 1105
rect 259 506 293 540
rect 259 578 293 612
rect 305 -17 339 17
rect 305 1071 339 1105
rect 397 -17 431 17
rect 397 1071 431 1105
rect 443 670 477 704
rect 443 742 477 776
rect 489 -17 523 17
rect 489 1071 523 1105
rect 581 -17 615 17
rect 581 506 615 540
rect 581 578 615 612
rect 581 1071 615 1105
rect 673 -17 707 17
rect 673 1071 707 1105
rect 719 300 753 334
rect 719 372 753 406
rect 765 -17 799 17
rect 765 1071 799 1105
rect 857 -17 891 17
rect 857 1071 891 1105
rect 903 612 937 646
rect 903 684 937 718
rect 949 -17 983 17
rect 949 1071 983 1105
rect 1041 -17 1075 17
rect 1041 1071 1075 1105
rect 1133 -17 1167 17
rect 1133 1071 1167 1105
<< metal1 >>
rect 0 -48 1196 48
rect 0 1040 1196 1136
rect 69 288 759 418
rect 253 494 621 624
rect 437 658 483 788
rect 437 663 943 697
rect 897 600 943 730
<< metal2 >>
rect 0 352 1196 408
rect 0 448 1196 504
rect 0 544 1196 600
rect 0 640 1196 736
<< labels >>
flabel metal1 s 0 -48 1196 48 0 FreeSans 100 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 1040 1196 1136 0 FreeSans 100 0 0 0 VPWR
port 2 nsew power bidirectional abutment
flabel nwell s 0 500 1196 1126 0 FreeSans 100 0 0 0 VPB
port 3 nsew power bidirectional
flabel pwell s 0 0 1196 500 0 FreeSans 100 0 0 0 VNB
port 4 nsew ground bidirectional
flabel metal2 s 0 352 1196 408 0 FreeSans 100 0 0 0 DIS
port 5 nsew ground bidirectional abutment
flabel metal2 s 0 448 1196 504 0 FreeSans 100 0 0 0 PRE
port 6 nsew ground bidirectional abutment
flabel metal2 s 0 544 1196 600 0 FreeSans 100 0 0 0 BR
port 7 nsew ground bidirectional abutment
flabel metal2 s 0 640 1196 736 0 FreeSans 100 0 0 0 VPC
port 8 nsew power bidirectional abutment
flabel locali s 75 284 109 422 0 FreeSans 100 0 0 0 A
port 9 nsew signal input
flabel locali s 259 490 293 628 0 FreeSans 100 0 0 0 B
port 10 nsew signal input
flabel locali s 995 76 1029 1012 0 FreeSans 100 0 0 0 Y
port 11 nsew signal output
<< properties >>
string LEFclass CORE
string FIXED_BBOX 0 0 1196 1088
string LEFsite zr_site
string LEFsymmetry X Y
<< end >>
