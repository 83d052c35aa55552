* ssls bench: settled currents (rows "static_current" and "input_current")
* IN is driven as the rows say (${drive_name}). The state comes from the history, as in use:
* IN starts high, falls at 5 ns (presets the latch), rises at ${t_high} and falls at ${t_low}.
* "Settled" = from ${settle} after an edge, averaged over ${window}: the VDDH current (into the cell
* from the VDDH supply) and the current into the IN pin (from its driver; negative = out of the pin).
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
* Not a circuit element: its PWL corners every ${grid_step} through the first ${grid_span} after each
* measured edge of IN make ngspice resolve OUT's edges, so that the charge Cload takes on them gives
* back its capacitance (1 ns steps alone: up to 7 % off); the settled currents move by < 0.01 %.
Vgrid grid 0 PWL(${grid_pwl})
Rgrid grid 0 1k

* Gear, not the default trapezoidal rule: at these long steps trap rings by microamps on the
* capacitive currents, which an average would have to cancel to a part in 10^4.
.options method=gear
* A PWL corner a rounding error away from a time point stopped ngspice with "timestep too
* small" (seen on the pattern deck): merge breakpoints closer than 0.1 ps.
.options minbreak=1e-13
.tran ${tstep} ${tstop}
* every node and source current (the default), and the load's current
.save all @cload[i]
.meas tran ivddh_high AVG par('-i(vvddh)') FROM=${high_from} TO=${high_to}
.meas tran ivddh_low  AVG par('-i(vvddh)') FROM=${low_from} TO=${low_to}
.meas tran iin_high AVG i(vpin) FROM=${high_from} TO=${high_to}
.meas tran iin_low  AVG i(vpin) FROM=${low_from} TO=${low_to}
* the states the windows really hold
.meas tran out_high FIND v(out) AT=${high_to}
.meas tran out_low  FIND v(out) AT=${low_to}

.control
run
write ${raw} v(in) v(out) v(xdut.vc) i(vpin) i(vvddh) @cload[i]
echo ${done}
.endc
.end
