* test case: an RC low-pass driven by a step; tau = 1k * 1p = 1 ns, so the 50 % point is tau*ln2 after the step
Vin in 0 PWL(0 0 1n 0 1.001n 1 20n 1)
R1 in out 1k
C1 out 0 1p
.tran 1p 10n
.meas tran t50 TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=0.5 RISE=1
.meas tran never TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=2 RISE=1
.control
run
write rc_step.raw v(in) v(out)
echo ALEVEL_SIM_DONE
.endc
.end
