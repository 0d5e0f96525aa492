* Modulator leakage floor on a netlist from a file (sign-off: schematic or extraction).
* As modulator_floor.sp, but only through the pins: an extracted netlist keeps no
* internal device or net names, so the node's net current is read from the source
* that holds iin at V(vrefp) (clk low: phi1, S1 on, S2 off), then the +/-2 mV sweep of
* V(iin) for the OTA's DC gain (gain.dat).
.lib ${lib} ${section}
${options}
.temp ${temp}

${netlist}

Vdd vdd 0 ${vdd}
Vnsh vnsh 0 ${vnsh}
Vrefp vrefp 0 ${vrefp}
Ibias vdd ibias ${ibias}
Vclk clk 0 0
Viin iin 0 ${vrefp}
Xdut vdd 0 vnsh vrefp ibias clk iin vo bit ${cell}

.control
set num_threads=1
op
let itot = i(Viin)
let ivdd = i(Vdd)
echo "@@ itot $$&itot"
echo "@@ ivdd $$&ivdd"
dc Viin ${vlo} ${vhi} 0.05m
let again = -deriv(v(vo))
wrdata gain.dat v(vo) again
.endc
.end
