* Modulator noise, transient (the paper's Sec. 7 method): clock stopped in phi1, the
* integrator released from a bench reset at ${treset} s and charged by ${iin} A plus a
* white trnoise current of rms ${na} A sampled every ${nt} s (sized from .noise: one-sided
* density S = 2*na^2*nt).  The ramp on vo is detrended and its Welch spectrum read.
.lib ${lib} ${section}
${options}
.temp ${temp}

${netlist}

Vdd vdd 0 ${vdd}
Vnsh vnsh 0 ${vnsh}
Vrefp vrefp 0 ${vrefp}
Ibias vdd ibias ${ibias}
Vclk clk 0 0
Idc 0 iin ${iin}
Inoise 0 iin dc 0 trnoise(${na} ${nt} 0 0)
Vrst rst 0 PWL(0 1 ${treset} 1 ${treset_off} 0)
Sreset vo iin rst 0 swreset
.model swreset sw vt=0.5 vh=0.1 ron=1e4 roff=1e18
* op hints for the OTA (the reset closes its loop; ss converges without gmin stepping)
.nodeset v(xdut.ota_t)=0.25 v(xdut.ota_n1)=0.75 v(xdut.ota_a)=0.75 v(vo)=${vrefp} v(iin)=${vrefp}
Xdut vdd 0 vnsh vrefp ibias clk iin vo bit ${cell}

.control
set num_threads=1
set rndseed=${rndseed}
tran ${nt} ${tstop} 0 ${tmax}
linearize v(vo)
wrdata noise_tran.dat v(vo)
.endc
.end
