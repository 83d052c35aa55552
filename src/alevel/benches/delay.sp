* ssls bench: edge delays into a load at one VDDL (brief row "delay")
* IN comes from an ideal source with ${edge} edges; delay = 50 % of IN to 50 % of OUT.
* The first pulse only presets the latch and charges VC (the DC operating point of a latch is
* arbitrary); the measured rising edge is at ${t_rise}, the falling edge at ${t_fall}.
.lib "${lib}" ${corner}
.include "${dut}"
.temp ${temp}
.param vddl=${vddl} vddh=${vddh}

Vvddh vddh 0 {vddh}
Vvss  vss  0 0
* preset high 1-16 ns, low 16 ns to ${t_rise}, high to ${t_fall}, low to the end
Vin   in   0 PWL(${pwl})
Xdut ${dut_nets} ${cell}
Cload out 0 ${cload}

.tran ${tstep} ${tstop}
.meas tran tplh TRIG v(in) VAL='vddl/2' TD=${t_rise} RISE=1 TARG v(out) VAL='vddh/2' TD=${t_rise} RISE=1
.meas tran tphl TRIG v(in) VAL='vddl/2' TD=${t_fall} FALL=1 TARG v(out) VAL='vddh/2' TD=${t_fall} FALL=1

.control
run
write ${raw} v(in) v(out)
echo ${done}
.endc
.end
