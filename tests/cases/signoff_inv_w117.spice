* alevel sign-off test case: signoff_inv.spice with the pfet 17 % wider (a property error).
.subckt inv A Y VPWR VGND
xn Y A VGND VGND sky130_fd_pr__nfet_01v8 w='0.42' l='0.15' nf='1' m='1'
xp Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w='1.17' l='0.15' nf='1' m='1'
.ends
