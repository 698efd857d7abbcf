v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pad metal, bond and ESD load lumped as one capacitor; spread with the corner by cfactor} 60 -40 0 0 0.2 0.2 {}
C {devices/iopin.sym} -100 -60 0 0 {name=p1 lab=pad}
C {devices/iopin.sym} -100 60 0 0 {name=p2 lab=vss}
C {devices/capa.sym} 0 0 0 0 {name=C1 value="\{120f*cfactor\}" m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=pad}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
