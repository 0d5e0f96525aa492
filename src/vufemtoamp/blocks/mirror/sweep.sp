* Mirror bench: both mirrors of one MirrorPair, input swept 10 nA -> 10 aA (log, ${ppd} points
* per decade, each op starting from the previous one), then the floor (input = 0).
* Outputs held at ${vout} V (VDD/2, as the paper's Fig. 13 bench).
.lib ${lib} ${section}
${options}
.temp ${temp}

${subckt}

Vdd vdd 0 ${vdd}
Vn vnsh 0 ${vnsh}
Vp vpsh 0 ${vpsh}
Von nout 0 ${vout}
Vop pout 0 ${vout}
Iinn vdd nin 1e-8
Iinp pin 0 1e-8
Xdut nin nout pin pout vnsh vpsh vdd 0 ${cell}

.control
let npts = ${npts}
let k = 0
while k < npts
  let ii = ${imax} * 10^(-k/${ppd})
  alter Iinn dc = $$&ii
  alter Iinp dc = $$&ii
  op
  let ion = -i(Von)
  let iop = i(Vop)
  echo "@@ in_$$&k $$&ii"
  echo "@@ on_$$&k $$&ion"
  echo "@@ op_$$&k $$&iop"
  let k = k + 1
end
alter Iinn dc = 0
alter Iinp dc = 0
op
let ion = -i(Von)
let iop = i(Vop)
echo "@@ floor_n $$&ion"
echo "@@ floor_p $$&iop"
.endc
.end
