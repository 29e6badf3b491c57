magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< metal1 >>
rect 20 700 72 731
rect 20 765 72 932
rect 112 700 164 932
rect 112 200 164 300
<< viali >>
rect 20 731 72 765
<< metal2 >>
rect 0 854 184 914
rect 0 718 184 778
rect 100 200 176 300
<< via1 >>
rect 20 858 72 910
rect 112 858 164 910
rect 112 224 164 276
<< labels >>
rlabel metal2 0 854 184 914 0 PC
port 1 nsew power bidirectional abutment
rlabel metal2 0 718 184 778 0 PC_B
port 2 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 184 1088
<< end >>
