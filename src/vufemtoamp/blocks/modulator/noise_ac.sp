* Modulator input-referred current noise, static case (the paper's Sec. 7 set-up):
* clock stopped in phi1; the input current ${iin} A comes from a bench PMOS mirror in
* weak inversion (its reference gate filtered by a bench 1 nF so only the output
* device's own noise reaches iin), as a sub-pA mirror or splitter tap would deliver it.
* A noiseless bench resistor vo-iin gives the integrator a DC operating point; its
* pole is far below the band, and input referral divides it out anyway.
.lib ${lib} ${section}
${options}
.temp ${temp}

${netlist}

Vdd vdd 0 ${vdd}
Vnsh vnsh 0 ${vnsh}
Vrefp vrefp 0 ${vrefp}
Ibias vdd ibias ${ibias}
Vclk clk 0 0
Iref pg 0 ${iin}
Cfilt pg vdd 1n
XMR pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO iin pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Rdc vo iin ${rdc} noisy=0
Iac 0 iin dc 0 ac 1
Xdut vdd 0 vnsh vrefp ibias clk iin vo bit ${cell}

.control
set num_threads=1
op
let vx = v(iin)
let vout = v(vo)
echo "@@ v_iin $$&vx"
echo "@@ v_vo $$&vout"
noise v(vo) Iac dec ${ppd} ${fstart} ${fstop}
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end
