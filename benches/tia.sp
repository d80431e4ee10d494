TIA block bench: transimpedance at 100 kHz and -3 dB bandwidth, resonator at IIN, A1's input as load
.param q=1000
.include $ROOT/cells/tia.spice
.include $ROOT/cells/vmid.spice
.include $ROOT/benches/resonator.spice
.include $ROOT/benches/reference.spice

* TIA WITH ITS BIAS, VMID AND NEXT STAGE
.subckt tia_block VDD VSS IIN VMID EN
xbias VDD VSS EN IB0 IB1 VSS VSS IB4 VSS bias    $ IB2 and IB3 feed A2 and A3, absent here
xtia VDD VSS IIN VMID TIA_OUT IB0 tia
xvmid VDD VSS EN VMID IB4 vmid
xa1 VDD VSS TIA_OUT A1_OUT A1_OUT IB1 opamp    $ A1's input, its loop closed as a follower
cw_tia TIA_OUT VSS 72f    $ wire
cw_vmid VMID VSS 80f      $ wire
cw_ib0 IB0 VSS 20f        $ wire
cw_ib1 IB1 VSS 20f        $ wire
cw_ib4 IB4 VSS 20f        $ wire
.ends tia_block

vsup vsup 0 {vdd}
rsup vsup vdd 1
xdut vdd 0 iin vmid en tia_block
ven en_drv 0 {vdd}
ren en_drv en 1k    $ EN high from a driver with 1 kohm of output resistance
cnext vmid 0 10p
xres drv iin 0 resonator q={q}
rdrv drv drvref 50    $ drive returned to the copy of VMID
edrvref drvref 0 vmid 0 1    $ the drive amplifier's reference, no load on VMID
itest 0 iin dc 0 ac 1    $ current into IIN, the resonator as its source impedance
.nodeset v(vmid)={vdd/2} v(iin)={vdd/2} v(xdut.tia_out)={vdd/2}

.control
op
source $ROOT/benches/guards.ngs
ac dec 40 1k 100meg
let zt = v(xdut.tia_out) - v(vmid)
wrdata tia.dat zt
.endc
.end
