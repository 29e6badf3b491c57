* written by bench/compare_data.tcl: random data of the comparison bench
* 32 bits from seed 1 after the start-up bits 1 0: 01010011101100110000111110101110
vbit bit 0 pwl(
+ 1e-11 1 1.99e-09 1 2.01e-09 0 3.99e-09 0 4.01e-09 0 5.99e-09 0
+ 6.01e-09 1 7.99e-09 1 8.01e-09 0 9.99e-09 0 1.001e-08 1 1.199e-08 1
+ 1.201e-08 0 1.399e-08 0 1.401e-08 0 1.599e-08 0 1.601e-08 1 1.799e-08 1
+ 1.801e-08 1 1.999e-08 1 2.001e-08 1 2.199e-08 1 2.201e-08 0 2.399e-08 0
+ 2.401e-08 1 2.599e-08 1 2.601e-08 1 2.799e-08 1 2.801e-08 0 2.999e-08 0
+ 3.001e-08 0 3.199e-08 0 3.201e-08 1 3.399e-08 1 3.401e-08 1 3.599e-08 1
+ 3.601e-08 0 3.799e-08 0 3.801e-08 0 3.999e-08 0 4.001e-08 0 4.199e-08 0
+ 4.201e-08 0 4.399e-08 0 4.401e-08 1 4.599e-08 1 4.601e-08 1 4.799e-08 1
+ 4.801e-08 1 4.999e-08 1 5.001e-08 1 5.199e-08 1 5.201e-08 1 5.399e-08 1
+ 5.401e-08 0 5.599e-08 0 5.601e-08 1 5.799e-08 1 5.801e-08 0 5.999e-08 0
+ 6.001e-08 1 6.199e-08 1 6.201e-08 1 6.399e-08 1 6.401e-08 1 6.599e-08 1
+ 6.601e-08 0 6.799e-08 0
+ )
