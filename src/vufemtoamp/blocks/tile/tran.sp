* Tile transient: the whole tile (bias, shift, splitter, mirrors, modulator, glue) at
* VDD = ${vdd} V for ${cycles} clocks of ${tper} s, input current ${iin} into iin.
* The supply average over the counted clocks is the tile power; with the split-supply
* netlist (power bench) every block has its own supply source Vdd_<block>.
* Bench-only elements (outside the tile): supplies, clock, select levels, the input
* current, the held mirror outputs and iout, and an integrator reset switch that closes
* vo-iin for the first ${treset} s (roff 1e18 ohm = no leakage).
.lib ${lib} ${section}
${options}
.option method=gear
* issue 16 speed: KLU, and trtol 20 (default 7): ~1.7x fewer time points at the clock
* edges.  NOT result-identical: full scale moved -0.1 % (schematic tile), -0.6 % (C-extracted)
.option klu trtol=20
.temp ${temp}

${netlist}

${supplies}
Vclk clk 0 PULSE(0 ${vdd} ${tstart_hi} 5n 5n ${thigh} ${tper})
Vsel0 sel0 0 ${sel0}
Vsel1 sel1 0 ${sel1}
Vsel2 sel2 0 ${sel2}
Ven en 0 ${en}
Vcal cal 0 ${cal}
Vswap swap 0 0
Viout iout 0 ${viout}
Vmno mn_out 0 ${vmn_out}
Vmpo mp_out 0 ${vmp_out}
Iin 0 iin ${iin}
Vrst rst 0 PWL(0 1 ${treset} 1 ${treset_off} 0)
Sreset vo iin rst 0 swreset
.model swreset sw vt=0.5 vh=0.1 ron=1e4 roff=1e18
${extra}
Xdut ${dutpins} ${cell}

.control
set num_threads=1
tran ${tstep} ${tstop} 0 ${tmax}
${measures}
meas tran viin_min min v(iin) from=${t0} to=${tmeas}
meas tran viin_max max v(iin) from=${t0} to=${tmeas}
meas tran vnsh_avg avg v(vnsh) from=${t0} to=${tmeas}
meas tran vpsh_avg avg v(vpsh) from=${t0} to=${tmeas}
meas tran vrefp_avg avg v(vrefp) from=${t0} to=${tmeas}
meas tran vrefn_avg avg v(vrefn) from=${t0} to=${tmeas}
echo "@@ viin_min $$&viin_min"
echo "@@ viin_max $$&viin_max"
echo "@@ vnsh $$&vnsh_avg"
echo "@@ vpsh $$&vpsh_avg"
echo "@@ vrefp $$&vrefp_avg"
echo "@@ vrefn $$&vrefn_avg"
wrdata tran.dat v(bit) v(vo) v(iin)
.endc
.end
