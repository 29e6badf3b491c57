* written by bench/compare_data.tcl: random data of the comparison bench
* bit, 32 bits from seed 1 after the start-up bits 1 0: 01010011101100110000111110101110
vbit bit 0 pwl(
+ {0*period+data_edge} 1 {1*period-data_edge} 1 {1*period+data_edge} 0 {2*period-data_edge} 0
+ {2*period+data_edge} 0 {3*period-data_edge} 0 {3*period+data_edge} 1 {4*period-data_edge} 1
+ {4*period+data_edge} 0 {5*period-data_edge} 0 {5*period+data_edge} 1 {6*period-data_edge} 1
+ {6*period+data_edge} 0 {7*period-data_edge} 0 {7*period+data_edge} 0 {8*period-data_edge} 0
+ {8*period+data_edge} 1 {9*period-data_edge} 1 {9*period+data_edge} 1 {10*period-data_edge} 1
+ {10*period+data_edge} 1 {11*period-data_edge} 1 {11*period+data_edge} 0 {12*period-data_edge} 0
+ {12*period+data_edge} 1 {13*period-data_edge} 1 {13*period+data_edge} 1 {14*period-data_edge} 1
+ {14*period+data_edge} 0 {15*period-data_edge} 0 {15*period+data_edge} 0 {16*period-data_edge} 0
+ {16*period+data_edge} 1 {17*period-data_edge} 1 {17*period+data_edge} 1 {18*period-data_edge} 1
+ {18*period+data_edge} 0 {19*period-data_edge} 0 {19*period+data_edge} 0 {20*period-data_edge} 0
+ {20*period+data_edge} 0 {21*period-data_edge} 0 {21*period+data_edge} 0 {22*period-data_edge} 0
+ {22*period+data_edge} 1 {23*period-data_edge} 1 {23*period+data_edge} 1 {24*period-data_edge} 1
+ {24*period+data_edge} 1 {25*period-data_edge} 1 {25*period+data_edge} 1 {26*period-data_edge} 1
+ {26*period+data_edge} 1 {27*period-data_edge} 1 {27*period+data_edge} 0 {28*period-data_edge} 0
+ {28*period+data_edge} 1 {29*period-data_edge} 1 {29*period+data_edge} 0 {30*period-data_edge} 0
+ {30*period+data_edge} 1 {31*period-data_edge} 1 {31*period+data_edge} 1 {32*period-data_edge} 1
+ {32*period+data_edge} 1 {33*period-data_edge} 1 {33*period+data_edge} 0 {34*period-data_edge} 0
+ )
* bit_b, 32 bits from seed 2 after the start-up bits 1 0: 01100000110100000101001100010111
vbit_b bit_b 0 pwl(
+ {0*period+data_edge} 1 {1*period-data_edge} 1 {1*period+data_edge} 0 {2*period-data_edge} 0
+ {2*period+data_edge} 0 {3*period-data_edge} 0 {3*period+data_edge} 1 {4*period-data_edge} 1
+ {4*period+data_edge} 1 {5*period-data_edge} 1 {5*period+data_edge} 0 {6*period-data_edge} 0
+ {6*period+data_edge} 0 {7*period-data_edge} 0 {7*period+data_edge} 0 {8*period-data_edge} 0
+ {8*period+data_edge} 0 {9*period-data_edge} 0 {9*period+data_edge} 0 {10*period-data_edge} 0
+ {10*period+data_edge} 1 {11*period-data_edge} 1 {11*period+data_edge} 1 {12*period-data_edge} 1
+ {12*period+data_edge} 0 {13*period-data_edge} 0 {13*period+data_edge} 1 {14*period-data_edge} 1
+ {14*period+data_edge} 0 {15*period-data_edge} 0 {15*period+data_edge} 0 {16*period-data_edge} 0
+ {16*period+data_edge} 0 {17*period-data_edge} 0 {17*period+data_edge} 0 {18*period-data_edge} 0
+ {18*period+data_edge} 0 {19*period-data_edge} 0 {19*period+data_edge} 1 {20*period-data_edge} 1
+ {20*period+data_edge} 0 {21*period-data_edge} 0 {21*period+data_edge} 1 {22*period-data_edge} 1
+ {22*period+data_edge} 0 {23*period-data_edge} 0 {23*period+data_edge} 0 {24*period-data_edge} 0
+ {24*period+data_edge} 1 {25*period-data_edge} 1 {25*period+data_edge} 1 {26*period-data_edge} 1
+ {26*period+data_edge} 0 {27*period-data_edge} 0 {27*period+data_edge} 0 {28*period-data_edge} 0
+ {28*period+data_edge} 0 {29*period-data_edge} 0 {29*period+data_edge} 1 {30*period-data_edge} 1
+ {30*period+data_edge} 0 {31*period-data_edge} 0 {31*period+data_edge} 1 {32*period-data_edge} 1
+ {32*period+data_edge} 1 {33*period-data_edge} 1 {33*period+data_edge} 1 {34*period-data_edge} 1
+ )
