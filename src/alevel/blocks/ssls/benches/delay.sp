* ssls bench: edge delays into a load at one VDDL (rows "delay" and "vddl_1v0")
* IN is driven as the row says (${drive_name}); delay = 50 % of IN (the pin) to 50 % of OUT.
* IN starts high: the DC operating point then has a defined state (OUTB low, OUT high, VC = IN
* through MP3). A first falling edge presets the latch; the measured rising edge is at ${t_rise} and
* the measured falling edge at ${t_fall}, after a 10 ns high period as in a 100 Mb/s pattern.
.lib "${lib}" ${corner}
.include "${drive_lib}"
.include "${dut}"
.temp ${temp}
.param vddl=${vddl} vddh=${vddh}
${options}

Vvddh vddh 0 {vddh}
Vvss  vss  0 0
Vvl   vl   0 PWL(${vddl_pwl})
* IN's logic value: high to 5 ns, low to ${t_rise}, high to ${t_fall}, low after
${drive}
Vpin  pin  in 0
Xdut ${dut_nets} ${cell}
* OUT's load; its current (@cload[i], saved) gives back the load ngspice applied
Cload out 0 ${cload}
* Not a circuit element: its PWL corners every ${grid_step} through the first ${grid_span} after each
* measured edge of IN make ngspice resolve the pin current's peak there (ipk_rise, ipk_fall).
Vgrid grid 0 PWL(${grid_pwl})
Rgrid grid 0 1k

${method}
* A PWL corner a rounding error away from a time point stopped ngspice with "timestep too
* small" (seen on the pattern deck): merge breakpoints closer than 0.1 ps.
.options minbreak=1e-13
* KLU, ngspice's sparse solver for larger circuits: the same figures (tests/test_steps.py), ~25 %
* faster on the R+C netlist's ~200 nodes.
.options klu
* print step ${tstep}, largest time step ${tmax}: the truncation-error control takes finer steps
* through each edge
.tran ${tstep} ${tstop} 0 ${tmax}
.meas tran tplh TRIG v(in) VAL='vddl/2' TD=${t_rise} RISE=1 TARG v(out) VAL='vddh/2' TD=${t_rise} RISE=1
.meas tran tphl TRIG v(in) VAL='vddl/2' TD=${t_fall} FALL=1 TARG v(out) VAL='vddh/2' TD=${t_fall} FALL=1
* the charge the driver gives the pin on each edge (its input capacitance x VDDL, and what the
* latch takes through MN1/MN3), over the 2 ns after the edge
.meas tran q_rise INTEG i(vpin) FROM=${t_rise} TO='${t_rise}+2n'
.meas tran q_fall INTEG i(vpin) FROM=${t_fall} TO='${t_fall}+2n'
.meas tran ipk_rise MAX i(vpin) FROM=${t_rise} TO='${t_rise}+2n'
.meas tran ipk_fall MIN i(vpin) FROM=${t_fall} TO='${t_fall}+2n'
* the nodes the analysis' estimates predict (datasheet): IN where OUTB turns on the rising edge (the
* MN2/MP2 trip); on the falling edge VC before it, VC once IN is down (its coupling step through
* MN3), VC as OUT crosses (what MP3 bled meanwhile) and IN while OUTI discharges into it (the bump)
.meas tran in_trip FIND v(in) WHEN v(xdut.outb)='vddh/2' TD=${t_rise} FALL=1
.meas tran vc_pre FIND v(xdut.vc) AT=${t_fall}
.meas tran vc_in10 FIND v(xdut.vc) WHEN v(in)='0.1*vddl' TD=${t_fall} FALL=1
.meas tran vc_out50 FIND v(xdut.vc) WHEN v(out)='vddh/2' TD=${t_fall} FALL=1
.meas tran in_outi50 FIND v(in) WHEN v(xdut.outi)='vddh/2' TD=${t_fall} FALL=1
* keep only what the measures and the waveform use (ngspice otherwise keeps every node of
* the R+C netlist at every time point)
.save v(vl) v(in) v(out) v(xdut.outb) v(xdut.outi) v(xdut.vc) i(vpin) @cload[i]

.control
run
write ${raw} v(vl) v(in) v(out) v(xdut.outb) v(xdut.outi) v(xdut.vc) i(vpin) @cload[i]
echo ${done}
.endc
.end
