.subckt ina VDD VSS INM INP VR OUT IB1 IB2 IB3

* INPUT PAIR, GAIN 5
xa1 VDD VSS INM G1 O1 IB1 opamp
xa2 VDD VSS INP G2 O2 IB2 opamp

* DIFFERENCE STAGE, GAIN 2
xa3 VDD VSS P N OUT IB3 opamp
xres O1 G1 G2 O2 N P OUT VR VSS ina_res

* WIRE LOADS
cw_g1 G1 VSS 15f    $ wire
cw_g2 G2 VSS 15f    $ wire
cw_o1 O1 VSS 20f    $ wire
cw_o2 O2 VSS 20f    $ wire
.ends ina
