* Incremental second-order modulator: the static supply current in reset (rst high: the
* T-switches close both integrators' loops), clock held high (phi2: both comparators
* precharged, their tails off) and kcal low -- inc2_power's second opinion beside the
* conversion's transient average (issue 50).  A plain `op` leaves the comparators' NAND
* latches (q1/qb1, q2/qb2: holding, both inputs precharged high) at their metastable
* midpoint at ss (4 uA; .nodeset does not help, gmin stepping drops it), so .ic sets them
* in the bias point and the circuit is then held static for 4 us: the current is read over
* the last 2 us (at ss it equals the forced bias point's to 1e-6: a DC state).
* Bench-only elements: supplies, bias and reference sources, the input current.
.lib ${lib} ${section}
${options}
.temp ${temp}

${netlist}

Vdd vdd 0 ${vdd}
Vnsh vnsh 0 ${vnsh}
Vrefp vrefp 0 ${vrefp}
Ibias vdd ibias ${ibias}
Vclk clk 0 ${vdd}
Vrst rst 0 ${vdd}
Iin 0 iin ${iin}
Vkcal kcal 0 0
.nodeset v(xdut.ota_t)=0.25 v(xdut.ota_n1)=0.75 v(xdut.ota_a)=0.75 v(xdut.otb_t)=0.25 v(xdut.otb_n1)=0.75 v(xdut.otb_a)=0.75 v(vo1)=${vrefp} v(iin)=${vrefp} v(vo2)=${vrefp} v(xdut.iin2)=${vrefp}
.ic v(xdut.q1)=0 v(xdut.qb1)=${vdd} v(xdut.q2)=0 v(xdut.qb2)=${vdd}
Xdut vdd 0 vnsh vrefp ibias clk rst kcal iin vo1 vo2 bit1 bit2 ${cell}

.control
set num_threads=1
tran 10n 4u
meas tran ivdd avg i(Vdd) from=2u to=4u
echo "@@ ivdd $$&ivdd"
.endc
.end
