* delay segment
.subckt segment in_p in_n out_p out_n c0 c1 c2 c3 load dload f0 f1 f2 f3 en rstn gate_state ibias vdd vss

* coarse chains
xcoarse in_p in_n chain_p chain_n c0 c1 c2 c3 load dload vdd vss coarse_line

* fine bias
xdac f0 f1 f2 f3 ibias vctrl vdd vss fine_dac

* fine cells
xfine chain_p chain_n fine_p fine_n vctrl vdd vss fine_stage

* converters, inputs swapped on the complement
xd2cp fine_p fine_n d2c_p vdd vss d2c
xd2cn fine_n fine_p d2c_n vdd vss d2c

* gate and drivers
xgate d2c_p d2c_n en rstn out_p out_n gate_state vdd vss strobe_gate
.ends segment
