.subckt linear_stage env out fb gp gn dp dn active wide ib_ota ib_out vdd vss
XOTA env fb gp gn active ib_ota vdd vss ota
XOUT gp gn out fb dp dn active wide ib_out vdd vss output_stage
.ends linear_stage
