* Tile Monte Carlo, one mismatch draw per run (the runner's <corner>_mm section, seed + k):
* operating points only, clock held low, every bias from the tile's own blocks.
*  1. splitter taps 0..${ntaps}-1 as the tile delivers them: cal = 0, the tap through the
*     tile's decoder and the SIO switch to the iout pin, held at V(vpsh) (as cal.sp);
*     each op also reads V(vnsh), V(vrefp), V(vpsh), V(vrefn): Vref = V(vrefp) - V(vrefn) from the
*     tile's own ShiftGen, at every tap.
*  2. at tap ${caltap} (the tap read on iout in 1.): the calibration path, cal = 1 at swap 0 and swap 1, into iin held at the virtual-ground
*     level ${viin} V (the OTA holds it there in operation).
*  3. cal = 0 again; the tile's mirror pair: ${imir_n} inputs (A) into mn_in and out of
*     mp_in, the outputs held ${vds_mir} V from their source rails (mn_out at V(vnsh) + ${vds_mir}, mp_out at
*     V(vpsh) - ${vds_mir}) by bench sources between the pins.
*     The mirror inputs carry ${imir0} A from the start (a floating mn_in made gmin
*     stepping meet a singular matrix); 1 nA on Vnsh/Vpsh is 1 % of the IREF they carry.
* Bench-only: supplies, pin levels, the mirror input sources.
.lib ${lib} ${section}
${options}
.temp ${temp}

${netlist}

${supplies}
Vclk clk 0 0
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Ven en 0 ${vdd}
Vcal cal 0 0
Vswap swap 0 0
Viout iout vpsh 0
Viin iin 0 ${viin}
Vmno mn_out vnsh ${vds_mir}
Vmpo vpsh mp_out ${vds_mir}
Imn vdd mn_in ${imir0}
Imp mp_in 0 ${imir0}
Xdut ${dutpins} ${cell}

.control
set num_threads=1
let vsup = ${vdd}
let taps = ${ntaps}
let m = 0
compose imir values ${imir_n}
let w = 0
while w < taps
  let v0 = vsup*(w - 2*floor(w/2))
  let v1 = vsup*(floor(w/2) - 2*floor(w/4))
  let v2 = vsup*floor(w/4)
  alter Vsel0 dc = $$&v0
  alter Vsel1 dc = $$&v1
  alter Vsel2 dc = $$&v2
  op
  let i = -i(Viout)
  let vn = v(vnsh)
  let vr = v(vrefp)
  let vp = v(vpsh)
  let vm = v(vrefn)
  echo "@@ iout_$$&w $$&i"
  echo "@@ vnsh_$$&w $$&vn"
  echo "@@ vrefp_$$&w $$&vr"
  echo "@@ vpsh_$$&w $$&vp"
  echo "@@ vrefn_$$&w $$&vm"
  let w = w + 1
end
alter Vsel0 dc = ${csel0}
alter Vsel1 dc = ${csel1}
alter Vsel2 dc = ${csel2}
alter Vcal dc = ${vdd}
op
let i_iin0 = i(Viin)
echo "@@ i_iin0 $$&i_iin0"
alter Vswap dc = ${vdd}
op
let i_iin1 = i(Viin)
echo "@@ i_iin1 $$&i_iin1"
alter Vcal dc = 0
alter Vswap dc = 0
while m < ${nmir}
  let ii = imir[m]
  alter Imn dc = $$&ii
  alter Imp dc = $$&ii
  echo "@@ min_$$&m $$&ii"
  op
  let ion = -i(Vmno)
  let iop = -i(Vmpo)
  echo "@@ mon_$$&m $$&ion"
  echo "@@ mop_$$&m $$&iop"
  let m = m + 1
end
.endc
.end
