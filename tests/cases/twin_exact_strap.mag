magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< metal1 >>
rect 20 722 72 932
<< metal2 >>
rect 0 854 184 914
rect 0 718 184 778
<< via1 >>
rect 20 858 72 910
<< labels >>
rlabel metal2 s 0 854 184 914 0 PC
port 1 nsew power bidirectional abutment
rlabel metal2 s 0 718 184 778 0 PC_B
port 2 nsew power bidirectional abutment
<< end >>
