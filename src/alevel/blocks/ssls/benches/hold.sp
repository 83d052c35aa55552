* ssls bench: OUT held low through a long IN-low period (row "hold")
* IN is driven as the row says (${drive_name}): high at the start, a preset edge at 5 ns, high
* again from 20 ns, then low from ${t_hold} for ${duration}. Figure: the highest OUT from
* ${settle} after that falling edge (the delay limit: OUT has fallen) to the end of the hold.
* Then IN rises at ${t_rise} and falls at ${t_fall}; both edges must come within the delay limit.
* VC, the held node, drifts by its leakage meanwhile (written for the datasheet).
.lib "${lib}" ${corner}
.include "${drive_lib}"
.include "${dut}"
.temp ${temp}
.param vddl=${vddl} vddh=${vddh}
${options}

Vvddh vddh 0 {vddh}
Vvss  vss  0 0
Vvl   vl   0 PWL(${vddl_pwl})
${drive}
Vpin  pin  in 0
Xdut ${dut_nets} ${cell}
* OUT's load; its current (@cload[i], saved) gives back the load ngspice applied
Cload out 0 ${cload}
* Not a circuit element: its PWL corners every ${grid_step} through the measured edges (and the
* bit between the last two) make ngspice take time points at least that fine there, without a
* fine step over the whole hold.
Vgrid grid 0 PWL(${grid_pwl})
Rgrid grid 0 1k

${method}
* A PWL corner a rounding error away from a time point stopped ngspice with "timestep too
* small" (seen on the pattern deck): merge breakpoints closer than 0.1 ps.
.options minbreak=1e-13
* KLU, ngspice's sparse solver for larger circuits: the same figures (tests/test_steps.py), ~25 %
* faster on the R+C netlist's ~200 nodes.
.options klu
.tran ${tstep} ${tstop}
.meas tran out_max MAX v(out) FROM=${held_from} TO=${held_to}
.meas tran vc_start FIND v(xdut.vc) AT=${held_from}
.meas tran vc_end FIND v(xdut.vc) AT=${held_to}
.meas tran tphl0 TRIG v(in) VAL='vddl/2' TD=${t_hold} FALL=1 TARG v(out) VAL='vddh/2' TD=${t_hold} FALL=1
.meas tran tplh TRIG v(in) VAL='vddl/2' TD=${t_rise} RISE=1 TARG v(out) VAL='vddh/2' TD=${t_rise} RISE=1
.meas tran tphl TRIG v(in) VAL='vddl/2' TD=${t_fall} FALL=1 TARG v(out) VAL='vddh/2' TD=${t_fall} FALL=1
* keep only what the measures and the waveform use (ngspice otherwise keeps every node of
* the R+C netlist at every time point)
.save v(in) v(out) v(xdut.vc) v(xdut.outb) v(xdut.outi) @cload[i]

.control
run
write ${raw} v(in) v(out) v(xdut.vc) v(xdut.outb) v(xdut.outi) @cload[i]
echo ${done}
.endc
.end
