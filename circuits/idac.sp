* 6-bit current dac

.subckt idac_nand a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xna y a mid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
.ends idac_nand

* 5 uA unit and its switch; m scales both, so every unit sees the same drops
* w/l = 10/2 keeps 0.15 V of overdrive under the 0.3 V left above an 0.84 V diode.
.subckt idac_cell g swb out vdd m=1
xsrc d g vdd vdd sg13_lv_pmos w=10u l=2u ng=2 m={m} ad=2.9p as=2.9p pd=20.6u ps=20.6u
xsw out swb d vdd sg13_lv_pmos w=2u l=0.13u ng=1 m={m} ad=0.58p as=0.58p pd=4.58u ps=4.58u
.ends idac_cell

.subckt idac b0 b1 b2 b3 b4 b5 en iout iref vdd vss

* reference diode, four units for the 20 uA that bias sinks
xref iref iref vdd vdd sg13_lv_pmos w=10u l=2u ng=2 m=4 ad=2.9p as=2.9p pd=20.6u ps=20.6u

* switch drive, low turns a cell on
xg0 b0 en s0 vdd vss idac_nand
xg1 b1 en s1 vdd vss idac_nand
xg2 b2 en s2 vdd vss idac_nand
xg3 b3 en s3 vdd vss idac_nand
xg4 b4 en s4 vdd vss idac_nand
xg5 b5 en s5 vdd vss idac_nand

* binary-weighted cells
xc0 iref s0 iout vdd idac_cell m=1
xc1 iref s1 iout vdd idac_cell m=2
xc2 iref s2 iout vdd idac_cell m=4
xc3 iref s3 iout vdd idac_cell m=8
xc4 iref s4 iout vdd idac_cell m=16
xc5 iref s5 iout vdd idac_cell m=32

* idle pull-down
xinp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xinn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xpd iout enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

.ends idac
