* ${cell}: parasitic capacitance of the nodes ${nodes}, from its R+C extraction.
* The included netlist is the extraction with its transistors taken out (only the R and C lines
* are left), the substrate node VSUBS brought out as a port and every net that is no port's tied
* to ground: nothing but the extracted wiring is measured, every net but the measured one at AC
* ground. One copy of it per measured node k: that node driven by 1 V AC through Vd<k>, every
* other port held at AC ground by a source of its own.
* C = -Im(I)/(2 pi f x 1 V) with I the current through the driving source (ngspice counts it
* flowing from the + node through the source). At ${freq} Hz the extracted resistances (up to
* kilo-ohms against fF) shift the phase so little that the imaginary current is the capacitance
* alone. The current into each grounding source Vg<k>_<j> is the coupling of node k to port j:
* C = +Im(I)/(2 pi f). The results go to a file of their own (${table}), one `cap<k> = value` line per node in
* 12 digits: ngspice's notes on stderr can land in the middle of a line of its log. One thread
* (the run folder's .spiceinit).
.include "${netlist}"

${copies}

.control
set numdgt=12
ac lin 1 ${freq} ${freq}
foreach k ${indices}
  let cap$$k = -imag(i(vd$$k))/(2*pi*${freq})
  print cap$$k >> ${table}
end
* the coupling of driven node k to port j: the current into j's grounding source
foreach p ${pairs}
  let cc$$p = imag(i(vg$$p))/(2*pi*${freq})
  print cc$$p >> ${table}
end
echo ${done}
.endc
.end
