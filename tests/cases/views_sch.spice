* The schematic form of views_rcx.spice (tests/test_views.py), as Hdl21 writes it.

.SUBCKT inv2
+ A Y VDD VSS
xMN
+ Y A VSS VSS
+ sky130_fd_pr__nfet_01v8
+ w='0.84' l='0.15' nf='2' mult='1' m='1'
xMP
+ Y A VDD VDD
+ sky130_fd_pr__pfet_01v8
+ w='2' l='0.15' nf='2' mult='1' m='1'
.ENDS
