* ssls bench: edge delays into a load at one VDDL (brief row "delay")
* IN comes from an ideal source with ${edge} edges; delay = 50 % of IN to 50 % of OUT.
* IN starts high: the DC operating point then has a defined state (OUTB low, OUT high, VC = IN
* through MP3). A first falling edge presets the latch; the measured rising edge is at ${t_rise} and
* the measured falling edge at ${t_fall}, after a 10 ns high period as in a 100 Mb/s pattern.
.lib "${lib}" ${corner}
.include "${dut}"
.temp ${temp}
.param vddl=${vddl} vddh=${vddh}

Vvddh vddh 0 {vddh}
Vvss  vss  0 0
* high to 5 ns, low to ${t_rise}, high to ${t_fall}, low to the end
Vin   in   0 PWL(${pwl})
Xdut ${dut_nets} ${cell}
Cload out 0 ${cload}

${options}
.tran ${tstep} ${tstop}
.meas tran tplh TRIG v(in) VAL='vddl/2' TD=${t_rise} RISE=1 TARG v(out) VAL='vddh/2' TD=${t_rise} RISE=1
.meas tran tphl TRIG v(in) VAL='vddl/2' TD=${t_fall} FALL=1 TARG v(out) VAL='vddh/2' TD=${t_fall} FALL=1

.control
run
write ${raw} v(in) v(out)
echo ${done}
.endc
.end
