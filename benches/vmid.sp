VMID block bench: V(VMID) - VDD/2 and the buffer's output impedance with the next stage's 10 pF
.include $ROOT/cells/vmid.spice
.include $ROOT/benches/reference.spice

* BUFFER WITH ITS DIVIDER AND BIAS
.subckt vmid_block VDD VSS VMID EN
xbias VDD VSS EN VSS VSS VSS VSS IB4 VSS bias    $ IB0 to IB3 feed A0 to A3, absent here
xvmid VDD VSS EN VMID IB4 vmid
cw_vmid VMID VSS 80f    $ wire
cw_ib4 IB4 VSS 20f      $ wire
.ends vmid_block

vsup vsup 0 {vdd}
rsup vsup vdd 1
xdut vdd 0 vmid en vmid_block
ven en_drv 0 {vdd}
ren en_drv en 1k    $ EN high from a driver with 1 kohm of output resistance
cnext vmid 0 10p
itest 0 vmid dc 0 ac 1    $ AC current into the VMID pin
.nodeset v(vmid)={vdd/2}

.control
op
* IB4's current from nets, two units as XMP4
let guard_iref = i(vreference)
let guard_vdd = v(vdd)
let guard_vmid = v(vmid)
wrdata guards.dat guard_iref guard_vdd guard_vmid
ac dec 40 1k 100meg
let zout = v(vmid)
wrdata vmid.dat zout
.endc
.end
