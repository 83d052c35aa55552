* latch ${cell}: parasitic capacitance of each drain node (DA, DB), from its R+C extraction.
* The netlist ${netlist} is the extraction with its transistors taken out (only the R and C
* lines are left) and the substrate node VSUBS brought out as a port, so that nothing but the
* extracted wiring is measured. Two copies, one per drain node:
*   Xa: DA driven by 1 V AC, every other port (DB, S, VSUBS) held at AC ground;
*   Xb: DB driven the same way, the others at AC ground.
* C = -Im(I)/(2 pi f x 1 V) with I the current through the driving source (ngspice counts it
* flowing from the + node through the source). At ${freq} Hz the extracted resistances (hundreds
* of ohms against fF) shift the phase by far less than 1e-4, so the imaginary current is the
* capacitance alone. The results go to a file of their own (${table}): ngspice's notes on
* stderr can land in the middle of a line of its log. One thread (the run folder's .spiceinit).
.include "${netlist}"

Xa ${nodes_a} ${subckt}
Va_da  a_da  0 DC 0 AC 1
Va_db  a_db  0 DC 0 AC 0
Va_s   a_s   0 DC 0 AC 0
Va_sub a_sub 0 DC 0 AC 0

Xb ${nodes_b} ${subckt}
Vb_da  b_da  0 DC 0 AC 0
Vb_db  b_db  0 DC 0 AC 1
Vb_s   b_s   0 DC 0 AC 0
Vb_sub b_sub 0 DC 0 AC 0

.control
ac lin 1 ${freq} ${freq}
let c_da = -imag(i(va_da))/(2*pi*${freq})
let c_db = -imag(i(vb_db))/(2*pi*${freq})
echo c_da $$&c_da >> ${table}
echo c_db $$&c_db >> ${table}
echo ${done}
.endc
.end
