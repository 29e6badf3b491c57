* model cards for tests/sleep.test

.model sbl_test_diode d
+ level = 3.0
* a comment between continuations
+ js = 1e-18 ; Units: amper/meter^2
+ jsw = 2e-018 n = 1.1
+ ik = '2.08e-009/1e-12'
+ eg = 1.17 xti = 5
+ tref = 30

.model sbl_test_garbled d
+ js = 1.0e-1x jsw = 1e-18 n = 1 eg = 1.1 xti = 3 tref = 27

.model test_pfet.1 pmos
+ level = 54 permod = 1 diomod = 1 tempmod = 0
+ jss = 2e-5 jsws = 8e-10 njs = 1.25 xtis = 2 tnom = 30
.model test_pfet.2 pmos
+ level = 54 permod = 1 diomod = 1 tempmod = 0
+ jss = 2e-5 jsws = 8e-10 njs = 1.25 xtis = 2 tnom = 30

.model odd_pfet.1 pmos
+ permod = 1 diomod = 1 tempmod = 0 jss = 2e-5 jsws = 8e-10 njs = 1.25 xtis = 2 tnom = 30
.model odd_pfet.2 pmos
+ permod = 1 diomod = 1 tempmod = 0 jss = 3e-5 jsws = 8e-10 njs = 1.25 xtis = 2 tnom = 30

.model flat_pfet.1 pmos
+ permod = 0 diomod = 1 tempmod = 0 jss = 2e-5 jsws = 8e-10 njs = 1.25 xtis = 2 tnom = 30
