* two 20 kohm resistors from a 1.5 v rail and ground into a node held at 0.75 v, 27 c
.subckt half a b
r1 a b 20k
.ends half
.subckt divider vcp cp vss
xrb1 vcp cp half
xrb2 cp vss half
.ends divider

vcp vcp 0 dc 1.5 ac 1
xff vcp cp 0 divider
vhold cp held 0
vlevel held 0 0.75
hsense sense 0 vhold 1

.control
set num_threads=1
set filetype=ascii
noise v(sense) vcp dec 2 1e4 1e8 1
setplot noise1
write resistor_10k.raw all
set filetype=binary
write resistor_10k_binary.raw all
.endc
.end
