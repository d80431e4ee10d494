INA block bench: differential gain at 100 kHz and -3 dB bandwidth into 10 pF, with bias and VMID
.include $ROOT/cells/ina.spice
.include $ROOT/cells/vmid.spice
.include $ROOT/benches/reference.spice

* INA WITH ITS BIAS AND VMID
.subckt ina_block VDD VSS INM INP OUT VMID EN
xbias VDD VSS EN VSS IB1 IB2 IB3 IB4 VSS bias    $ IB0 feeds the TIA, absent here
xina VDD VSS INM INP VMID OUT IB1 IB2 IB3 ina
xvmid VDD VSS EN VMID IB4 vmid
cw_tia INM VSS 72f     $ wire
cw_ref INP VSS 66f     $ wire
cw_vmid VMID VSS 80f   $ wire
cw_out OUT VSS 117f     $ wire
cw_ib1 IB1 VSS 20f     $ wire
cw_ib2 IB2 VSS 20f     $ wire
cw_ib3 IB3 VSS 20f     $ wire
cw_ib4 IB4 VSS 20f     $ wire
.ends ina_block

vsup vsup 0 {vdd}
rsup vsup vdd 1
xdut vdd 0 inm inp out vmid en ina_block
ven en_drv 0 {vdd}
ren en_drv en 1k    $ EN high from a driver with 1 kohm of output resistance
cout out 0 10p
cnext vmid 0 10p

* INPUTS FROM VMID THROUGH 1 KOHM, IN ANTIPHASE
vinm inm_s vmid dc 0 ac 0.5 180
rinm inm_s inm 1k
vinp inp_s vmid dc 0 ac 0.5
rinp inp_s inp 1k
.nodeset v(vmid)={vdd/2} v(out)={vdd/2} v(inm)={vdd/2} v(inp)={vdd/2}

.control
op
* IB1's current from nets, four units against XMP4's two
let guard_iref = 2 * i(vreference)
let guard_vdd = v(vdd)
let guard_vmid = v(vmid)
wrdata guards.dat guard_iref guard_vdd guard_vmid
ac dec 40 1k 100meg
let vout = v(out) - v(vmid)
let vdiff = v(inp) - v(inm)
wrdata ina.dat vout vdiff
.endc
.end
