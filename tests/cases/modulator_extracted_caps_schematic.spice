* the schematic of which tests/cases/modulator_extracted_caps.spice is a hand-written
* extraction: Cint two units iin-vo, Cref one unit p-vss, S2 (p to n1, gate on iin)
.subckt vfa_modulator vdd vss vnsh vrefp ibias clk iin vo bit
XCINT_0 iin vo sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCINT_1 iin vo sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCREF_0 p vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XS2 p iin n1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1
.ends vfa_modulator
