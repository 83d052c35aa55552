* ssls analysis (its estimates): the current of each device that fights or carries an edge, alone, at the bias
* it sees in that edge (one .op; every device has its own four sources, current into the drain).
.lib "${lib}" ${corner}
.temp ${temp}

${devices}

.control
op
${prints}
echo ${done}
.endc
.end
