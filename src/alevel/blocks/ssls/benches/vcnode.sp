* ssls analysis (its estimates): the small-signal capacitance of the held node VC in the whole schematic.
* ngspice cannot attach a source to a node inside a subckt, so the DUT is the schematic's devices
* re-instantiated with VC brought out as a fifth port (${cell}, built from ssls.CONNECTIONS and the
* same sizes); IN is held low, VC and VDDH are set per point. At each point, two AC analyses at
* ${freq} Hz:
*   vcnode: 1 V on VC      -> C_VC = -Im(I(VC))/w (everything on VC), and the part of it that returns
*                             through VDDH, IN and VSS (sum = C_VC)
*   vcx:    1 V on VDDH    -> C_X = Im(I(VC))/w = -dQ(VC)/dVDDH with every internal node answering
*                             as the latch makes it (OUTB follows VDDH through MP2): what couples VC
*                             up when VDDH ramps with VC floating
* Results go to a file of their own (${table}): ngspice's notes on stderr (gmin stepping at some
* points) can land in the middle of a line of its log. The thread count comes from the run
* folder's .spiceinit (alevel.ngspice).
.lib "${lib}" ${corner}
.include "${dut}"
.temp ${temp}

Vin   in   0 0
Vvss  vss  0 0
Vvddh vddh 0 DC ${vddh} AC 0
Vvc   vc   0 DC ${vc} AC 1
Xdut  in out vddh vss vc ${cell}
Cload out vss ${cload}
* the held state (OUTB high, OUTI at IN): with VC low MN3 is off and the DC solution could pick
* the latch's other state
.nodeset v(xdut.outb)=${vddh} v(xdut.outi)=0

.control
${points}
echo ${done}
.endc
.end
