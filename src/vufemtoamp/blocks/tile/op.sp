* Tile operating point with the clock held low and the integrator closed by a bench
* resistor (vo-iin, 10 kohm: at DC Cint is open, so this is what holds the loop): the
* static supply current and the bias levels, for comparing netlists (schematic,
* C-extracted, R+C-extracted layout).  Bench-only: supplies, pin levels, Rfb.
.lib ${lib} ${section}
${options}
.temp ${temp}

${netlist}

${supplies}
Vclk clk 0 0
Vsel0 sel0 0 0
Vsel1 sel1 0 ${vdd}
Vsel2 sel2 0 0
Ven en 0 ${vdd}
Vcal cal 0 0
Vswap swap 0 0
Viout iout 0 ${viout}
Vmno mn_out 0 ${vmn_out}
Vmpo mp_out 0 ${vmp_out}
Rfb vo iin 1e4
Xdut ${dutpins} ${cell}

.control
set num_threads=1
op
let ivdd = i(Vvdd)
let vin = v(iin)
let vn = v(vnsh)
let vp = v(vpsh)
echo "@@ ivdd $$&ivdd"
echo "@@ viin $$&vin"
echo "@@ vnsh $$&vn"
echo "@@ vpsh $$&vp"
.endc
.end
