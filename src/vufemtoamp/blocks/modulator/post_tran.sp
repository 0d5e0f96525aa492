* Modulator transient on a netlist from a file (sign-off: schematic or extraction).
* As modulator_tran.sp; the op hints name pins only (an extraction keeps no internal
* net names).  Bench-only elements: supplies, bias and reference sources, the input
* current and the integrator reset switch (vo-iin closed for ${treset} s, roff 1e18).
.lib ${lib} ${section}
${options}
.option method=gear
* issue 16 speed: KLU, and trtol 20 (default 7): ~1.7x fewer time points at the clock
* edges.  NOT result-identical: full scale moved -0.1 % (schematic tile), -0.6 % (C-extracted)
.option klu trtol=20
.temp ${temp}

${netlist}

Vdd vdd 0 ${vdd}
Vnsh vnsh 0 ${vnsh}
Vrefp vrefp 0 ${vrefp}
Ibias vdd ibias ${ibias}
Vclk clk 0 PULSE(0 ${vdd} ${tstart_hi} 5n 5n ${thigh} ${tper})
Iin 0 iin ${iin}
Vrst rst 0 PWL(0 1 ${treset} 1 ${treset_off} 0)
Sreset vo iin rst 0 swreset
.model swreset sw vt=0.5 vh=0.1 ron=1e4 roff=1e18
.nodeset v(vo)=${vrefp} v(iin)=${vrefp}
Xdut vdd 0 vnsh vrefp ibias clk iin vo bit ${cell}

.control
set num_threads=1
tran ${tstep} ${tstop} 0 ${tmax}
meas tran ivdd avg i(Vdd) from=${t0} to=${tmeas}
meas tran ivnsh avg i(Vnsh) from=${t0} to=${tmeas}
meas tran iinmin min v(iin) from=${t0} to=${tmeas}
meas tran iinmax max v(iin) from=${t0} to=${tmeas}
echo "@@ ivdd $$&ivdd"
echo "@@ ivnsh $$&ivnsh"
echo "@@ viin_min $$&iinmin"
echo "@@ viin_max $$&iinmax"
wrdata tran.dat v(bit) v(vo) v(iin)
.endc
.end
