* gravik__and3or3_1: polymorphic AND3-OR3 crosstalk gate (Ct=0: AND3, Ct=1: OR3)
* Schematic for LVS, written from the circuit of "Crosstalk based Fine-Grained Reconfiguration
* Techniques for Polymorphic Circuits" (section III, the AND3-OR3 gate), not from the layout.
* The coupling capacitors A,B,C,Ct -> Vi are drawn metal: LVS sees the aggressor
* pins as nets without devices, and the coupling is judged from extraction.
* Port order: inputs, kit power pins (VGND VNB VPB VPWR), output.
.subckt gravik__and3or3_1 A B C Ct Dis VGND VNB VPB VPWR F
* discharge nfet: holds the victim Vi at VGND while Dis is high
XMdis Vi Dis VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* low-trip threshold inverter Vi -> FI
XMtn FI Vi VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XMtp FI Vi VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter FI -> F
XMon F FI VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMop F FI VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
.ends
