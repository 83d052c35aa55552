* The input drive of every ssls bench, as in use (the table's condition of every row): an inverter
* of the VDDL domain, drawn from the kit's nfet_01v8 / pfet_01v8 (not the standard-cell netlist).
* k = 1 is the 1x drive, the size of the smallest standard inverter (nfet W 0.65, pfet W 1.0,
* L 0.15); k = 2 the 2x drive.
* Junction areas follow the same rule as the DUT's Hdl21 netlist (0.29 um of diffusion per side).
.subckt vddl_inv a y vl vss k=1
Xp y a vl vl sky130_fd_pr__pfet_01v8 w={1.0*k} l=0.15 nf=1
+ ad={0.29*1.0*k} as={0.29*1.0*k} pd={2*(1.0*k+0.29)} ps={2*(1.0*k+0.29)}
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={0.65*k} l=0.15 nf=1
+ ad={0.29*0.65*k} as={0.29*0.65*k} pd={2*(0.65*k+0.29)} ps={2*(0.65*k+0.29)}
.ends vddl_inv
