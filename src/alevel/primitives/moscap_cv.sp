* alevel moscap: C-V of the MOS-cap array ${cell} (${view} netlist), plate B held at ${vb} V,
* plate G swept so that Vgb = V(G) - V(B) runs ${vmin}..${vmax} V. Two copies of the array, two
* methods, so that one checks the other:
*   Xac: small signal. At each DC bias an AC analysis at ${freq} Hz; C = -Im(I)/(2 pi f x 1 V).
*   Xtr: charge. G ramps at ${rate} V/s from Vgb = ${v0} to ${v1} V (past both ends of the sweep, so
*        that the PWL corners lie outside it); C = I / (dV/dt), read from the waveform in Python.
* Each copy has its own G source: while one method runs, the other copy sits at a constant bias
* and draws no current. The copies are connected by port NAME (${order}): the extracted subckt
* orders its ports otherwise than the schematic. The extraction's substrate node VSUBS (the p
* substrate under a pfet array's nwell) is not a port of the cell: it is made global and held at
* 0 V, where the chip's substrate is. The AC results go to a file of their own (${table}).
.global vsubs
.lib "${lib}" ${corner}
.include "${netlist}"
.temp ${temp}

Vsub  vsubs 0 0
Vb    b     0 ${vb}
Vac   gac   0 DC ${gstart} AC 1
Xac   ${ac_nodes} ${cell}
Vtr   gtr   0 PWL(0 ${g0} ${t0} ${g0} ${t1} ${g1} ${tstop} ${g1})
Xtr   ${tr_nodes} ${cell}

* Gear: the trapezoidal rule rings on a capacitor's current after the ramp's corner and never
* damps it, which would read as a C that wobbles from point to point. KLU: an R+C extraction has
* about a thousand nodes, which KLU solves several times faster than Sparse 1.3 (same C within 0.1 %).
.options method=gear klu
.options minbreak=1e-13

.control
foreach v ${gates}
  alter vac dc = $$v
  ac lin 1 ${freq} ${freq}
  let c = -imag(i(vac))/(2*pi*${freq})
  echo cv_ac $$v $$&c >> ${table}
  destroy all
end
tran ${tstep} ${tstop}
write ${raw} v(gtr) i(vtr)
echo ${done}
.endc
.end
