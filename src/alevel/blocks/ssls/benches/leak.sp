* ssls analysis (its estimates): VC's leakage paths in the hold state (IN low, OUTB at VDDH, OUTI = OUT = IN),
* each device that touches VC alone, at the bias it sees there, with VC held at ${vc} V by its own
* source: the current of that source is the device's current INTO VC (ngspice's branch current of
* a source is the current the circuit pushes into its + node). Per device:
${what}
* Printed values go to a file of their own (${table}): ngspice's notes on stderr can land in the
* middle of a line of its log. The thread count comes from the run folder's .spiceinit
* (alevel.ngspice).
.lib "${lib}" ${corner}
.include "${devices}"
.temp ${temp}

* the hold state's other nodes
${rails}

${instances}

.control
* 1. as the transient benches see it: ngspice's default gmin (1e-12 S) sits across every junction
*    and adds gmin x |Vbd| to each junction current (0.6 pA at 0.6 V), as much as the model's own
*    junction current at 27 C
op
${prints_bench}
* 2. the model's own currents: gmin a thousand times smaller
option gmin=${gmin}
op
${prints_model}
* 3. each device's capacitance on VC at the same bias (small signal, ${freq} Hz)
ac lin 1 ${freq} ${freq}
${prints_ac}
echo ${done}
.endc
.end
