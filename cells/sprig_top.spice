.include sprig_core.spice

.subckt sprig_top VDD VDDIO VDDP VSS VIN VOUT CLK EN TRIM0 TRIM1 TRIM2 TRIM3 PEN

* reference and feedback path
xbias VDD VDDIO VSS EN BIASOK VCM VLIMH VLIML IBOTA IBBUF sprig_bias
xdivider VOUT VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 VTAP sprig_divider
xbuffer VDDIO VSS VTAP VFB IBBUF sprig_buffer

* delta-sigma core and its clocks
xphases VDD VSS CLK EN BIASOK CLKI P1 P1B P1E P1EB P2 P2B P2E P2EB RUN sprig_phases
xcore VDD VSS VIN VFB VCM VLIMH VLIML IBOTA CLKI P1 P1B P1E P1EB P2 P2B P2E P2EB RUN PEN sprig_core

* gated pump
xgate VDD VDDIO VSS CLKI PEN PH1 PH2 sprig_clkgate
xpump VDDP VSS PH1 PH2 VOUT sprig_pump

* wire loads, routes between blocks
Cw_biasok BIASOK VSS 10f
Cw_vcm VCM VSS 20f
Cw_vlimh VLIMH VSS 10f
Cw_vliml VLIML VSS 10f
Cw_ibota IBOTA VSS 10f
Cw_ibbuf IBBUF VSS 10f
Cw_vtap VTAP VSS 5f
Cw_vfb VFB VSS 20f
Cw_clki CLKI VSS 20f
Cw_p1 P1 VSS 10f
Cw_p1b P1B VSS 10f
Cw_p1e P1E VSS 10f
Cw_p1eb P1EB VSS 10f
Cw_p2 P2 VSS 10f
Cw_p2b P2B VSS 10f
Cw_p2e P2E VSS 10f
Cw_p2eb P2EB VSS 10f
Cw_run RUN VSS 15f
Cw_ph1 PH1 VSS 30f
Cw_ph2 PH2 VSS 30f
.ends sprig_top
