* ssls bench: a PRBS7 pattern at ${rate_text} with VDDL stepped while it runs (row "pattern")
* IN is driven as the row says (${drive_name}); the drive's supply vl is VDDL and steps with it:
* ${steps_text}.
* IN starts high (a defined DC state) and falls at 5 ns to preset the latch; bit k of the pattern
* occupies [${t0} + k x ${tbit}, ${t0} + (k+1) x ${tbit}] and is sampled in Python at the end of it.
.lib "${lib}" ${corner}
.include "${drive_lib}"
.include "${dut}"
.temp ${temp}
.param vddh=${vddh}
${options}

Vvddh vddh 0 {vddh}
Vvss  vss  0 0
Vvl   vl   0 PWL(${vddl_pwl})
${drive}
Vpin  pin  in 0
Xdut ${dut_nets} ${cell}
* OUT's load; its current (@cload[i], saved) gives back the load ngspice applied
Cload out 0 ${cload}

* Not a circuit element: its PWL corners every ${grid_step} from each edge of IN to ${grid_span}
* after it make ngspice take time points at least that fine where the cell switches; between
* edges the step may grow to ${tmax}.
Vgrid grid 0 PWL(${grid_pwl})
Rgrid grid 0 1k

${method}
* A PWL corner a rounding error away from a time point stopped ngspice with "timestep too
* small" (seen on the pattern deck): merge breakpoints closer than 0.1 ps.
.options minbreak=1e-13
* KLU, ngspice's sparse solver for larger circuits: the same figures (tests/test_steps.py), ~25 %
* faster on the R+C netlist's ~200 nodes.
.options klu
.tran ${tstep} ${tstop} 0 ${tmax}
* keep only what the measures and the waveform use (ngspice otherwise keeps every node of
* the R+C netlist at every time point)
.save v(in) v(out) v(vl) v(xdut.vc) v(xdut.outb) v(xdut.outi) @cload[i]

.control
run
write ${raw} v(in) v(out) v(vl) v(xdut.vc) v(xdut.outb) v(xdut.outi) @cload[i]
echo ${done}
.endc
.end
