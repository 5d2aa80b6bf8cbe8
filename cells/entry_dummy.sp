* entry net dummy

* Copies of the coarse line's path NAND and clock gates, device for device
.subckt entry_dummy_nand a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.44 pd=1.79 ps=3.58 $ as the coarse line's path NAND
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.22 as=0.44 pd=1.79 ps=3.58 $ as the coarse line's path NAND
xna y a mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.21 pd=2.58 ps=0.42 $ as the coarse line's path NAND
xnb mid b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.21 as=0.29 pd=0.42 ps=2.58 $ as the coarse line's path NAND
.ends entry_dummy_nand

.subckt entry_dummy_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as the coarse line's inverter
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the coarse line's inverter
.ends entry_dummy_inv

.subckt entry_dummy_inv2 a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ as the coarse line's clock buffer
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ as the coarse line's clock buffer
.ends entry_dummy_inv2

.subckt entry_dummy_lnand a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.13 ps=2.26 $ as the coarse line's clock gate
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.12 as=0.24 pd=1.13 ps=2.26 $ as the coarse line's clock gate
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.13 pd=1.86 ps=0.42 $ as the coarse line's clock gate
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.13 as=0.19 pd=0.42 ps=1.86 $ as the coarse line's clock gate
.ends entry_dummy_lnand

* Fifteen unselected entry NANDs folded into one device a position, with widths, junctions and
* fingers fifteen times the path NAND's. It keeps the entry net's load at a quarter of the devices.
.subckt entry_dummy_bank a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.15 nf=15 ad=3.3 as=6.6 pd=26.85 ps=53.7 $ fifteen path NAND PMOS
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=22.5 l=0.15 nf=15 ad=3.3 as=6.6 pd=26.85 ps=53.7 $ fifteen path NAND PMOS
xna y a mid vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=15 ad=4.35 as=3.15 pd=38.7 ps=6.3 $ fifteen path NAND NMOS
xnb mid b vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=15 ad=3.15 as=4.35 pd=6.3 ps=38.7 $ fifteen path NAND NMOS
.ends entry_dummy_bank

.subckt entry_dummy in vdd vss

* one selected entry with its chain NAND, as in a chain at any code
xe0 in vdd entry0 vdd vss entry_dummy_nand
xo0 entry0 vdd out0 vdd vss entry_dummy_nand

* 15 entries held unselected
xe1 in vss entry1 vdd vss entry_dummy_bank

* register clock buffer with the gates it drives, held as with dload low
xck in clock vdd vss entry_dummy_inv2
xcl1 clock vdd clock1 vdd vss entry_dummy_lnand
xcl2 clock clock2 vdd vss entry_dummy_inv

* wiring
cwin in vss 10f
cwe0 entry0 vss 0.3f
.ends entry_dummy
