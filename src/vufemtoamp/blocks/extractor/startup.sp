* Extractor start-up from the all-zero state.
* Case "ramp": every node at 0 V (uic), VDD ramps up from 0 V (a PWL source).
* Case "stuck": VDD already up, the loop parked in its zero-current state
*   (pbias at VDD, every NMOS gate at 0 V) -- the state a start-up circuit exists for.
* IREF flows into a fixed source; its waveform goes to startup.txt (the bench
* reads the final value and the time IREF first reaches 90 % of it).
.lib ${lib} ${section}
${options}
* gear: trapezoidal integration rings on the nA branch currents of this slow loop
.option method=gear
.temp ${temp}

${dut}

Vdd vdd 0 ${vddsrc}
Viref iref 0 ${viref}
Xdut vdd 0 iref pbias nbias vfa_extractor
${ic}

.control
tran ${tstep} ${tstop} uic
let iref = i(Viref)
wrdata startup.txt iref
.endc
.end
