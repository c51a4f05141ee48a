.subckt sprig_core VDD VSS VIN VFB VCM VLIMH VLIML IBOTA CLKI P1 P1B P1E P1EB P2 P2B P2E P2EB RUN PEN

* charge balance and PI network
xscint VDD VSS VIN VFB VCM SUM MID CIB VINT P1 P1B P1E P1EB P2 P2B P2E P2EB RUN LIMH LIML sprig_scint
xota VDD VSS VCM SUM VINT IBOTA sprig_ota

* loop decision and integral limit, all on the rising clock edge
xdecide VDD VSS VINT VCM CLKI RUN PEN sprig_comp
xhigh VDD VSS CIB VLIMH CLKI RUN LIMH sprig_comp
xlow VDD VSS VLIML CIB CLKI RUN LIML sprig_comp
.ends sprig_core
