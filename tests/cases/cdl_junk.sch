schematic of an inverter
A in, Y out
