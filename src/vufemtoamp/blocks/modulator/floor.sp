* Modulator leakage floor: the integrator node's net current with every switch off.
* The bench holds iin at the virtual-ground voltage V(vrefp) (where the OTA keeps it)
* and reads the current that source supplies; clk is held low (phi1: S1 on, S2 off),
* the state the node spends its time in.  Then a +/-2 mV sweep of V(iin) gives the
* OTA's DC gain (open loop: Cint is open at DC), written to gain.dat.  Per device: S2's drain terminal
* (channel + drain junction + GIDL), the OTA input gate and the floor-sign junction SJ
* (its p+ drain and source junctions); the MIM plates carry none.
.lib ${lib} ${section}
${options}
.temp ${temp}

${netlist}

Vdd vdd 0 ${vdd}
Vnsh vnsh 0 ${vnsh}
Vrefp vrefp 0 ${vrefp}
Ibias vdd ibias ${ibias}
Vclk clk 0 0
Viin iin 0 ${vrefp}
Xdut vdd 0 vnsh vrefp ibias clk iin vo bit ${cell}

.control
set num_threads=1
op
let itot = i(Viin)
let s2_ch = @m.xdut.xs2.msky130_fd_pr__nfet_01v8_lvt[id]
let s2_jn = -@m.xdut.xs2.msky130_fd_pr__nfet_01v8_lvt[ibd]
let s2_gidl = @m.xdut.xs2.msky130_fd_pr__nfet_01v8_lvt[igidl]
let ota_g = @m.xdut.xota_m1.msky130_fd_pr__nfet_01v8_lvt[igs] + @m.xdut.xota_m1.msky130_fd_pr__nfet_01v8_lvt[igd] + @m.xdut.xota_m1.msky130_fd_pr__nfet_01v8_lvt[igb]
let vp = v(xdut.p)
let vg2 = v(xdut.g2)
echo "@@ itot $$&itot"
echo "@@ s2_channel $$&s2_ch"
echo "@@ s2_junction $$&s2_jn"
echo "@@ s2_gidl $$&s2_gidl"
echo "@@ ota_gate $$&ota_g"
${sj_meas}
echo "@@ v_p $$&vp"
echo "@@ v_g2 $$&vg2"
dc Viin ${vlo} ${vhi} 0.05m
let again = -deriv(v(vo))
wrdata gain.dat v(vo) again
.endc
.end
