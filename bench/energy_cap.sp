* energy bench calibration: linear capacitors in place of the cells
* written by bench/energy_deck.tcl; the sources and measurements are those of bench/energy.sp
.param vdd=1.8 vcc=0.5

vown_pc own_pcs 0 sin({vdd/2} {vdd/2} 500meg 0 0 -90)
rown_pc own_pcs own_pc 50
cown_pc own_pc 0 1p
vown_pcb own_pcbs 0 sin({vdd/2} {vdd/2} 500meg 0 0 90)
rown_pcb own_pcbs own_pcb 50
cown_pcb own_pcb 0 0.5p

.control
set num_threads=1
set filetype=ascii
tran 10p 40n 0 10p

* power delivered by an ideal source is -v * i, split by sign, over the cycles
* in which its load shows the pattern
let own_pc_power = -v(own_pcs) * i(vown_pc)
let own_pc_outward = own_pc_power * (own_pc_power gt 0)
let own_pc_inward = -own_pc_power * (own_pc_power lt 0)
let own_pc_heat = i(vown_pc) * i(vown_pc) * 50
meas tran own_pc_supplied integ own_pc_outward from=6e-09 to=3.8e-08
meas tran own_pc_returned integ own_pc_inward from=6e-09 to=3.8e-08
meas tran own_pc_resistor integ own_pc_heat from=6e-09 to=3.8e-08
let own_pcb_power = -v(own_pcbs) * i(vown_pcb)
let own_pcb_outward = own_pcb_power * (own_pcb_power gt 0)
let own_pcb_inward = -own_pcb_power * (own_pcb_power lt 0)
let own_pcb_heat = i(vown_pcb) * i(vown_pcb) * 50
meas tran own_pcb_supplied integ own_pcb_outward from=7e-09 to=3.9e-08
meas tran own_pcb_returned integ own_pcb_inward from=7e-09 to=3.9e-08
meas tran own_pcb_resistor integ own_pcb_heat from=7e-09 to=3.9e-08

write energy.raw v(own_pcs) i(vown_pc) v(own_pcbs) i(vown_pcb)

echo "energy window own_pc source vown_pc node own_pcs resistor 50 from 6e-09 to 3.8e-08 cycles 16"
let supplied_fj = own_pc_supplied / 16 * 1e15
let returned_fj = own_pc_returned / 16 * 1e15
let returned_share = own_pc_returned / own_pc_supplied
let resistor_fj = own_pc_resistor / 16 * 1e15
echo "supplied_fj = $&supplied_fj"
echo "returned_fj = $&returned_fj"
echo "returned_share = $&returned_share"
echo "resistor_fj = $&resistor_fj"

echo "energy window own_pcb source vown_pcb node own_pcbs resistor 50 from 7e-09 to 3.9e-08 cycles 16"
let supplied_fj = own_pcb_supplied / 16 * 1e15
let returned_fj = own_pcb_returned / 16 * 1e15
let returned_share = own_pcb_returned / own_pcb_supplied
let resistor_fj = own_pcb_resistor / 16 * 1e15
echo "supplied_fj = $&supplied_fj"
echo "returned_fj = $&returned_fj"
echo "returned_share = $&returned_share"
echo "resistor_fj = $&resistor_fj"
.endc
.end
