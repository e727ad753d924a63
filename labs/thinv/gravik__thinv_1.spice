* gravik__thinv_1: skewed low-trip threshold inverter, Y = !A
* Schematic for LVS, written by hand from the circuit, not from the layout:
* the threshold inverter that reads a crosstalk gate's victim net
* ("CROSSTALK COMPUTING: CIRCUIT TECHNIQUES, IMPLEMENTATION, AND POTENTIAL
* APPLICATIONS", section 4.1, the inverter as the gate's threshold
* function; section 10.2, its trip point under process and temperature).
* A strong low-threshold nfet against a weak high-threshold pfet sets the
* trip low, between the AND3-OR3 victim's levels V(k-1) and V(k).
* Port order: input, kit power pins (VGND VNB VPB VPWR), output.
.subckt gravik__thinv_1 A VGND VNB VPB VPWR Y
* pull-down: nfet_01v8_lvt W 0.77 L 0.15
XMn Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.77 l=0.15
* pull-up: pfet_01v8_hvt W 0.42 L 0.15 (the least W of the device)
XMp Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
