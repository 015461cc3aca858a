v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {neg_res (edit here)} -60 -220 0 0 0.3 0.3 {}
C {iopin.sym} -100 -90 2 0 {name=p3 lab=vdd}
C {iopin.sym} -100 90 2 0 {name=p4 lab=vss}
C {opin.sym} -100 0 2 0 {name=p1 lab=p}
C {opin.sym} 360 0 0 0 {name=p2 lab=n}
C {asap7/nfet_lvt.sym} 0 60 0 1 {name=N1 l=21n nfin=42 why="0.75 of the gm_cell main inverter: 0.12 V single-ended swing at ss 125 C and full swing within 1.2 ns of osc_en in band 63"}
C {asap7/pfet_lvt.sym} 0 -60 2 0 {name=N2 l=21n nfin=42 why="matches N1 for the same trip point as the gm cells on a shared rail"}
C {asap7/nfet_lvt.sym} 260 60 0 0 {name=N3 l=21n nfin=42 why="as N1"}
C {asap7/pfet_lvt.sym} 260 -60 2 1 {name=N4 l=21n nfin=42 why="as N2"}
N -100 -90 -20 -90 {lab=vdd}
N -20 -90 280 -90 {lab=vdd}
N -20 -60 -20 -90 {lab=vdd}
N 280 -60 280 -90 {lab=vdd}
N -100 90 -20 90 {lab=vss}
N -20 90 280 90 {lab=vss}
N -20 60 -20 90 {lab=vss}
N 280 60 280 90 {lab=vss}
N -20 -30 -20 0 {lab=p}
N -20 0 -20 30 {lab=p}
N 280 -30 280 0 {lab=n}
N 280 0 280 30 {lab=n}
N -100 0 -20 0 {lab=p}
N -20 0 40 0 {lab=p}
N 360 0 280 0 {lab=n}
N 280 0 220 0 {lab=n}
N 40 0 240 -60 {lab=p}
N 40 0 240 60 {lab=p}
N 220 0 20 -60 {lab=n}
N 220 0 20 60 {lab=n}
T {cross-coupled inverters} 40 -150 0 0 0.25 0.25 {layer=4}
