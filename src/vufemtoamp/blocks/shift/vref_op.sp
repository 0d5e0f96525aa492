* Vref = V(vrefp) - V(vrefn) at the operating point: extractor + ShiftGen, VDD ${vdd} V,
* vnsh sinking ${iload} A (the splitter's IREF returns there in the tile).  Monte Carlo:
* the runner's <corner>_mm section with a seed per run.
.lib ${lib} ${section}
${options}
.temp ${temp}

${dut}

Vdd vdd 0 ${vdd}
Vdds vdds 0 ${vdd}
Vssb vssb 0 0
Viref iref 0 0.5
Xext vdd 0 iref pbias nbias vfa_extractor
${shift_inst}
Iln 0 ${vnsh} ${iload}

.control
set num_threads=1
op
echo "@@ vnsh $$&v(${vnsh})"
echo "@@ vrefp $$&v(vrefp)"
echo "@@ vrefn $$&v(vrefn)"
.endc
.end
