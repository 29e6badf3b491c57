* sine of known amplitude for the swing reducer
* PC peak 1.8 V; the rail that should be high follows 0.9 of PC
vpc pc 0 sin(0.9 0.9 500meg 0 0 -90)
vbit bit 0 pwl(0 1 1.99n 1 2.01n 0 3.99n 0 4.01n 1 7.99n 1 8.01n 0 10n 0)
by y 0 v = 0.9 * v(pc) * v(bit)
byn y_n 0 v = 0.9 * v(pc) * (1 - v(bit)) + 0.1 * v(pc) * v(bit)
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 5p 10n 0 5p
wrdata measure_sine.dat v(y) v(y_n)
.endc
.end
