* energy of each own source over the 16 cycles after start-up

.control
set num_threads=1
set filetype=ascii
tran 10p 40n 0 10p

* power delivered by an ideal source is -v * i, split by sign
let pc_power = -v(own_pcs) * i(vown_pc)
let pc_outward = pc_power * (pc_power gt 0)
let pc_inward = -pc_power * (pc_power lt 0)
let pc_heat = i(vown_pc) * i(vown_pc) * 50
let pcb_power = -v(own_pcbs) * i(vown_pcb)
let pcb_outward = pcb_power * (pcb_power gt 0)
let pcb_inward = -pcb_power * (pcb_power lt 0)
let pcb_heat = i(vown_pcb) * i(vown_pcb) * 50

* a cell on own_pc spends cycles 3 to 18 on its pattern bits, and one on
* own_pcb half a cycle later
meas tran pc_supplied integ pc_outward from=6e-09 to=3.8e-08
meas tran pc_returned integ pc_inward from=6e-09 to=3.8e-08
meas tran pc_resistor integ pc_heat from=6e-09 to=3.8e-08
meas tran pcb_supplied integ pcb_outward from=7e-09 to=3.9e-08
meas tran pcb_returned integ pcb_inward from=7e-09 to=3.9e-08
meas tran pcb_resistor integ pcb_heat from=7e-09 to=3.9e-08

write energy.raw v(own_pcs) i(vown_pc) v(own_pcbs) i(vown_pcb)

echo "energy window own_pc source vown_pc node own_pcs resistor 50 from 6e-09 to 3.8e-08 cycles 16"
let supplied_fj = pc_supplied / 16 * 1e15
let returned_fj = pc_returned / 16 * 1e15
let returned_share = pc_returned / pc_supplied
let resistor_fj = pc_resistor / 16 * 1e15
echo "supplied_fj = $&supplied_fj"
echo "returned_fj = $&returned_fj"
echo "returned_share = $&returned_share"
echo "resistor_fj = $&resistor_fj"

echo "energy window own_pcb source vown_pcb node own_pcbs resistor 50 from 7e-09 to 3.9e-08 cycles 16"
let supplied_fj = pcb_supplied / 16 * 1e15
let returned_fj = pcb_returned / 16 * 1e15
let returned_share = pcb_returned / pcb_supplied
let resistor_fj = pcb_resistor / 16 * 1e15
echo "supplied_fj = $&supplied_fj"
echo "returned_fj = $&returned_fj"
echo "returned_share = $&returned_share"
echo "resistor_fj = $&resistor_fj"
.endc
