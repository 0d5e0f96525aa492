* Splitter bench: Iout of taps 0..${ncodes}-1 with IREF on, then (if floor = 1) with IREF = 0.
* iout and dump are held by voltage sources (the integrator node and Vpsh in the tile).
* Iout flows into the iout pin: the current Vout delivers, -i(Vout).
.lib ${lib} ${section}
${options}
.temp ${temp}

${subckt}

Vdd vdd 0 ${vdd}
Vdump dump 0 ${vdump}
Vout iout 0 ${vout}
Ven en 0 ${vdd}
Vs0 sel0 0 0
Vs1 sel1 0 0
Vs2 sel2 0 0
Iref 0 iin ${iref}
Xdut iin iout dump sel0 sel1 sel2 en vdd 0 ${cell}

.control
let taps = ${ncodes}
let vsup = ${vdd}
let pass = 0
* pass 0: IREF on; pass 1: IREF = 0 (the floor).  Each op starts from the previous
* solution (one code away), which keeps the solve on the right branch at -20 C.
while pass <= ${floor}
  if pass = 1
    alter Iref dc = 0
  end
  let w = 0
  while w < taps
    let v0 = vsup*(w - 2*floor(w/2))
    let v1 = vsup*(floor(w/2) - 2*floor(w/4))
    let v2 = vsup*floor(w/4)
    alter Vs0 dc = $$&v0
    alter Vs1 dc = $$&v1
    alter Vs2 dc = $$&v2
    op
    let i = -i(Vout)
    if pass = 0
      echo "@@ iout_$$&w $$&i"
    else
      echo "@@ ifloor_$$&w $$&i"
    end
    let w = w + 1
  end
  let pass = pass + 1
end
* enable low: every leg to dump, iout sees only off switches
alter Ven dc = 0
op
let ioff = -i(Vout)
echo "@@ ioff $$&ioff"
.endc
.end
