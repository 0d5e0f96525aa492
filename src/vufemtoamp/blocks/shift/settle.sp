* Shift generators from power-up (all nodes at 0 V, VDD ramps in ${tramp} s), then a
* load step at ${tstep_load} s: ${istep} A into vnsh and out of vpsh (rise 1 us).
* ${cload} F on each output stands for the wiring and the junctions on the shift nets.
.lib ${lib} ${section}
${options}
.option method=gear
.temp ${temp}

${dut}

Vdd vdd 0 PWL(0 0 ${tramp} ${vdd})
Vdds vdds 0 PWL(0 0 ${tramp} ${vdd})
Vssb vssb 0 0
Viref iref 0 0.5
Xext vdd 0 iref pbias nbias vfa_extractor
${shift_inst}
Cn ${vnsh} 0 ${cload}
Cp vpsh 0 ${cload}
Cr vrefp 0 ${cload}
Iln 0 ${vnsh} PWL(0 0 ${tstep_load} 0 ${tstep_load_end} ${istep})
Ilp vpsh 0 PWL(0 0 ${tstep_load} 0 ${tstep_load_end} ${istep})

.control
tran ${tstep} ${tstop} uic
wrdata settle.txt v(${vnsh}) v(vpsh) v(vrefp)
.endc
.end
