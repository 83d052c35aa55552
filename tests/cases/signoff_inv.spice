* alevel sign-off test case: inverter schematic, the reference of the netgen cases.
* Written as Hdl21 writes it: quoted parameters in um, m='1'.
.subckt inv A Y VPWR VGND
xn Y A VGND VGND sky130_fd_pr__nfet_01v8 w='0.42' l='0.15' nf='1' m='1'
xp Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w='1' l='0.15' nf='1' m='1'
.ends
