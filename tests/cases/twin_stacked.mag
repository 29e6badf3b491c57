magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< metal1 >>
rect 20 700 72 932
<< metal2 >>
rect 0 854 184 914
rect 0 718 184 778
<< via1 >>
rect 20 858 72 910
<< via2 >>
rect 18 856 74 912
rect 110 856 166 912
rect 18 720 74 776
rect 110 720 166 776
<< metal3 >>
rect -25 850 209 918
rect -25 714 209 782
<< labels >>
rlabel metal3 -25 850 209 918 0 PC
port 1 nsew power bidirectional abutment
rlabel metal2 0 854 184 914 0 PC
port 1 nsew power bidirectional abutment
rlabel metal3 -25 714 209 782 0 PC_B
port 2 nsew power bidirectional abutment
rlabel metal2 0 718 184 778 0 PC_B
port 2 nsew power bidirectional abutment
<< end >>
