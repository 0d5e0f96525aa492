* Extractor operating point: IREF, the reference device's inversion level, supply current.
* IREF is sunk by a source at ${viref} V (the splitter input's level).
* i_f of M3 from the ACM source transconductance in saturation:
*   gms*phi_t/ID = 2/(sqrt(1+i_f)+1),  gms = gm + gmbs  (forward part; gds excluded)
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
let id3 = @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[id]
let gms3 = @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[gmbs]
let phit = 8.617333e-5 * (${temp} + 273.15)
let q = 2 * id3 / (gms3 * phit) - 1
let if3 = q * q - 1
let vx = v(xdut.x)
echo "@@ iref $$&iref"
echo "@@ idd $$&idd"
echo "@@ id3 $$&id3"
echo "@@ if3 $$&if3"
echo "@@ vx $$&vx"
echo "@@ vpbias $$&v(pbias)"
echo "@@ vnbias $$&v(nbias)"
${probes}
.endc
.end
