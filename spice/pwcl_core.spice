.subckt pwcl_core vdd vss in out fb ref50 en pre ib_cs ib_cp ib_amp v1 v2
xref vdd vss en pre ib_cp tap v1 v2 vbp enb preb pwcl_ref
xstage vdd vss in vgp vgn out pwcl_stage

* v1 goes to the inverting input, which closes the loop negative through the five-stage chain
xamp vdd vss v2 v1 en enb pre preb ib_amp ib_cs vgp vgn pwcl_amp

* cp1 senses the load, cp2 the divide-by-2 reference
xcp1 vdd vss fb tap vbp ib_cp v1 pwcl_pump
xcp2 vdd vss ref50 tap vbp ib_cp v2 pwcl_pump
.ends
