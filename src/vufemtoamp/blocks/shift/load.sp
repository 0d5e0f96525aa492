* Shift generators under load: extractor + ShiftGen, VDD ${vdd} V.
* $${vnsh} is the Vnsh net.
* Iln pushes current INTO vnsh (positive = the load sinks into Vnsh); Ilp draws current
* OUT OF vpsh (positive = the load sources from Vpsh).  Each is swept with the other at 0.
* The shift block has its own supply source (Vdds) so its power is reported alone.
.lib ${lib} ${section}
${options}
.temp ${temp}

${dut}

Vdd vdd 0 ${vdd}
Vdds vdds 0 ${vdd}
Vssb vssb 0 0
Viref iref 0 0.5
Xext vdd 0 iref pbias nbias vfa_extractor
${shift_inst}
Iln 0 ${vnsh} 0
Ilp vpsh 0 0
* Cut-off probes: an LVT unit switch (W 1 um, L 4 um) with its gate on the rail and its
* source on the shift net, drain held at mid-supply; and the same device with its
* source on the rail (no shift) for comparison.  [id] is the channel current, [ibd] the
* drain junction's (the floor a cut-off switch cannot go under).
* vrefp carries gate load only (the modulator's OTA and comparator inputs); vrefn the
* modulator's packets (their charge leaves within each phase: no load at DC).
Vpdn pdn 0 0.6
Vpdp pdp 0 0.6
${probes}

.control
op
let ishift = -i(Vdds)
echo "@@ vnsh0 $$&v(${vnsh})"
echo "@@ vpsh0 $$&v(vpsh)"
echo "@@ vrefp0 $$&v(vrefp)"
echo "@@ vrefn0 $$&v(vrefn)"
echo "@@ ishift $$&ishift"
echo "@@ iext $$&i(Vdd)"
echo "@@ ioff_n_shift $$&@m.xpn1.msky130_fd_pr__nfet_01v8_lvt[id]"
echo "@@ ioff_n_rail $$&@m.xpn0.msky130_fd_pr__nfet_01v8_lvt[id]"
echo "@@ ioff_p_shift $$&@m.xpp1.msky130_fd_pr__pfet_01v8_lvt[id]"
echo "@@ ioff_p_rail $$&@m.xpp0.msky130_fd_pr__pfet_01v8_lvt[id]"
echo "@@ ijn_shift $$&@m.xpn1.msky130_fd_pr__nfet_01v8_lvt[ibd]"
echo "@@ ijp_shift $$&@m.xpp1.msky130_fd_pr__pfet_01v8_lvt[ibd]"
dc Iln ${iln_lo} ${iln_hi} ${iln_step}
wrdata vnsh_load.txt v(${vnsh}) v(vrefp) v(vrefn)
dc Ilp ${ilp_lo} ${ilp_hi} ${ilp_step}
wrdata vpsh_load.txt v(vpsh)
.endc
.end
