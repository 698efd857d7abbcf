* wire-load transform: a netlist cut off inside a subcircuit
.subckt tx_predrv din en_pu en_pd gp gn vdd vss weight=1
C1 gp vss {cwire} m=1
C2 gn vss {cwire} m=1
