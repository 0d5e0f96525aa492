* Tile leakage floor by the input-open ramp: the whole tile biased by its own blocks,
* clock held low (phi1: S1 on, S2 off, the state the node spends its time in), iin
* open, the integrator released from a bench reset at ${treset} s.  vo drifts at
* dv(vo)/dt = I/Cint, I the net current leaving iin (junctions, switch channels, OTA
* gate); with cal = 1 the selected splitter tap adds (the offset pedestal).  Bench-only elements: supplies, pin levels, the reset switch (roff 1e18 ohm).
.lib ${lib} ${section}
${options}
.option method=gear
.temp ${temp}

${netlist}

${supplies}
Vclk clk 0 0
Vsel0 sel0 0 ${sel0}
Vsel1 sel1 0 ${sel1}
Vsel2 sel2 0 ${sel2}
Ven en 0 ${vdd}
Vcal cal 0 ${cal}
Vswap swap 0 0
Viout iout 0 ${viout}
Vmno mn_out 0 ${vmn_out}
Vmpo mp_out 0 ${vmp_out}
Vrst rst 0 PWL(0 1 ${treset} 1 ${treset_off} 0)
Sreset vo iin rst 0 swreset
.model swreset sw vt=0.5 vh=0.1 ron=1e4 roff=1e18
Xdut ${dutpins} ${cell}

.control
set num_threads=1
tran ${tmax} ${tstop} 0 ${tmax}
let tt1 = ${t1}
let tt2 = ${tstop}
meas tran vo1 find v(vo) at=${t1}
meas tran vo2 find v(vo) at=${tstop}
meas tran viin find v(iin) at=${tstop}
meas tran vnsh find v(vnsh) at=${tstop}
echo "@@ vo1 $$&vo1"
echo "@@ vo2 $$&vo2"
echo "@@ t1 $$&tt1"
echo "@@ t2 $$&tt2"
echo "@@ viin $$&viin"
echo "@@ vnsh $$&vnsh"
.endc
.end
