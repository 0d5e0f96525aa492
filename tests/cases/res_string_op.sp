* Operating point of the resistor-string test block (tests/cases/res_string.py): the
* same deck runs the schematic and the extracted netlist.
.lib ${lib} ${section}
.include ${dut}
.temp ${temp}
${options}
Vdd vdd 0 ${vdd}
Vss vss 0 0
Vd4 d4 0 0.6
Vd7 d7 0 0.6
X1 vdd vss t4 t7 d4 d7 ${cell}
.control
op
let vt4 = v(t4)
let vt7 = v(t7)
let idd = -i(Vdd)
echo "@@ vt4 $$&vt4"
echo "@@ vt7 $$&vt7"
echo "@@ idd $$&idd"
.endc
.end
