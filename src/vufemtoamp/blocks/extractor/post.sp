* Extractor sign-off bench (schematic or extracted layout): IREF and supply current only.
* The DUT's inner devices are not probed (the extracted netlist names them differently);
* IREF is sunk at ${viref} V, as in extractor_op.sp.
.lib ${lib} ${section}
${options}
.temp ${temp}

${dut}

Vdd vdd 0 ${vdd}
Viref iref 0 ${viref}
Xdut vdd 0 iref pbias nbias vfa_extractor

.control
op
let iref = i(Viref)
let idd = -i(Vdd)
echo "@@ iref $$&iref"
echo "@@ idd $$&idd"
echo "@@ vpbias $$&v(pbias)"
echo "@@ vnbias $$&v(nbias)"
.endc
.end
