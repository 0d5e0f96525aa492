* The packet switches in their on state (spec --derive, blocks/tile/derive.py): the kit
* model's threshold of each at its own terminal levels, for the hand analysis of the
* channel charge they leave on the packet node p.  Bench-only sources; no circuit.
*   S2A, S2B (pfet_01v8_lvt, in their nwell at vrefp): source = drain = V(vrefp), gate 0
*   S1 (nfet_01v8_lvt, body vss): source = drain = V(vnsh), gate VDD
.lib ${lib} ${section}
${options}
.temp ${temp}

Vrefp vrefp 0 ${vrefp}
Vnsh vnsh 0 ${vnsh}
Vdd vdd 0 ${vdd}
XS2A vrefp 0 vrefp vrefp ${s2a_model} w=${s2a_w} l=${s2a_l}
XS2B vrefp 0 vrefp vrefp ${s2b_model} w=${s2b_w} l=${s2b_l}
XS1 vnsh vdd vnsh 0 ${s1_model} w=${s1_w} l=${s1_l}

.control
set num_threads=1
op
let vth_s2a = @m.xs2a.m${s2a_model}[vth]
let vth_s2b = @m.xs2b.m${s2b_model}[vth]
let vth_s1 = @m.xs1.m${s1_model}[vth]
echo "@@ vth_s2a $$&vth_s2a"
echo "@@ vth_s2b $$&vth_s2b"
echo "@@ vth_s1 $$&vth_s1"
.endc
.end
