.subckt sprig_core VDD VSS VIN VFB VCM VLIMH VLIML IBOTA CLKI P1 P1B P1E P1EB P2 P2B P2E P2EB RUN PEN

* charge balance and PI network
xscint VDD VSS VIN VFB VCM SUM MID VINT P1 P1B P1E P1EB P2 P2B P2E P2EB RUN LIMH LIML sprig_scint
xota VDD VSS VCM SUM VINT IBOTA sprig_ota

* loop decision and integral limit, all on the rising clock edge
xdecide VDD VSS VINT VCM CLKI RUN PEN sprig_comp
xhigh VDD VSS MID VLIMH CLKI RUN LIMH sprig_comp
xlow VDD VSS VLIML MID CLKI RUN LIML sprig_comp

* wire loads
Cw_sum SUM VSS 2f
Cw_mid MID VSS 2f
Cw_vint VINT VSS 4f
Cw_limh LIMH VSS 2f
Cw_liml LIML VSS 2f
.ends sprig_core
