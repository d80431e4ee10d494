* REFERENCE READ FROM NETS
* A copy of the bias cell's XRS at the run's corner and temperature, held at the voltage of the
* resistor's top node, carries the core's branch current. Extraction renumbers the cell's devices
* but keeps this labelled net, so the benches read the reference here and never through a device.
ereference reference 0 xdut.xbias.source 0 1
vreference reference reference_body 0
xreference reference_body 0 0 sky130_fd_pr__res_high_po w=1.41 l=107
