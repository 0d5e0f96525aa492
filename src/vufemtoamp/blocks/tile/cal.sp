* Calibration path gain at DC: the selected splitter tap read three ways in one run (one
* Monte Carlo draw for all).  cal = 0: the tap leaves through the iout pin, held at
* V(vpsh) (a meter on iout, as the datasheet's calibration reads IREF/10^w); cal = 1,
* swap = 0 and swap = 1: the tap, mirrored, flows into iin, held at the virtual-ground
* level ${viin} V by a bench source (the OTA holds it there in operation).  The
* calibration averages the two swap states.  The clock is held low.  Bench-only:
* supplies, pin levels.  ${shunt_note}
.lib ${lib} ${section}
${options}
${shunt}
.temp ${temp}

${netlist}

${supplies}
Vclk clk 0 0
Vsel0 sel0 0 ${sel0}
Vsel1 sel1 0 ${sel1}
Vsel2 sel2 0 ${sel2}
Ven en 0 ${vdd}
Vcal cal 0 0
Vswap swap 0 0
Viout iout vpsh 0
Viin iin 0 ${viin}
Vmno mn_out 0 ${vmn_out}
Vmpo mp_out 0 ${vmp_out}
Xdut ${dutpins} ${cell}

.control
set num_threads=1
op
let i_iout = i(Viout)
echo "@@ i_iout $$&i_iout"
alter Vcal dc = ${vdd}
op
let i_iin0 = i(Viin)
echo "@@ i_iin0 $$&i_iin0"
alter Vswap dc = ${vdd}
op
let i_iin1 = i(Viin)
echo "@@ i_iin1 $$&i_iin1"
.endc
.end
