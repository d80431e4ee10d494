op-amp tail margin bench: follower with its input at VMID - 0.1 V, tail vds - vdsat
vsup vsup 0 {vdd}
rsup vsup vdd 1

* BIAS AND OP-AMP
* Only IB0 is loaded. The spare outputs go to VSS, where they carry their current and
* leave pbias as it is.
xbias vdd 0 en ib0 0 0 0 0 0 bias
ven en_drv 0 {vdd}
ren en_drv en 1k    $ EN high from a driver with 1 kohm of output resistance
xdut vdd 0 inp out out ib0 opamp
cw_ib0 ib0 0 20f    $ wire
cout out 0 10p
vinp inp 0 {vdd/2 - 0.1}    $ the lowest op-amp input of the channel

* REFERENCE READ FROM NETS
ereference reference 0 xbias.source 0 1
vreference reference reference_body 0
xreference reference_body 0 0 sky130_fd_pr__res_high_po w=1.41 l=107

.control
op
let tail_vds = @m.xdut.xtail.msky130_fd_pr__nfet_01v8[vds]
let tail_vdsat = @m.xdut.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let tail_id = @m.xdut.xtail.msky130_fd_pr__nfet_01v8[id]
let vin = v(inp)
let vdd_in = v(vdd)
wrdata tail.dat tail_vds tail_vdsat tail_id vin vdd_in
* IB0's current from nets, four units against XMP4's two
let guard_iref = 2 * i(vreference)
wrdata guards.dat guard_iref
.endc
.end
