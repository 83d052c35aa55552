* test case: a deck that never reaches the end marker (its control block quits first)
V1 a 0 1
R1 a 0 1k
.op
.control
run
quit
echo ALEVEL_SIM_DONE
.endc
.end
