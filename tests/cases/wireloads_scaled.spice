* wire-load transform: a load written as a multiple of cwire, which the transform cannot double
.subckt tx_predrv din en_pu en_pd gp gn vdd vss weight=1
C1 gp vss {cwire} m=1
C2 gn vss {3*cwire} m=1
.ends tx_predrv
