* alevel LVS test case: the inverter as Magic extracts it (source and drain swapped on the pfet,
* ad/pd/as/ps added), its ports in the inverter's declared order A Y VPWR VGND.
.subckt inv A Y VPWR VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X1 VPWR A Y VPWR sky130_fd_pr__pfet_01v8 ad=0.265 pd=2.53 as=0.265 ps=2.53 w=1 l=0.15
.ends
