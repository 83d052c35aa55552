* ssls analysis (its estimates): C-V of the hold capacitor MPC alone (${spec}), S/D/body at VDDH = ${vddh} V,
* gate VC swept ${vmin}..${vmax} V. Two copies of the device, two methods, so that one checks the other:
*   Xac: small signal. At each DC bias an AC analysis at ${freq} Hz; C = -Im(I)/(2 pi f x 1 V).
*   Xtr: charge. VC ramps at ${rate} V/s from ${v0} to ${v1} V (past both ends of the sweep, so
*        that the PWL corners lie outside it); C = I / (dV/dt), read from the waveform in Python.
* Each copy has its own source: while one method runs, the other copy sits at a constant bias and
* draws no current. The AC results go to a file of their own (${table}): ngspice's notes on
* stderr can land in the middle of a line of its log. The thread count comes from the run
* folder's .spiceinit (alevel.ngspice).
.lib "${lib}" ${corner}
.include "${device}"
.temp ${temp}

Vvddh vddh 0 ${vddh}
Vac   vc   0 DC ${vmin} AC 1
Xac   vddh vc vddh vddh ${subckt}
Vtr   vct  0 PWL(0 ${v0} ${t0} ${v0} ${t1} ${v1} ${tstop} ${v1})
Xtr   vddh vct vddh vddh ${subckt}

* Gear: the trapezoidal rule rings on a capacitor's current after the ramp's corner and never
* damps it, which would read as a C that wobbles from point to point.
.options method=gear
.options minbreak=1e-13

.control
foreach v ${points}
  alter vac dc = $$v
  ac lin 1 ${freq} ${freq}
  let c = -imag(i(vac))/(2*pi*${freq})
  echo cv_ac $$v $$&c >> ${table}
  destroy all
end
tran ${tstep} ${tstop}
write ${raw} v(vct) i(vtr)
echo ${done}
.endc
.end
