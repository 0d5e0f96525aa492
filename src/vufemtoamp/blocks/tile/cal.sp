* Calibration path gain at DC: the selected splitter tap read two ways.  cal = 0: the
* tap leaves through the iout pin, held at V(vpsh) (a meter on iout, as the tile's
* calibration procedure reads IREF/10^w); cal = 1: the tap, mirrored, flows into iin,
* held at the virtual-ground level ${viin} V by a bench source (the OTA holds it there
* in operation).  The clock is held low.  Bench-only: supplies, pin levels.
.lib ${lib} ${section}
${options}
.temp ${temp}

${netlist}

${supplies}
Vclk clk 0 0
Vsel0 sel0 0 ${sel0}
Vsel1 sel1 0 ${sel1}
Vsel2 sel2 0 ${sel2}
Ven en 0 ${vdd}
Vcal cal 0 ${cal}
Viout iout vpsh 0
Viin iin 0 ${viin}
Vmno mn_out 0 ${vmn_out}
Vmpo mp_out 0 ${vmp_out}
Xdut ${dutpins} ${cell}

.control
set num_threads=1
op
let i_iout = i(Viout)
let i_iin = i(Viin)
echo "@@ i_iout $$&i_iout"
echo "@@ i_iin $$&i_iin"
.endc
.end
