* test case: a device whose model does not exist: ngspice must not pass this
X1 a 0 0 0 sky130_fd_pr__nfet_nokit w=1 l=0.15
V1 a 0 1
.op
.control
run
echo ALEVEL_SIM_DONE
.endc
.end
