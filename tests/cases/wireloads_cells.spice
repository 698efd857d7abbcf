* wire-load transform: two doubled subcircuits and one kept
.subckt tx_predrv din en_pu en_pd gp gn vdd vss weight=1
Np1 nand_mid din vdd vdd pmos_rvt l=20n nfin=2
C1 gp vss {cwire} m=1
C2 gn vss {cwire} m=1
C3 nand_mid vss {cwire} m=1
.ends tx_predrv

.subckt rx_vref vref vdd vss
R1 vdd vref {2k*rfactor}
C1 vref vss {cwire} m=1
.ends

.SUBCKT TX_MUX2 a b ck ckb y vdd vss
C1 y vss {cwire}
C2 yn vss {100f*cfactor}
.ENDS
