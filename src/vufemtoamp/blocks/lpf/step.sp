* LPF bench, one bias Ib: the operating point with Iin = Ib1 = Ib (DC gain), then a step
* Iin = Ib -> ${step}*Ib at t0, Io written for the fit (probe.sp measures n_s and the
* junction leakage at the same Ib).  Ideal bench sources drive the block's pins: Iin and
* Ib1 into iin / ib1, the sink Ib1 + Ib2 = 2*Ib out of ibc, iout held at ${vout} V.
* One-Ib runs splice probe.sp's devices and analyses in (probe_net/op/sweep; empty
* otherwise).
* Second opinion (dosine): after the step, a second transient from the same op, Iin held
* at Ib, Isin1 and Isin2 (zero until then) adding two small sines, at ${fsine1} Hz (the
* theory's cut-off with n_s = 1.05) and at ${fsine2} Hz: the ratio of Io's amplitudes gives
* the cut-off, Io's mean over Ib the DC gain (bench.py small_sine).
.lib ${lib} ${section}
${options}
.option method=gear
.temp ${temp}

${subckt}

Vdd vdd 0 ${vdd}
Vn vnsh 0 ${vnsh}
Vp vpsh 0 ${vpsh}
Vo iout 0 ${vout}
Iin 0 iin pwl(0 ${ib} ${t0} ${ib} {${t0}+${trise}} {${step}*${ib}})
Isin1 0 iin sin(0 0 ${fsine1})
Isin2 0 iin sin(0 0 ${fsine2})
Ib1 0 ib1 ${ib}
Ibc ibc 0 {2*${ib}}
Xdut iin iout ib1 ibc vnsh vpsh vdd 0 ${cell}
${probe_net}

.control
op
let io = -i(Vo)
echo "@@ io0 $$&io"
let vc = v(ibc)
echo "@@ vibc $$&vc"
let vx = v(iin)
echo "@@ viin $$&vx"
let vy = v(ib1)
echo "@@ vib1 $$&vy"
${probe_op}
if ${dotran} = 1
  tran ${tstep} ${tmax} 0 ${tstep}
  wrdata step.txt -i(Vo)
end
if ${dosine} = 1
  alter @Iin[pwl] = [ 0 ${ib} ${smax} ${ib} ]
  alter @Isin1[sin] = [ 0 ${samp} ${fsine1} ]
  alter @Isin2[sin] = [ 0 ${samp} ${fsine2} ]
  tran ${sstep} ${smax} 0 ${sstep}
  wrdata sine.txt -i(Vo)
  echo "@@ fsine1 ${fsine1}"
  echo "@@ fsine2 ${fsine2}"
end
${probe_sweep}
.endc
.end
