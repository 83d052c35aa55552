* ssls bench, independent check of "static_current" and "input_current": the same currents from
* one DC operating point (.op) instead of a transient average. Two copies of the bench, one with IN
* held high and one with IN held low by the same drive (${drive_name}). With IN high the latch has
* one DC state; for IN low the state of use (OUTB high, OUTI at IN, VC near VDDL) is picked by
* .nodeset. Each copy has its own VDDH source, so each current is read alone.
.lib "${lib}" ${corner}
.include "${drive_lib}"
.include "${dut}"
.temp ${temp}
.param vddl=${vddl} vddh=${vddh}
${options}

Vvss  vss  0 0
Vvl   vl   0 PWL(${vddl_pwl})

* IN held high
Vvddh_h vddh_h 0 {vddh}
${drive_high}
Vpin_h  pin_h  in_h 0
Xdut_h ${dut_nets_high} ${cell}
Cload_h out_h 0 ${cload}

* IN held low
Vvddh_l vddh_l 0 {vddh}
${drive_low}
Vpin_l  pin_l  in_l 0
Xdut_l ${dut_nets_low} ${cell}
Cload_l out_l 0 ${cload}
.nodeset v(xdut_l.outb)={vddh} v(xdut_l.outi)=0 v(xdut_l.vc)={vddl}

.control
op
let ivddh_high = -vvddh_h#branch
let iin_high = vpin_h#branch
let out_high = v(out_h)
let ivddh_low = -vvddh_l#branch
let iin_low = vpin_l#branch
let out_low = v(out_l)
print ivddh_high iin_high out_high ivddh_low iin_low out_low
echo ${done}
.endc
.end
